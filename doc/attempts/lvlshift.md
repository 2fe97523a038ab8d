# Attempts: the cross-coupled level shifter in the gate path (part lvlshift)

The specification names a cross-coupled level shifter from the LO domain to the gate-drive rail.
In the gate path it would swing the pull-up's gate from 0 to vgd, so that the pull-up is off at
|Vgs| = 0 at every supply pairing, vgd 1.8 V with vlo 1.08 V included (design review, DR-13).

## Analysis

The pull-up must charge the ~4.3 pF gate node (the switch, the drains on it and its Miller charge)
in well under a half period, so it is an HV PMOS of ~1000 to 1800 um with 1.7 to 3.7 pF of gate.
A vgd-level stage that moves that gate by vgd in ~50 ps needs ~130 mA, and the HV PMOS gives
26 uA/um at |Vgs| = 1.5 V (tt), so it is ~5000 um, with ~8 pF of gate of its own: every stage
built from HV devices repeats the slow HV PMOS edge (design failures 9 and 14). The LV taper is
fast but swings only vlo. An LV-level gate leaves the pull-up at |Vgs| = vgd - vlo when off
(0.18 to 0.72 V), and a coupled gate at ~0.95 vlo (0.23 to 0.77 V).

## Attempt 1: the shifter driving the last stage (first cut)

- What: the pull-up's gate driven by the cross-coupled shifter and an HV stage at vgd level.
- Runs: gate-path decks of the first cut (design failures 5 and 14): the cross-coupled HV pair
  alone took ~350 ps to lift its output to vgd/2 at tt; an HV stage into ~3.5 pF fell in 140 ps.
- Best figure: no gate path that switches at 2.44 GHz; the LV taper was put on the pull-up's gate.

## Attempt 2: the shifter in the pull-up's path of the second revision

- What: the cross-coupled shifter swinging a 640 to 1280 um pull-up's gate 0 to vgd, with a fast
  LV pull-down, a timed non-overlap, a self-timed interlock, and a pull-down of twice the size.
- Runs: gate-path decks and the driver bench at tt and ss_hot (schematic; design failures 30 to
  32, attempts record for pdc).
- Best figure: the gate at most -0.06 to 1.24 V at 3.2 to 5.8 x Cg*vgd^2*f; with the doubled
  pull-down a 39 ps fall at tt but 37 % duty and no valid edge at ss_hot.

## Attempt 3: the pull-up's gate coupled through a capacitor (built, then taken out)

- What: the LV taper reached the pull-up's gate through 45 pF, a restore pulled its low level to
  vss in each cycle, and a vgd-powered detector held it at vgd while vlo was low. The gate was a
  node of the vgd domain, but its high level was ~0.95 vlo. Restoring the high level to vgd in
  each cycle was not built: at turn-on the pull-up would start from ~0.95 vlo of drive until the
  restore had removed Cgp*(vgd - 0.95 vlo), ~2.5 pC a cycle, ~10 mW from vgd at tt (hand
  estimate). Holding the gate at vgd only in idle slowed the start of a burst by tens of cycles
  (design failure 46).
- Runs: driver bench at tt and ss_hot and at the three crossings, power-up benches, forced-code
  runs (attempts record for powerup_ivdd).
- Best figure: at sf 0 C with vgd 1.8 V and vlo 1.08 V the fall was 121 ps and the duty 70.5 %
  (111 ps and 68.4 % with the straight wire), with 1.5 mA from vgd in idle. The coupled gate's
  level settled over more than 100 LO cycles in a burst, and the design went back to the straight
  wire.
