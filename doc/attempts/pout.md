# Attempts: Pout after the search (rows function_tt and pout)

The row asks for at least 8 dBm into 50 ohm after the search, at tt (function_tt) and at every
corner (pout). Each attempt below says what was tried, the run that measured it, and its best
figure. Figures marked "study" come from study/classe.py (ideal gate ramp, ideal passives with the
load's losses: a design study, not the IP); "schematic" figures come from the chain bench.

## Attempt 1: 800 um switch, 50 ohm straight at the drain, first gate path

- What: HV switch 800 um, load 50 ohm at the drain through a series resonator (no match), finite
  DC feed; last stage P 480 / N 200 um.
- Run: class-E study decks (plain ngspice, tt) of the first design session, gate from the last
  stage driven by an ideal 60 ps input; and the ideal-gate study (study/classe.py with W = 800,
  Rt = 50).
- Best figure: 7.5 dBm at zero-voltage switching (study, ideal gate), 5.5 to 5.9 dBm with the
  first last stage; the most power, 8.1 to 8.3 dBm, only at turn-on voltages of 0.2 to 0.8 V, which
  the search does not pick.
- Why it missed: the HV switch at 1.65 V of gate drive runs near its current limit at a 50 ohm
  load's class-E current peak, and conduction and turn-off losses take most of the drain power.

## Attempt 2: 1000 um switch, 25 ohm through an L-match, loaded Q 1.5

- What: switch 1000 um; drain-side 25 ohm through a low-pass L-match (Qm = 1); resonator at loaded
  Q 1.5 with +1.0 Rt of excess reactance; feed w*Lf = Rt (benches/load.spice); bank code 8 at the
  largest zero-voltage shunt C.
- Run: `make study` (study, tt): 8.66 dBm at the largest zero-voltage point (Cx = 0.95 pF), with an
  ideal 0 to 1.65 V gate of 60 ps ramps. With the first cut of the gate path, whose gate reaches
  1.47 V with 81/86 ps edges, the same study (W = 1000, vg = 1.47, tr = 130 ps) gives 4.2 to 5.2 dBm
  over Cx = 0.7 to 0.9 pF, and the chain bench (schematic, tt, first 20 ns at code 0) showed the same:
  out swinging +-0.5 V, about 4 dBm.
- Why it missed: the gate drive. Study at W = 1000: 0 to 1.47 V at 60 ps ramps gives 6.9 dBm, 0 to
  1.65 V at 130 ps ramps 7.3 dBm. The gate must reach the rail and switch off fast.

## Attempt 3: the gate path redrawn around LV tapers, the switch as repeated instances

- What: the driver all LV on vlo (NAND and two equal tapers) driving the last stage's HV PMOS
  gate (0 to vlo) and its cascoded LV pull-down directly; the switch as ten 100 um instances and the
  last stage as repeated 64 um instances, since the kit's thick-oxide model puts a fixed gate
  resistance on each instance (design failures, entry 12).
- Run: benches/driver.sp at tt (gate -0.11 to 1.81 V, 76 / 58 ps edges); benches/topology.sp at tt
  (8.49 dBm at code 8) and ss_hot (3.49 dBm); the chain bench at tt:
  `signoff sim signoff/begzeta.toml chain --corner tt` (schematic), 8.13 dBm after the search at
  code 6. function_tt is met at tt.
- Still missing: pout at the other corners (ss_hot at 3.49 dBm at code 8 in the topology bench):
  the gate path is slow at ss (97 / 105 ps, 1.54 V at vgd 1.5 V), and the bank sits below the
  zero-voltage optimum (the turn-on voltage still falls at code 15 at tt). Next: move the bank up,
  and make the gate path's edges hold at ss.


## Attempt 4: RF-choke load, the switch sized at ss_hot (study)

- What: the specification's RF-choke class E (choke w*L = 10 Rt, series resonator with X = 2.0 to
  2.5 Rt, L-match), switch 1000 to 2200 um as 100 um instances, ss, 85 C, 0.72 V, gate 1.5 V.
- Run: study/classe.py sweeps (study; the design notes' load-study table).
- Best figures: 1400 um at Rt 8.5 ohm, X 2 Rt: 8.60 dBm with 60 / 50 ps ramps, 7.56 dBm with
  150 / 80 ps; 2200 um at Rt 6 ohm: 9.51 dBm. Not built: such a switch needs 24 to 38 mW of
  Cg*vgd^2*f alone at tt, and with a hard-switched gate path (~2.5 x that at best) pdc at tt leaves
  room for ~1000 um.

## Attempt 5: 1000 um switch, RF-choke load at 8.5 ohm and X = 2.5 Rt, drawn switch and bank

- Run: forced-code runs of the chain bench (schematic driver, extracted pa_switch and pa_bank).
- Best figures: 8.0 to 8.3 dBm at tt, 10.7 to 11.1 dBm at ff_cold, 4.6 to 5.8 dBm at ss_cold and
  2.8 to 4.4 dBm at ss_hot over the bank's codes; at ss_hot no code switches at zero voltage.
- Why it misses at ss: the switch is 1000 um, and the first-cut gate path's edges at ss_hot (99 / 107
  ps, 20-80 %) cost ~3 dB against the load study's 60 / 50 ps ramps.

## Analysis

Pout at ss_hot after the search is set by the switch's width and the gate's fall. The load study
puts 8 dBm at ss_hot at 1400 um or more with a fall of ~30 ps (20-80 %), while pdc at tt bounds the
width near 1000 um for any hard-switched gate path measured or estimated here (attempts record for
pdc). The row is out of reach with this architecture; the resonant gate (attempts record for
efficiency) or the specification's later cascoded switch are the ways past it.

The row is missed at typical process too, outside the corner table's pairings. At vdd 0.72 V it
loses about 0.9 dB against the 0.09 dB by which tt meets it at 0.80 V, since Pout goes with VDD
squared. With vlo high against vgd the gate's duty collapses, because the pull-up is driven from
vlo while its source is at vgd (attempts record for lvlshift). The chain bench has not been run at
either.
