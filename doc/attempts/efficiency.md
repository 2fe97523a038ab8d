# Attempts: overall efficiency (row efficiency)

The row asks for at least 22 % of overall efficiency, Pout over the DC power of every rail, at
every corner. Each attempt says what was tried, the run that measured it and its best figure.

## Analysis

At the ZVS point that the search keeps, the drain alone runs at 40 to 50 % (load study, tt and
ss_hot). Overall efficiency is Pout / (P_drain + P_gate): at tt, 7.7 mW over 17 mW of drain power
leaves room for at most 18 mW of gate path for 22 %, about 1.0 x the switch gate's own
Cg*vgd^2*f (17.3 mW at 1000 um). A hard-switched gate path spends at least that on the switch's
gate and, in practice, 2.5 to 5 times it with its pull-up, pull-down and tapers. At ss_hot Pout is
lower still (~4 mW). So no hard-switched gate path reaches the row; a resonant gate would.

## Attempt 1: the first cut's gate path, finite-feed load

- Run: CI's sign-off run of the first cut, chain at tt (schematic).
- Best figure: 7.4 % at tt (99.8 mW of DC power, 81 mW of it in the gate path).

## Attempt 2: RF-choke load, re-sized bank, the same gate path

- Run: `signoff run signoff/begzeta.toml`, chain at every corner (schematic, drawn bank extracted).
- Best figure: 6.4 % at tt, 5.2 % at ss_cold, 3.3 % at ss_hot, 9.1 % at ff_cold (CI run on a clean clone of f567eb3, extracted switch and bank; pdc 100.2 mW at tt, of it 38.4 mW vgd and 44.9 mW vlo).

## Attempt 3: resonant gate (study)

- What: the 1000 um switch at ss_hot with a 1.7 nH inductor of Q = 15 across its gate to a bias at
  vgd/2, an ideal sine current source making up the tank's loss; the RF-choke load at 0.8 pF of
  shunt capacitance.
- Run: `make study-resonant` (study/resonant_gate.sp, plain ngspice, ss, 85 C).
- Best figure: 25.4 % overall at 5.10 dBm (1.3 mW into the gate tank, 11.4 mW of drain power).
- Why it is not the product: the gate then swings as a sine (-0.37 to 1.43 V), which needs an
  inductor inside the core, a driver that sustains the tank in phase with the LO, and a new
  sampling instant for the comparator; it is a change of the architecture, for a later revision.
