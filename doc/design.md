# Begzeta design notes

The hand analysis behind the first cut: topology, switch, load, bank, gate drive, comparator and
search, with the budgets of the architecture (section Budgets) set against the kit's figures. Each
figure names the run that made it and says whether it comes from a hand calculation, a study with
an ideal gate, or the schematic (transistors). Results of the whole chain are in the README.

## Kit figures used

From benches/switch_fom.sp (schematic, `signoff sim signoff/begzeta.toml switch_fom --corner tt`)
and short private device runs at tt, 27 C:

| quantity | value |
|---|---|
| HV NMOS Ron*W, Vgs 1.65 V | 2670 ohm*um (4310 at ss, 85 C, Vgs 1.5 V) |
| HV NMOS drain capacitance, gate low, drain at VDD | ~0.4 fF/um |
| w*Ron*Cd of the HV switch | 0.016 at tt (switch_fom: 2673 ohm*um, 0.398 fF/um); the review's hand figure was 0.026 (0.034 at ss) |
| HV NMOS / PMOS saturation current at 1.65 V | 141 / 39 uA/um (the PMOS ~3.6 times weaker) |
| HV PMOS Ron*W, 1.65 V | 10150 ohm*um |
| thick-oxide gate capacitance | ~4.65 fF/um2 (tox 7.43 nm) |
| cap_cmim | 1.5 fF/um2, 55 mohm series |

## Topology: finite DC feed against RF choke (design-review finding DR-9)

Raab's idealised class E at 50 % duty, for a drain-side power P at supply VDD:

| | RF choke | finite DC feed (parallel circuit) |
|---|---|---|
| R | 0.5768 VDD^2/P | 1.365 VDD^2/P |
| shunt C | 0.1836/(wR) | 0.685/(wR) |
| feed | choke | L = 0.732 R/w |
| series excess reactance | 1.1525 R | ~0 |

Hand figures for P = 10 mW at the drain side, VDD = 0.8 V, w = 1.533e10 rad/s, with the switch
sized so that its drain capacitance is half of the shunt C (the cd_share row's limit):

| | RF choke | finite DC feed |
|---|---|---|
| R | 36.9 ohm | 87 ohm |
| shunt C | 0.32 pF | 0.51 pF |
| largest switch (Cd = 0.5 C, 0.4 fF/um) | 406 um | 640 um |
| Ron at tt (2670 ohm*um) / Ron/R | 6.6 ohm / 0.18 | 4.2 ohm / 0.048 |
| Ron/R at ss, 85 C, 0.72 V (4310 ohm*um, R scaled by 0.81) | ~0.36 | ~0.10 |

(Ron/R)(Cd/C) = w*Ron*Cd/0.1836 for the choke and w*Ron*Cd/0.685 for the finite feed: for the
same switch figure of merit, the finite feed allows a 3.7 times wider switch at the same share.
Raab's loss for the choke at Ron/R = 0.36 is about -3.6 dB; that rules it out at ss. The finite DC
feed is the baseline.

The one run of each topology, with the real gate path and switch, is `benches/topology.sp`
(schematic; `signoff sim signoff/begzeta.toml topology --corner tt` and `--corner ss_hot`): both
at 25 ohm on the drain side, the finite feed with the bank at code 8, the choke with the switch's
own capacitance as its whole shunt C (the choke's optimum at 25 ohm, 0.48 pF, is what a 1000 um
switch has by itself, so its cd_share would be ~0.9). Its figures are in the table below.

| run (schematic, topology bench) | finite DC feed, bank at code 8 | RF choke, no bank |
|---|---|---|
| tt: Pout / drain efficiency / turn-on voltage | 8.70 dBm / 41.8 % / -5.9 % of VDD | 6.80 dBm / 43.0 % / 105 % of VDD |
| ss_hot: Pout / drain efficiency / turn-on voltage | 4.78 dBm / 28.4 % / 36.4 % of VDD | 3.51 dBm / 32.1 % / 101 % of VDD |

(`signoff sim signoff/begzeta.toml topology --corner tt` and `--corner ss_hot`, 48 LO cycles,
figures over the last 16; each copy of the gate path has its own kit LO buffer; the finite feed's
load with the excess reactance of +1.25 Rt and the bank's 0.89 pF fixed part of this design.) With
the same switch, the finite feed gives 1.9 dB more at tt; the choke, whose shunt C is the switch's
own, does not reach zero-voltage switching at all (the switch discharges about VDD at each turn-on).
At ss_hot both are far below 8 dBm: the gate path is slow there (97/105 ps edges, 1.54 V), and at
code 8 the finite feed's turn-on voltage is 36 % of VDD (the bank's position over the corners is
for the corners work).

The specification's literal C1 = Pout/(pi w VDD^2) is the RF-choke value (0.22 pF at 6.9 mW and
0.8 V); the project's row cd_spec_share holds the switch's Cd against half of it, and misses by far
(review case 3 of the second review, doc/design_review.rst). Meeting it needs a switch under
~280 um, whose Ron (9.5 ohm at tt) is more than a third of any load that gives 8 dBm at 0.72 V.

## Load and switch (the class-E load study)

The hand figures above assume an ideal switch. The HV NMOS at 1.5 to 1.65 V of gate drive is not
one: at the class-E current peak (2 to 3 times the DC current) it runs near its current limit, and
its turn-off through saturation takes a good part of the gate's edge. `make study` runs
study/classe.py: the HV switch driven by an ideal 0 to 1.65 V gate ramp of 60 ps, into the load's
topology with ideal passives carrying the Q = 15 losses, at tt (plain ngspice, ideal gate: a study,
not the IP). What it showed (runs of study/classe.py, 2026-12-23):

- A 50 ohm load straight at the drain (no match), 800 um switch: at most ~8.3 dBm, and only at
  turn-on voltages of 0.2 to 0.8 V; the zero-voltage points gave 7.5 dBm or less.
- The zero-voltage (ZVS) points are where the search lands: it keeps the largest code whose
  turn-on voltage is below 8 % of VDD. The most power always came at larger shunt C, past ZVS,
  with the switch discharging 0.5 to 1 V of drain at each turn-on. So Pout after the search is the
  figure to design for, not the peak of the Pout curve.
- Lowering the drain-side resistance to 25 ohm through a low-pass L-match (Qm = 1, which also
  filters the harmonics), widening the switch to 1000 um, a resonator at loaded Q 1.5 with an
  excess reactance of +1.0 Rt, and a feed of w*Lf = 1.0 Rt gave the best ZVS point found:
  8.66 dBm at a shunt C of 0.95 pF beyond the switch (drain efficiency 31 %), with the turn-on
  voltage below 8 % of VDD from 0.5 to 0.99 pF (`make study`).
- Loss breakdown at that point (study): switch ~29 % of the drain power, feed ~7 %, resonator
  ~3 %, match ~2 %, harmonics at the load ~1 %.
- A gate ramp slower than 60 ps costs Pout at ZVS directly: the gate path's edges are the lever.

Chosen: switch 1000 um (125 fingers of 8 um); load benches/load.spice with Rt = 25 ohm, feed 1.63 nH,
resonator 2.45 nH + 10.3 pF (an excess reactance of +1.25 Rt: see below), L-match 1.63 nH + 1.31 pF. Inductor models (DR-4): resonator and match
with series wL/Q; the feed with a series DC resistance wL/(3Q) and a parallel 1.5*Q*w*L, so that
its Q is 15 at 2.44 GHz (a parallel Q*w*L on top of the DC resistance, as first planned, gives
11.25). benches/load_q.sp prints each Q (schematic, tt: 15.0, 15.0, 15.0, and 0.555 ohm of DC
resistance for the feed).

The study's excess reactance of +1.0 Rt did not survive the real gate path. With the gate's ~150 ps
rise the drain turned back up before the switch conducted, at every shunt capacitance: the turn-on
voltage against shunt capacitance was a V whose bottom, 7 to 9 % of VDD, just touched the search's
threshold (design failures, entry 25). benches/fixed_code.sp (the whole core at one code, optional
added shunt capacitance, 64 LO cycles, schematic, tt) with the series cap varied gave, at 1.19 pF of
bank and wire: +1.0 Rt 6.7 %, +1.25 Rt -5.4 % (-43 mV), +1.4 Rt -11.6 % (-92 mV); with +1.25 Rt the
turn-on voltage stays below zero at small shunt capacitance and rises through 8 % once, at ~1.44 pF
(2.6 % at +0.2 pF, 22 % at +0.4 pF). +1.25 Rt is the load now.

Hand budget of the chosen point at tt (drain side): Pout 8.66 dBm = 7.3 mW at ~23 mW of drain
power in the study; the gate of the 1000 um switch is ~2.6 pF, so the gate drive alone takes
C*V^2*f = 2.6 pF * 1.65^2 * 2.44 GHz = 17 mW, plus the taper (~30 % more): overall efficiency
~7.3/(23 + 22 + 1) = 16 %, under the 22 % row. The efficiency row is open (pending, with its
figure from the chain).

## Gate drive (DR-3, DR-6, DR-7)

The first cut (an LV NAND and taper, a level shifter whose 800 um HV PMOS pull-up fought a
cascoded LV pull-down, one HV inverter, the last HV inverter) brought the gate to only 1.47 V with
81/86 ps edges, did not switch at ss_hot, and gave about 4 dBm in the chain (design failures,
entries 10 and 11). The class-E study puts the cause in numbers: at the tuned code, 0 to 1.65 V
with 60 ps ramps gives ~8.5 dBm, 0 to 1.47 V with 130 ps ramps ~4.2 dBm.

Now (second design): the driver is all LV on vlo: a NAND of `lo` and `en`, then two equal
four-stage tapers. One drives `gp`, the gates of the last stage's HV PMOS pull-up (1792 um as 28
instances of 64 um; on at 0 V, off at vlo, where |Vgs| = vgd - vlo = 0.45 V at tt). The other drives
`nd`, an 832 um LV NMOS under a 1664 um HV cascode whose gate sits at vlo. `gp` also goes to the
comparator, which times its sampling window from it (section Comparator). The switch is ten
repeated 100 um instances, because the kit's thick-oxide model puts a fixed gate resistance on each
instance (design failures, entry 12).
This departs from the plan's block split (architecture, section Blocks): the gate path has no
level shifter of its own; the level shift of the gate happens in pa_switch's last stage (an HV PMOS
whose gate swings 0 to vlo), and the comparator's clocks stay at vlo. The cross-coupled level
shifter of the specification's block list (section Blocks) is `lvlshift`, repeated for the four
bank bits, as in the architecture's block diagram. The ports are `driver in en gp nd vlo vss`,
`pa_switch gp nd gate drain vlo vgd vss`, `lvlshift in out vlo vgd vss`,
`comparator drain vdd gp clk out vlo vgd vss`.

benches/driver.sp (schematic, `signoff sim signoff/begzeta.toml driver --corner X`):

| corner | rise / fall (20-80 %) | gate min / max | duty | skew | vgd + vlo power |
|---|---|---|---|---|---|
| tt | 76 / 58 ps | -0.11 / 1.82 V | 49.3 % | +10.7 ps | 33.9 + 47.0 mW |
| ss_cold | 89 / 98 ps | -0.01 / 1.61 V | 58.7 % | +41.4 ps | 21.2 + 33.6 mW |
| ss_hot | 97 / 105 ps | -0.00 / 1.54 V | 54.6 % | +35.7 ps | 21.0 + 33.6 mW |
| ff_cold | 62 / 39 ps | -0.13 / 2.02 V | 46.2 % | +4.8 ps | 45.8 + 61.7 mW |

(The driver bench's drain load is a 25 ohm resistor, so its skew, the comparator's sampling window
against the gate's 0.7 V crossing, differs from the chain's; benches/fixed_code.sp puts it at +2 ps
at tt with the real load.)

Open: 81 mW of gate-path power at tt (the efficiency row cannot be met with it), the overshoot,
the skew at ss_hot and the duty at ss_hot and ff_cold, and DR-6: with vlo absent the pull-up's gate
sits at 0 V and the gate at vgd, so the switch is on. `en` low holds the gate low whenever vlo is
present (private run at the HV sf 0 C crossing: gate at 7 mV, 2.7 mW of PMOS leakage).

## Bank bits

The four bank bits go through `lvlshift`, a static cross-coupled shifter (LV inverters, LV
pull-downs under HV cascodes at vlo, narrow HV PMOS pull-ups, an HV output buffer for bit 3's
~0.75 pF). The first cut used the gate path's level shifter for them, whose output stage was sized for
2.44 GHz edges into the driver. Private corner runs of the cell into 0.75 pF: out settles 1.9 to 3.1 ns after
in at tt, ss 85 C, ff 0 C, and the HV crossings sf 0 C (vlo 1.08, vgd 1.8) and fs 85 C (vgd 1.5).

## Bank (DR-8, DR-10)

pa_bank: a fixed cap_cmim of 0.89 pF and 15 unit cells (47 fF cap_cmim + 45 um HV bottom-plate
switch), bit k of 2^k units. Hand figures at tt: on unit Q = 1/(w*59 ohm*47 fF) = 23 (about 15 at
ss, 85 C); off residual ~13 fF per unit (18 fF of switch drain in series with 47 fF); step ~33 fF
per unit, so code 15 is ~0.5 pF above code 0. The chain bench's small-signal runs (a 10 mV tone at
2.44 GHz on separate instances) print the bank's C and Q per code (cbank_ff_K, qbank_K).

The first cut's fixed part, 0.47 pF, was set from the load study with an ideal gate and put the
whole bank on the wrong side of the zero-voltage point (the chain at tt: the turn-on voltage fell
from 58 % of VDD at code 0 to 7.8 % at codes 14 and 15; design failures, entry 25). With the load's
excess reactance now +1.25 Rt the search needs the turn-on voltage low at code 0 and rising through
8 % once, inside the bank. Fixed-code runs at tt (benches/fixed_code.sp, schematic) with the 0.89 pF
part: code 0 -8.9 % of VDD (8.72 dBm), code 6 -5.0 %, code 8 -0.3 %, code 9 2.5 %, code 10 5.7 %
(8.59 dBm), code 11 9.1 %, code 12 12.9 %, code 15 25 % (8.43 dBm). code_ref at tt is then 10, with
five codes above it and ten below for the corners; the span over the corners and the band edges
(DR-8) is for the corners work.

## Comparator (DR-1, DR-2)

Signal path (cells/comparator.spice): drain -> a 30 um thick-oxide clamp with its gate at vgd
(always on for a low drain; it cuts off as the drain rises past vgd - Vth, so its output dc stays
below ~1.05 V at tt) -> a 6 um LV NMOS sampler -> hold (~20 fF). The threshold side is the same
circuit from an rppd divider at 2/25 of vdd (8 %), filtered (3.9 kohm x 3 pF). After the window an
LV transfer switch shares each hold node with a second hold node (~60 fF with the latch's input
gates) while the switch is on, and half-size dummies take back the samplers' channel charge; a
PMOS-input StrongARM on vlo reads the two second hold nodes once per clk cycle (clk = LO/16, the
search's clock), and a NOR SR latch holds its answer; the search reads it through its synchroniser
once per 10 clk cycles.

Timing: the samplers conduct only in a window, sg = NOR(gp, g3), from `gp` falling (the last LV
node before the gate, ~80 ps ahead of the gate's 0.7 V crossing at tt) to three LV inverter delays
later. The inverters' size sets the closing instant: 8 um put it +7 ps after the gate's crossing in
fixed-code runs at tt (+6.9 ps in the chain at tt; 6 um +18 ps, 4 um +30 ps). The window keeps each hold node near the last
turn-on value instead of the ~0.7 V that the clamped drain reaches in the off phase, from which a
nearly-off LV sampler could not slew down in time. xon = NAND(g1, g6) turns the dummies and transfer
switches off around the window (from one inverter delay after gp falls to six) and on otherwise,
through the off phase too.

This departs from the plan (architecture, section Blocks: an HV sampler on `sg` from a replica of
the last stage, a latch clocked by `gate` shifted to vlo) and from the specification's wording
(section Blocks: "through a thick-oxide sampling switch"): the thick-oxide device on the drain is
the clamp, and the switch that samples is LV behind it. Every thick-oxide sampler tried was too slow
or too noisy here: on a vgd-level clock its clock needs a thick-oxide stage's slow edge (the first
design: sg fell ~80 ps early over ~60 ps, and the reading had nothing to do with the drain), on a
vlo-level clock its ~0.4 V of overdrive lagged the drain by ~50 mV and its channel charge moved the
hold node by 0.3 V (design failures, entries 20 to 24). The comparator adds `clk` and `gp` ports.

Accuracy at tt (schematic): in fixed-code runs the comparator's reading (its second hold nodes)
rises monotonically with the true turn-on voltage, -9.0 % of VDD read as 0.9 %, 5.7 % as 13.7 %,
25 % as 39 %, but ~+8 % high near the threshold; the chain at tt (signoff run of this design) ends
the search at code 6 (true turn-on voltage -5.0 % of VDD) against code_ref 10: the comparator trips
at a true turn-on voltage just below zero instead of 8 %, and the drain is near zero at turn-on.
Two causes were seen in fixed-code runs: with the transfer switches on through the off phase, the
clamped drain's ~0.8 V swing on dc couples through the off sampler's overlap capacitance onto hold
and, shared, onto hold2 (the threshold side's dc is still); and the sampled value rises with the
drain's slope at turn-on. Gating the transfer to the on phase only (xon = NOR(gp, g4)) moved the trip
to ~1 to 2 % at tt, but the comparator bench's slow ramp then found no trip at ss_cold and ss_hot,
so it was not adopted (design failures, entry 24). The attempts are in docs/attempts/code_error.md. Static offset:
benches/comparator.sp (gp as a 2.44 GHz square wave, the drain a slow ramp).

## Search

rtl/begzeta_search.sv: four decisions, SETTLE = 10 clk cycles each at clk = LO/16; cmp is sampled
by the second synchroniser flop 128 LO cycles after the trial code and the decision taken at 160;
the longest search is 43 clk cycles = 688 LO cycles (< 700). A cmp sample taken a full 160 LO cycles
after the trial code would need SETTLE = 12 and 816 LO cycles. `start` is an asynchronous level:
two flops and a rising-edge detector, so a start held high for the burst does not restart the
search.

## Timing and the sampling instant

The sampling window closes three LV inverter delays after `gp` falls; the gate crosses 0.7 V one
thick-oxide pull-up delay after it. At tt the two agree within a few ps (skew_ps: +7.5 ps in
fixed-code runs, +6.9 ps in the chain); over corners the LV line and the HV pull-up move
differently (driver bench: +36 ps at ss_hot, +41 ps at ss_cold, +5 ps at ff_cold, with a 25 ohm drain
load), so the +-5 ps budget is open for the corners work. Near a tuned turn-on the drain follows
k*VDD*(w*dt)^2, so 12 ps early reads the whole 8 % threshold (DR-2).
