# Begzeta design notes

These notes give the reasons behind the sizes of the core: the load and the switch, the bank, the
gate path, the comparator, the search and the chain bench. Each figure names the run that made it
and says whether it comes from a hand calculation, a study (ideal gate ramps and ideal passives
carrying the load's losses, study/classe.py) or the schematic. Results of the whole chain at every
corner are in the README.

## Kit figures

From the switch_fom bench (`signoff sim signoff/begzeta.toml switch_fom --corner tt`, schematic)
and short device runs at tt, 27 C:

| quantity | value |
|---|---|
| HV NMOS Ron*W, Vgs 1.65 V | 2673 ohm*um (4310 at ss, 85 C, Vgs 1.5 V) |
| HV NMOS drain capacitance, gate low, drain at VDD | 0.40 fF/um |
| w*Ron*Cd of the HV switch | 0.016 at tt |
| gate capacitance per um: HV NMOS, HV PMOS, LV NMOS | 1.70, 1.68, 1.31 fF/um (2.6 fF/um for the switch with its Miller charge) |
| HV PMOS at \|Vgs\| = vgd, tt / ss_hot | 35 / 21 uA/um |
| cascoded pull-down (HV cascode at vlo), tt / ss_hot | 38 / 17 uA per um of cascode |
| HV PMOS off leak at \|Vgs\| = 0.72 V | 0.84 uA/um at sf 0 C |
| cap_cmim | 1.5 fF/um2 |

## Load and switch

The load is the RF-choke class E that the specification names: a choke from vdd to the drain, a
series resonator with an excess reactance X, and a low-pass L-match to 50 ohm, every inductor at
Q = 15 and every capacitor a cap_cmim (benches/load.spice). The choke carries the drain's DC
current, so its loss is split into a DC resistance of w*L/(3Q) and a parallel 1.5*Q*w*L; the
resonator and match inductors have a series w*L/Q. The load_q bench prints Q = 15.0 for each and
1.89 ohm of DC resistance for the choke (tt, schematic).

Chosen: Rt = 8.5 ohm at the drain side, choke w*L = 10 Rt (5.54 nH), resonator capacitor of
reactance Rt (7.67 pF) and inductor of 3.5 Rt (1.94 nH), so X = 2.5 Rt, and an L-match of Qm =
2.21 (1.225 nH, 2.88 pF). The switch is 1000 um of thick-oxide NMOS (L 0.45 um) as ten 100 um
instances, since the kit's thick-oxide model puts a fixed gate resistance on each instance.

### The load study

`make study` sweeps the shunt capacitance beyond the switch (Cx) at fixed switch, load and gate
ramps, and prints Pout, drain efficiency, peak drain and turn-on voltage (drain at the gate rising
through 0.7 V) for each point, then the largest Cx whose turn-on voltage is below 8 % of VDD: the
point that the search keeps. Ramps are 0 to 100 %. Points at ss are at 85 C and 0.72 V, gate 1.5 V.

| switch | Rt | X | gate rise / fall | corner | Pout at the search's point | note |
|---|---|---|---|---|---|---|
| 1400 um | 8.5 ohm | 2.0 Rt | 60 / 50 ps | ss_hot | 8.60 dBm | |
| 1400 um | 8.5 ohm | 2.0 Rt | 150 / 80 ps | ss_hot | 7.56 dBm | |
| 1600 um | 8.5 ohm | 2.0 Rt | 150 / 80 ps | ss_hot | 8.21 dBm | |
| 2200 um | 6 ohm | 2.0 Rt | 150 / 80 ps | ss_hot | 9.51 dBm | |
| 1000 um | 8.5 ohm | 2.5 Rt | 200 / 100 ps | ss_hot | 5.28 dBm | chosen |
| 1000 um | 8.5 ohm | 2.5 Rt | 160 / 175 ps | ss_hot | none below 8 % | the first-cut gate path's edges |
| 1000 um | 8.5 ohm | 3.5 Rt | 160 / 175 ps | ss_hot | 4.07 dBm | |
| 1000 um | 8.5 ohm | 2.5 Rt | 150 / 80 ps | tt | 8.88 dBm, 17.1 mW of drain power | chosen |
| 1000 um | 8.5 ohm | 2.5 Rt | 100 / 60 ps | ff_cold | 10.46 dBm, peak drain 2.95 V | chosen |
| 400 um | 20 ohm | 2.5 Rt | 150 / 80 ps | tt | 5.20 dBm | |

At the chosen point the turn-on voltage falls below 8 % of VDD over a valley of shunt capacitance
and rises through it once on the large side: at 0.96 pF beyond the switch at tt and ss_cold, 0.81
pF at ss_hot and 0.93 pF at ff_cold. The peak drain voltage at ff_cold is 3.68 V at 0.5 pF and
3.45 V at 0.6 pF, so the bank's code 0 stays above 0.6 pF.

The switch width is bounded from both sides. Pout at ss_hot reaches 8 dBm only from about 1400 um
with fast edges, while the gate path of a hard-switched gate costs at least ~2.5 times the switch
gate's own Cg*vgd^2*f (17.3 uW/um at tt; two attempts at a redesigned gate path, section Gate path),
so pdc at tt (60 mW) leaves room for about 1000 um at most beside the drain's ~17 mW. The width
stays at 1000 um. Pout at ss, overall efficiency and cd_share are out of reach at this point; their
analysis and attempts are in the attempts records.

The finite-DC-feed load of the first cut (Rt = 25 ohm, feed w*L = Rt, X = 1.25 Rt) gave 8.70 dBm at
tt and 4.78 dBm at ss_hot with the same switch (topology run of the first cut, schematic); it is
not used, since the specification names the RF choke.

### The resonant gate

`make study-resonant` runs study/resonant_gate.sp: the switch at ss_hot with a 1.7 nH inductor of
Q = 15 from its gate to a bias at vgd/2, resonating with the gate, and an ideal sine current
source making up the tank's loss; the load and Cx = 0.8 pF as above. The gate then swings -0.37 to
1.43 V, the tank takes 1.3 mW, and the stage gives 5.10 dBm at 25.4 % overall efficiency (study).
A hard-switched gate at the same point draws ~14 mW for the switch gate alone.

## Bank

pa_bank holds a fixed cap_cmim of 9.5 um square and 15 unit cells, each a 6.1 um square cap_cmim
(56 fF) from the drain to its bottom plate and a 120 um HV NMOS (12 fingers of 10 um) from the
plate to ground; bit k is 2^k units. The bottom-plate switch sees only the plate's swing and has
the full vgd on its gate. Its size is set by the Q of the switched part: 45 um gave 10.3 at ss_hot
(schematic), 90 um 13.0 and 120 um 15.5 (extracted). An off unit keeps its cap in series with its
switch's junction, so the step per unit is ~27 fF against a residual of ~30 fF per unit.

The bank is drawn (layout/pa_bank.tcl, `make layout`): the units in a common-centroid ring on a
5 x 5 grid around the fixed part, a dummy opposite bit 0, a TopMetal1 drain mesh, vss on Metal3 and
Metal4, bit lines on Metal4. Its configuration (signoff/pa_bank.toml) passes DRC and LVS; the bank
bench on the extracted netlist gives:

| corner | code 0 | code 15 | LSB | Q of the switched part |
|---|---|---|---|---|
| tt | 634 fF | 1046 fF | 27.5 fF | 26.8 |
| ss_cold | 671 fF | 1143 fF | 31.4 fF | 21.6 |
| ss_hot | 675 fF | 1141 fF | 31.1 fF | 15.5 |
| ff_cold | 593 fF | 949 fF | 23.7 fF | 39.4 |

(`signoff run signoff/pa_bank.toml`, extracted.) Once the switch was drawn, its extracted drain
wiring (248 fF) moved every ZVS point down by about five codes, and its gate wiring (979 fF) slowed
the gate's edges so that the turn-on voltage's valley became shallow. In forced-code runs with the
drawn switch the turn-on voltage at tt was 5.8 % of VDD at code 0, 7.7 % at code 4 and 14.1 % at
code 8; at ff_cold 8.1 % at code 0. A fixed part cut to 4 um square moved the points back up by
some five codes (tt: 8.9, 6.6, 9.0, 15.1 % at codes 0, 4, 8, 12) but took Pout at tt at code 0 to
7.92 dBm, below the function row, where the search ends while the comparator reads "above"; the
9.5 um part was kept (8.11 dBm at code 0). Mid-code does not sit at the typical optimum: the spread of the ZVS point over
the corners is one-sided (ss_cold's lies ~8 codes below tt's), and centring tt would need an LSB of
~42 fF at a code 0 of ~0.6 pF, which the off residual at Q >= 15 does not allow.

## Gate path

The gate path is the first cut's: an LV NAND of `lo` and `en` on vlo and two LV four-stage tapers,
one to `gp` (the pull-up's gate, 0 to vlo) and one to `nd` (the pull-down's LV gate); in pa_switch a
1792 um HV PMOS pull-up (28 x 64 um) from vgd, and an 832 um LV NMOS under a 1664 um HV cascode whose
gate sits at vlo. The driver bench (`signoff sim signoff/begzeta.toml driver --corner C`,
schematic, 25 ohm drain load) prints:

| corner | rise / fall (20-80 %) | duty | vgd + vlo power | over Cg*vgd^2*f |
|---|---|---|---|---|
| tt | 78 / 59 ps | 49.0 % | 34.5 + 45.7 mW | 4.64 |
| ss_cold | 91 / 100 ps | 59.0 % | 21.3 + 32.7 mW | 3.79 |
| ss_hot | 99 / 107 ps | 54.7 % | 21.1 + 32.6 mW | 3.77 |
| ff_cold | 63 / 40 ps | 46.0 % | 46.7 + 60.1 mW | 5.20 |

Two redesigns that put the specification's cross-coupled level shifter into the pull-up's path
(so the pull-up is off at vgd at every supply pairing) and a vgd-powered vlo-low detector on the
gate were tried and neither gave a gate path that switches: an HV PMOS pull-up must be ~1000 um to
charge the ~4.3 pF gate node in a half period, and turning its 1.7 to 3 pF gate off through a
vgd-level shifter takes longer than the period leaves before the pull-down may start (attempts for
pdc and design failures). A pull-down of twice the size gave a 39 ps fall at tt but 37 % duty and
no valid edge at ss_hot (driver bench). So the first cut stays, with two known faults: at vgd 1.8
with vlo 1.08 the pull-up's gate is 0.72 V from its source when off (section Crossings), and with
vlo absent the pull-up is on and the gate sits at vgd (power-up rows).

A vgd-powered vlo-low detector was built and run with this gate path. Since `gp` cannot be pulled
above vlo, it cut the pull-up at its source with a static HV PMOS header and clamped the gate. It
met the power-up rows (12 to 18 uA from vdd with vlo absent at the four corners), but the header's
drop on the pull-up's edge current slowed the rise and cut the duty: at tt code 0 fell from 8.11
to 7.39 dBm even with 100 pF on the header's output, and re-timing the tapers to recover tt cost
~4 dB at ss_cold and ss_hot. It was not kept (attempts record for powerup_ivdd).

A third way was built and then taken out. The pull-up's gate was reached from the taper through
45 pF of cap_cmim, with a 100 um HV NMOS on the taper's third stage restoring its low level and
200 kohm setting its idle level, so that it became a node of the vgd domain; a vgd-powered
detector whose sense was a replica of the last stage held it at vgd and clamped the gate while
vlo was low. It met the power-up rows at the four corners and at sf 0 C (12 to 18 uA from vdd,
11 to 16 uA from vgd), kept the switch off with vlo held at 0.8 V for 200 us, and left the driver
bench at tt unchanged (82.8 / 62.7 ps, 47.9 %). But in a burst the coupled gate's level drifted
over more than 100 LO cycles (its low level from +25 to -40 mV and its high level from 1.12 to
1.05 V at ss_hot), as the restore removed the charge that the gate's edges couple back, so the
64-cycle forced-code runs no longer settled: Pout at code 0 still rose by 0.14 dB every four
cycles at ss_hot at the end of the run (3.06 dBm), and reached 4.1 dBm after 140 cycles. A 400 um
restore settled tt by cycle 36 but at 8.05 dBm, below the 8.10 dBm of the straight wire, and left
ss_hot still rising; 1000 um loaded the taper and gave 8.01 and 2.24 dBm (forced-code runs, scratch
benches under build/, not committed). The sweep must settle for code_ref to mean anything, so the
gate path went back to the straight wire (attempts record for powerup_ivdd, design review R5 and
R6).

## Comparator

The sampling instant is taken from the switch's own gate. The gate sense in pa_switch, a 60 um HV
NMOS with its gate at vgd, passes the gate to `ts`, which follows it up to vgd less a thick-oxide
threshold and so stays below vlo at every supply pairing. In the comparator `ts` is lifted by one
NMOS gate-source drop (a 1 uA diode, with a 54 fF cap_cmim carrying the edge), since at the gate's
0.7 V crossing `ts` is only 0.45 to 0.55 V, where an LV NMOS barely conducts. The window is
sg = NOR(u, idle): it opens as `idle` (the driver's `nd`, high while the switch is to be off) falls
and closes as the lifted `ts` rises. sg drives two 6 um LV samplers, each behind a 30 um
thick-oxide clamp with its gate at vgd: one on the drain, one on the threshold, 2/25 of vdd from 25
matched rppd units, filtered by 3.9 kohm and 3 pF. Each hold node carries half-size dummies and a
50 fF cap_cmim, and an LV transfer switch shares it with a second hold node; a PMOS-input
StrongARM on vlo reads the two second hold nodes once per clk cycle and a NOR SR latch holds `cmp`
(1 = the sampled drain was below the threshold). The specification's thick-oxide sampling switch
is met by the thick-oxide clamp in the drain's path to the hold node; the device that closes the
sample is LV behind it, since a thick-oxide sampler on a vlo-level window lagged the drain by
~50 mV and moved its hold node by 0.3 V (design failures).

The transfer switches close only while clk is low (xon = NOR(idled, sg, clk)). Each clk edge kicks
the second hold nodes by 0.4 to 0.7 V through the StrongARM's input pair. With no transfer while
clk is high, the kick of the rising edge is taken back at the falling edge, and the eight
transfers before the next decision bring each second hold node to within ~1 mV of its hold node
(each takes ~3/4 of the difference). The hold capacitors keep the samplers' and dummies' charge
mismatch small against the held value, and the StrongARM's tail (2 um x 0.25 um) keeps the input
pair's overdrive low, so that the latch PMOS's mismatch counts less. The offset bench's last
trials, 0.25 to 1 mV from the trip, are decided within 1.1 ns at tt and 2.0 ns at ss_cold and
ss_hot, against clk's 3.3 ns high half (nominal sample, schematic).

State (forced-code runs of the chain, extracted switch and bank): the window closes +18 to +22 ps
after the gate's 0.7 V crossing at tt and ff_cold, against the +-5 ps budget, and at ss_cold it
never opens. In scratch forced-code runs of this comparator (64 LO cycles, codes on the search's
path) `cmp` read "below" at code 0 at tt (turn-on voltage 6.1 % of VDD), "below" and then "above"
in the last two decisions at code 1, and "above" at codes 2, 4 and 8, and "above" at every code run at ss_cold, ss_hot (codes 0, 1, 2, 4, 8) and ff_cold (codes
0, 2, 4, 8).

The offset bench drives the comparator as the core does. The switch gate and `nd` are trapezoids
through an RC, fitted to one period of the chain at tt, code 8 (extracted switch and bank: 54 mV
rms on the gate, 23 mV on `nd`), and `ts` comes from that gate through a copy of the gate sense.
At the other corners the levels follow vgd and vlo and the edges stay those of tt. The drain input
is a level set by bisection over +-64 mV, eight trials of two decisions each, so a trip is read to
0.25 mV. A comparator that reads one way at every trial (no trip within the range, or answering
the wrong way round) prints trip_found = 0 and no offset, and the project row cmp_trip asks for a
trip at each corner's nominal sample. At the nominal sample the offset
is +1.75 mV at tt, +0.25 mV at ss_cold, +0.75 mV at ss_hot and +1.25 mV at ff_cold; 30 fixed-seed
samples at tt give a sigma of 6.18 mV (schematic, ~34 CPU-s a sample). The planted fault (the
StrongARM's inputs swapped) makes every trial read the same way and fails cmp_trip.

## Search

rtl/begzeta_search.sv: four decisions, SETTLE = 10 clk cycles each at clk = LO/16; cmp is taken
at the second synchroniser flop 128 LO cycles after the trial code and the decision at 160; the
longest search is 43 clk cycles (688 LO cycles). `start` is an asynchronous level taken through two
flops and acted on at its rising edge; force_en and force_code are registered on clk.

## Chain bench

benches/chain.sh runs, at one corner, 16 forced-code runs (benches/chain_code.sp: the core at one
code for 64 LO cycles from 10 idle cycles), one search run (benches/chain_search.sp: rst_n at 3 LO
cycles, en at 10, start at 20, the search through d_cosim, done by ~710, then a window at the found
code to 770) and a small-signal run (benches/chain_ac.sp: the switch alone with its gate low and the
bank at every code, .ac at 2.44 GHz), two ngspice runs at a time, the search run first; then
measure/chain.py. Figures are taken over the last 16 whole LO cycles of each run: the turn-on
voltage is the drain at the gate rising through 0.7 V; Pout the 2.44 GHz Fourier component at
50 ohm; DC power the mean V*I of each rail; skew the sampler's gate falling through vlo/2 minus the
turn-on instant. code_ref is the largest forced code whose turn-on voltage is below 8 % of VDD
(no such code fails the measure); cd_share is Cd over Pout/(pi w VDD^2) of the search window;
vds_peak the drain's peak over every run, each forced run starting from idle; en stays high to
the end of each run, so no run ends a burst.

The search run sets the bench's time. At tt it took 3198 CPU-s (770 LO cycles, 4.15 s a cycle)
against 144 s for a forced run of 64 cycles (2.26 s a cycle), with 149 time points a cycle against
115 (scratch runs of the chain's decks at tt). The same search deck cut to 30 LO cycles took 4914
time points, 808 of them rejected, against 3457 and none when the XSPICE bridges and d_cosim were
taken out and the code pins held by sources; with the kit buffers kept and only the XSPICE
instances removed it also took 3457. The bridges' delays (20 ps or 1 ns) and thresholds, and
d_buffer instances in place of d_cosim, did not change the count, so the cost comes with XSPICE's
event-driven nodes in the analog time step, not with the search itself. Forced runs of 48 cycles
gave the figures of 64-cycle runs within 0.001 dB at tt and ss_hot (codes 0, 8, 15), but ss_cold
and ff_cold were not checked, so the runs stay at 64 cycles; steps of at most 6 ps moved Pout by
up to 0.026 dB and 8 ps by up to 0.42 dB at ss_hot, so the step stays at 4 ps.

## Model

model/begzeta.va (OpenVAF, `make model`) is the RF-choke class-E stage with four states: the feed
current, the drain voltage, the series branch's current and its capacitor's voltage. The feed
has a finite inductance with its DC resistance and a parallel loss, the drain capacitance is
piecewise linear in voltage, and the bank is its fixed part plus code times a unit, with the Q of
each. The switch follows the alpha-power law under a trapezoidal gate fitted to the gate's 10-90 %
edges, duty and level, and the channel's share of its charge is injected into the drain with the
gate's slope. One LO period is integrated by fourth-order Runge-Kutta from the gate's 0.7 V
crossing, so the turn-on voltage is the drain state at t = 0, and the periodic steady state is the
fixed point of that one-period map, found by Newton shooting (a 4 x 4 Jacobian by finite
differences, solved by Cramer's rule). Pout is the series current's fundamental in the load's R
times the match's efficiency; the overall efficiency adds the gate path's measured power.

The model bench (benches/model.sh) takes every parameter from block runs at its corner: the
switch's on-resistance, threshold and current, its drain and gate-drain capacitances, the bank at
codes 0, 1 and 15 (the fixed part from code 0, the unit from code 1 less code 0, the units'
Q from code 15, so the model's bank is binary by construction and a bank that is not shows as a
model error), the load's R and X and the feed, and the gate's edges, duty and
power from a run of the gate path on the class-E load at code 0. It then compares the model with
forced-code runs of 48 LO cycles at codes 4, 8 and 12, which the parameters never see. Results of
the runs so far (model against transistors, extracted switch and bank) are in the attempts record
for the model's Pout: within 0.1 dB at tt and ff_cold, 0.55 and 0.66 dB high at ss_cold and
ss_hot, where the trapezoid misses the switch's slow and lagging turn-off. The planted fault with
bit 3 built from 4 units (tests/cases/faults/bank_bit3.patch) takes the turn-on voltage error at
tt from 4.25 to 5.56 points of VDD (scratch run of the bench on a patched copy, tt), past the
model_von limit of 5, with the worst code at 4 rather than 8 or 12: a thin margin, since the
slip also removes four off units' residual from code 0 (634 to 512 fF at tt), which the model
and the transistors both see. In CI, signoff does not judge the catch, since model_von fails without
the fault at ss_cold and ss_hot; the fault stands on the pending list until the model holds there.

`make sweep` runs the bench's block runs alone (MODEL_BLOCKS_ONLY=1) at each corner at 0, 27 and
85 C and the model over codes 0 to 15 and VDD 0.72 to 0.88 V, for the datasheet's curves.

## Logic bench and flow

The logic bench (benches/logic.sh) runs the search RTL through ngspice's d_cosim against the
compiled model. Each decision of the comparator is the model's turn-on voltage against 8 % of
VDD, sampled at each LO rising edge. For every parameter set of the grid (tests/cases/logic_grid.csv,
generated by tests/cases/logic_grid.py from the model cards of the bench's block runs) a 16-code
sweep of the model gives its best code, and the search must end there within 700 LO cycles and
hold the code after done; the grid puts the best code at every value from 0 to 15. Further cases
cover a comparator that answers 120 LO cycles late, one that reads the other way for 96 LO cycles
after each code change, and `start` held high or pulsed twice; the search samples cmp 128 LO
cycles after each trial code, so none of them may move a code. The bench takes ~28 s of wall
(54 CPU-s). Every grid point uses the block parameters of tt with the supply at 0.72, 0.80 or
0.88 V: for the aimed codes the generator found no fixed part at the ss_hot and ff_cold parameters
(a scan of 40 steps from 50 fF to 2.5 pF, then a bisection), and the model has no temperature term
of its own, so the grid's temperatures move no code. One point fails and is kept as a listed miss
(tests/cases/logic_misses.csv), which the bench prints and does not count: at the code 15 point,
codes 0 to 11 lie below the model's ZVS capacitance, where its turn-on voltage reads high (design
review, DR-26), so the first trial reads above and the search ends at code 0.

The flow bench (flow/flow.sh) takes rtl/begzeta_search.sv through the kit's stock OpenROAD flow
(ihp-sg13g2) with CORNERS = slow fast, 5 % derates and clk at 6.45 ns (LO/16 at 2.48 GHz);
rst_n, start and cmp are bounded by a max delay of a third of the period. In its run while building
(`signoff sim` of the bench) it routed 81 cells in 1842 um2 with no violation, setup slack 1.80 ns
(on the asynchronous inputs' bound; 3.73 ns in the clk group at the slow corner) and hold slack
0.133 ns, in 71 s.

![routed search](search_layout.png)

## Band

The band bench (benches/band.sh) runs the chain's search deck at 2.40, 2.44 and 2.48 GHz, three
runs at once, and measures each as the chain does. Its three runs take ~12,600 CPU-s, which CI's
two hours do not hold beside the chain at four corners, so it is a longer sweep (`make band`,
sweeps/band.toml). Its run at tt (extracted switch and bank) searched code 0 at each frequency,
since the comparator reads "above" at every code, and gave 8.21, 8.10 and 7.94 dBm: a spread of
0.28 dB (4272 s of wall on a shared machine).

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the supply and process
ranges (crossings/crossings.toml). Driver bench, schematic:

| crossing | rise / fall | duty | vgd + vlo power |
|---|---|---|---|
| HV sf 0 C, vlo 1.08, vgd 1.80 | 55 / 111 ps | 68.4 % | 34.8 + 37.9 mW |
| fs 85 C, vlo 1.32, vgd 1.50 | 118 / 43 ps | 30.3 % | 28.6 + 53.4 mW |
| ff 85 C, vlo 1.08, vgd 1.80 | 66 / 93 ps | 60.2 % | 43.4 + 40.2 mW |

At sf 0 C with vgd 1.8 and vlo 1.08 the pull-up, 0.72 V from its source when off, fights the
pull-down: the fall slows to 111 ps and the duty rises to 68 %. The power-up bench at sf_cold draws
131.7 mA from vdd with vlo absent (gate at 1.80 V). Both stay open (design review, DR-13 and DR-14).

The load with ideal capacitors of the same nominal values in place of its two cap_cmim (a
forced-code chain run at tt, code 0, extracted switch and bank) gave 8.15 dBm and a turn-on
voltage of 5.67 % of VDD, against 8.11 dBm and 5.8 % with the kit's capacitors.

The chain's crossings were run as forced-code runs only (benches/chain_code.sp at the chosen
codes, through a scratch command bench on the crossings configuration that is not committed;
extracted switch and bank, schematic driver and comparator, 64 LO cycles), not with the search:

| crossing | code | turn-on voltage | Pout | peak drain | skew |
|---|---|---|---|---|---|
| ff 85 C, vdd 0.72, vlo 1.08, vgd 1.50 | 0 / 8 / 15 | 54.2 / 48.5 / 49.8 % | 5.82 / 6.20 / 6.34 dBm | 1.86 / 1.77 / 1.70 V | +36 / +35 / +33 ps |
| ff_cold at 2.40 GHz | 0 / 8 / 15 | 16.2 / 19.9 / 30.8 % | 11.01 / 10.88 / 10.71 dBm | 2.90 / 2.65 / 2.48 V | +19 / +19 / +18 ps |
| ff_cold at 2.48 GHz | 0 / 8 / 15 | 2.3 / 11.5 / 28.5 % | 10.68 / 10.41 / 10.17 dBm | 2.93 / 2.66 / 2.48 V | +19 / +18 / +17 ps |
| ss_hot at 2.40 GHz | 0 | 31.1 % | 3.73 dBm | 1.71 V | -11 ps |
| ss_hot at 2.48 GHz | 0 | 34.0 % | 2.54 dBm | 1.67 V | +3 ps |

At ff 85 C with the low supplies the gate path still switches (driver bench: 92 / 74 ps, duty 45 %),
but no code brings the drain below 48 % of VDD at turn-on and Pout is 5.8 to 6.3 dBm, the same
failure as at ss_hot. At 2.40 GHz at ff_cold the turn-on voltage is 16.2 % even at code 0, above
the 15 % row, so the bank's low end does not reach the band's lower edge there. The peak drain
voltage stays below 3.0 V in every crossing run. These crossings miss pout and von_trim and are
listed on the pending list.
