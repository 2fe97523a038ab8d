# Attempts: total DC power at typical (row pdc)

The row bounds the DC power of every rail at 60 mW at tt.

## Analysis

The drain takes ~17 mW at tt at the ZVS point (load study, 1000 um, Rt 8.5 ohm). The switch's own
gate costs Cg*vgd^2*f = 17.3 mW at 1000 um. A hard-switched gate also charges the pull-up's and
cascode's drains on the gate node (~0.8 pF), the pull-up's gate (an HV PMOS must be ~1000 um to
charge the gate in a half period: 1.7 pF, swung 0 to vgd, 11 mW) and the pull-down's LV gate and
tapers (~5 mW): ~2.5 x Cg*vgd^2*f, 43 mW, so the row has no margin left even for a perfect gate
path at 1000 um, and a 700 um switch would be needed; Pout at ss_hot then falls further.

## Attempt 1: first cut

- Run: CI's sign-off run of the first cut, chain at tt: 99.8 mW (81 mW in the gate path).

## Attempt 2: cross-coupled shifter driving a 640 to 1280 um pull-up, timed non-overlap

- What: the pull-up's gate driven 0 to vgd by the specification's cross-coupled shifter with a
  fast LV pull-down, timed non-overlap from LO delays, 1000 um switch.
- Run: gate-path decks at tt (schematic, a helper's scratch runs, not committed).
- Best figures: 640 um pull-up: gate only -0.08 to 0.30 V at 24.8 + 31.1 mW; 1024 um: -0.06 to
  0.95 V at 69 mW; with an LV precharge of the gate 0.28 to 1.53 V, rise 210 ps, fall 62 ps, 100 mW.
  None reached vgd - 50 mV on the gate.

## Attempt 3: RF-choke load, re-sized bank, the first cut's gate path

- Run: `signoff run signoff/begzeta.toml`, chain at tt.
- Best figure: 100.2 mW at tt (38.4 mW vgd, 44.9 mW vlo; CI run on a clean clone, extracted switch and bank).
