# Design failures

Each design failure met while building Begzeta, with its cause and its fix. Newest last.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 1 | load network (hand study) | An ideal-gate class-E study with the 800 um HV switch and a 50 ohm series load gave only 8.1 dBm at tt, against 11.6 dBm from the ideal equations (Begzeta design notes, section Load and switch). | At 1.5 to 1.65 V of gate drive the HV switch's on-resistance (2670 ohm*um at tt, 4310 at ss 85 C) is a large share of a 50 ohm load, and the switch's current limit clips the class-E current pulse. | Load resistance lowered through an L-match and the switch widened to 1000 um (entry 6; Begzeta design notes, section Load and switch). |
| 2 | bench | Control-block `print` of a `.meas` result failed with "vector not available". | ngspice keeps `.meas` card results out of the control block's vectors when the analysis is started with `run`. | Measurements made with the control-block `meas` command. |
| 3 | bench | A figure computed from an `op` result after an `ac` run failed. | Each analysis makes a new plot; the earlier plot's vectors are not in scope. | The vector named with its plot (`op1.ron_ohm_um`). |
| 4 | pa_switch | With `sg` made from `gin` by the replica and one more inverter (to give it the complement of `gate`), the sampler opened 17 to 105 ps after the switch's turn-on in a study of the gate path at tt (the budget is +-5 ps). | One whole HV stage of delay sits between `gin` and `sg` that `gate` does not have; it varies with load and corner. No single stage from `gin` gives the complement of `gate`. | A complementary input `ginb` from the level shifter's `outb` through a matched, scaled copy of the driver's taper; the replica is one inverter from `ginb`, so `sg` and `gate` each come one stage after edges that arrive together. |
| 5 | lvlshift | A cross-coupled HV PMOS pair alone took ~350 ps to lift `out` to vgd/2 at tt, longer than the 205 ps half period. | Each PMOS pulls up its partner's gate, the cascode's channel and the next stage at 39 uA/um, ~3.6 times weaker than the HV NMOS. | Direct HV PMOS pull-ups gated by the LV nodes (off at vgd - vlo = 0.45 V); the cross-coupled pair kept small, only to hold the levels. |
| 6 | load network (hand study) | In the ideal-gate study of the class-E stage (60 ps gate ramps, tt), the zero-voltage points gave at most ~8.3 dBm with a 1000 um switch, while the most power (8.7 to 9.5 dBm) came at turn-on voltages of 0.5 to 1 V. | The HV switch at 1.65 V of gate drive runs near its current limit at the class-E current peak, and its conduction and turn-off losses (about 29 % of the drain power at the chosen point) dominate; the search, by design, picks the zero-voltage code, not the one with the most power. | Drain-side load lowered to 25 ohm through an L-match, switch widened to 1000 um, resonator at loaded Q 1.5 (Begzeta design notes, section Load and switch); Pout after the search stays marginal, recorded in the attempts records. |
| 7 | comparator | A PMOS-input StrongARM on vlo, clocked by `gate` shifted down to vlo, never decided within the switch's on phase: an HV-gate inverter on vlo rose ~100 to 150 ps late (its HV PMOS has only vlo of drive, ~13 uA/um), and clock recoveries tried in its place (a follower on sg, a cross-coupled down-shifter, a pass-device clipper with LV inverters) either swung only to 0.6-0.8 V or took 100-150 ps, and left the latch unreset. | No fast vlo-level clock with two sharp edges can be made from the vgd-level `gate` and `sg` with thick-oxide devices inside the cell. | The search needs one decision per 160 LO cycles, not one per LO cycle: a transfer switch (gate = `gate`) now shares each hold node with a second hold node, which settles to the turn-on voltage over a few cycles and holds through the off phase, and an LV StrongARM on vlo reads it once per clk cycle (LO/16), with nanoseconds to decide; the comparator gained a `clk` port. |
| 8 | comparator | A PMOS-input StrongARM on vgd, clocked by `sg` (and then by `gate`, in the off phase), either never regenerated or kept the previous answer: its tail node charged from ~0.85 V over ~100 ps, the three stacked HV PMOS (tail, pair, latch) need ~0.9 V each of threshold, and stronger resets left too little time to regenerate. | Thick-oxide thresholds and currents at 1.5 to 1.65 V leave a StrongARM with well over 100 ps to start and regenerate, against ~150 to 200 ps of window. | As for entry 7. |
| 9 | gate path | A 7-stage HV taper at fan-out 2 never brought a node to the rails at 2.44 GHz; a fan-out-1 HV chain still gave 85-92 ps edges. | The HV PMOS (39 uA/um at 1.65 V against ~2.1 fF/um of gate) gives ~190 ps edges at fan-out 2. | One HV stage at fan-out ~1.2 in the driver; the gain moved into the level shifter's output, whose switching gates are all LV nodes. |
| 10 | gate path | The first cut of the gate path (tt: 81/86 ps edges, 48 % duty, skew +0.5 ps) does not switch at ss_hot, sticks with the gate high at the HV sf 0 C crossing (vlo 1.08, vgd 1.8), and draws 38 mW from vgd and 16 mW from vlo at tt. | A chain of ratio-set stages (an 800 um HV PMOS pull-up against a cascoded LV pull-down whose cascode has only vlo - Vth of drive) with edges close to the 205 ps half period: the ratio that works at tt fails at the corners; the power is mostly the capacitance of those wide stages. | Replaced by the second gate-path design: an all-LV driver whose tapers drive the last stage's HV PMOS gate and its cascoded pull-down directly (entries 12 to 16). |
| 11 | bank bit shifters | The top first used the gate path's lvlshift for the four bank bits, each with its 800 um pull-up and 250 um hold device. | One cell for two jobs: the gate path's shifter is sized for 2.44 GHz edges. | A small static cell, bitshift, for the bits. |
| 12 | pa_switch | The 1000 um switch drawn as one 125-finger instance reached its internal gate ~75 ps late: a hard gate step gave 6.8 mA after 30 ps, against 47 mA for ten 100 um instances (device study at tt). | The kit's thick-oxide model puts a fixed gate resistance (rgo, ~35 ohm NMOS, ~15 ohm PMOS) on each instance, whatever its finger count. | The switch and the last stage as repeated instances of at most 100 um; the layout must be drawn the same way. |
| 13 | driver | Four minimum-size LV delay inverters gave ~150 ps, not the ~40 ps planned. | Fan-out far above 4 on their own loads. | Two 16 um stages. |
| 14 | pa_switch | The last stage's HV PMOS driven at vgd level (an HV pull-up with a cascoded pull-down) fell in 140 ps into ~3.5 pF. | An HV stage driving an HV gate repeats the slow HV PMOS edge. | The PMOS gate driven straight from an LV taper on vlo (off at vgd - vlo). |
| 15 | driver | A non-overlap made of AND/NOR gates on delayed inputs lost its nd pulse at ss_hot and left the gate stuck high. | The delayed-input windows shrink with slow devices until one closes. | Two equal tapers from one node. |
| 16 | gate path | Open: the gate overshoots vgd by ~0.16 V and undershoots 0 by ~0.11 V at tt; skew is +47 ps at ss_hot; with vlo absent the gate sits at vgd (the switch on); the gate path draws 35 mW from vgd and 46 mW from vlo at tt (driver bench). | The wide PMOS's gate-drain coupling; the cascode that times sg moves with corner; with vlo at 0 the LV-driven pull-up gate sits at 0 V (on); the LV tapers into ~3.7 pF of HV PMOS gate. | Open (listed with the rows they move). |
| 17 | chain bench | The chain deck's .ac analysis after the transient voided the run: ngspice warned "mismatched XSPICE/co-simulator input counts: 9/0" and "This VVP simulation has already run and can not be reused". | A second analysis restarts every XSPICE instance, and d_cosim's Icarus simulation cannot be restarted. | The switch's and the bank's admittances taken in the same transient from a 10 mV, 2.44 GHz tone on their separate instances' drains. |
| 18 | topology bench | At ss_hot neither copy of the gate path switched (gate at 59 uV) while the driver bench's single copy did. | Both copies' NAND inputs on one kit LO buffer: twice the load slowed lo's edges at ss until the LV taper never toggled. | One kit LO buffer for each copy, as in the chain. The gate path's sensitivity to its LO drive is noted with the gate-path items. |
| 19 | chain bench | At ss_cold, ss_hot and ff_cold the chain's measure failed its sweep check: the code pins did not hold one forced code (14 at ss_cold, 8 at ss_hot, 10 at ff_cold; one bit missing), so no chain row was judged there. | The search passed force_code to the code pins combinationally, so a step with several bits changing made one output change per input event; a short run at ss_hot with the search printing what it saw showed that Icarus received every input and set code = 1000 at the 7 to 8 step, while the pin of bit 3 never rose. Reading ngspice's d_cosim source gave a likely mechanism, not proven with a debug build: when two input events in one accepted time step each make an output change, both are posted in one code-model call, and the second posting clears the change flag of a bit that the first set. Staggering the bench's force-code edges by 5 ps moved the losses to other steps. | force_en and force_code are registered on clk in the search, so the code changes only at a clk edge, all bits at once (also the glitch-free bank code a user expects); the same short run at ss_hot then held all 16 codes. tests/logic/tb_search.sv checks that the code moves only at the clk edge. |
| 20 | comparator | In a fixed-code run of the whole core at tt the first comparator's second hold node sat at ~0.93 V at every shunt capacitance and its threshold side at 0.2 to 0.4 V: the reading had nothing to do with the drain (the chain's search at tt ended at code 6 by chance). | sg, from lvlshift, fell ~80 ps before turn-on and took ~60 ps to fall, so the thick-oxide sampler stopped tracking with the drain still near 1 V; the dummies, gated by `gate` (0 to 1.8 V, late), kicked each hold node up by ~0.4 V. | The comparator redesigned (entries 21 to 24): a thick-oxide clamp with its gate at vgd, an LV sampler, a sampling window timed from gp, and dummies and transfer switches clocked at vlo. lvlshift is gone from the gate path. |
| 21 | comparator | A thick-oxide sampler gated by a vlo-level clock (fast LV edges, no level shifter) tracked the drain's last 0.4 V with ~50 mV of lag and its channel charge moved the hold node by 0.3 V (fixed-code runs at tt). | With its gate at vlo the thick-oxide device has ~0.3 to 0.5 V of overdrive, so its channel is slow and its charge large for a fast hold node. | A thick-oxide clamp (gate at vgd, always on for a low drain) in front of an LV sampler (gate at vlo): the clamp keeps the LV side below ~1 V and passes the drain's last volt through ~90 ohm. |
| 22 | comparator | With the LV sampler tracking through the whole off phase, its hold node sat at ~0.7 V and came down only to ~0.5 V by turn-on while the drain fell to ~0.2 V (fixed-code runs at tt). | The clamped drain rises to ~0.85 V in the off phase; with its source and drain near 0.7 V the LV sampler is almost off (body effect, ~0.5 V of drive), and it cannot slew the hold node down in the ~40 ps of the drain's last fall. | A sampling window instead of tracking: the samplers are on only from gp falling to three inverter delays later (~80 ps), so each hold node starts near the last turn-on value. |
| 23 | comparator | Windows opened by one LV delay line from gp and closed by a second, longer one never opened: the sampling gate peaked at 0.1 to 0.3 V (three sizings, fixed-code runs at tt); a window opened by the driver's sd opened ~170 ps early, in the previous off phase. | The LV stages took ~25 ps each with their loads, gp itself falls over ~50 ps, and gp leads the gate's 0.7 V crossing by only ~80 ps: the two lines' edges arrived together. sd, taken from the NAND's output, leads the gate by ~200 ps (about half an LO period). | sg = NOR(gp, g3): the window opens with gp itself and closes three inverters later; the inverters' size sets the closing instant (8 um gave +7 ps, 6 um +18 ps against the gate's crossing at tt). |
| 24 | comparator | With the transfer switches on through the off phase the drain side's second hold node reads ~70 mV high against the threshold side's (fixed-code runs at tt); the chain's search at tt ends 4 LSB below code_ref. | The clamped drain's ~0.8 V swing on dc couples through the off LV sampler's overlap capacitance onto the hold node, which the transfer switch shares with the second hold node; the threshold side's dc is still. | Open. Tried: xon = NOR(gp, g4), on only while the switch is on; fixed-code runs at tt then tripped at a true turn-on voltage of ~1 to 2 % of VDD, but benches/comparator.sp found no trip at ss_cold and ss_hot (the cause not found yet; the on-phase share window shrinks with slow LV stages), so it was not adopted. |
| 25 | load network and bank | The turn-on voltage against the bank code was V-shaped with its bottom at 7 to 9 % of VDD near code 15 (the first cut's chain at tt: 58 % at code 0, 7.8 % at codes 14 and 15; fixed-code runs with added shunt capacitance: 6.7 % at 1.19 pF, 8.3 % at +0.1 pF, 20 % at +0.3 pF). A search that keeps a bit when the drain reads below 8 % cannot find a code on such a curve: codes on its left arm read "above". | The load's excess reactance of +1.0 Rt came from the load study with an ideal 60 ps gate; with the real gate (~150 ps from 0 to full) the drain turned back up before the switch conducted at every shunt capacitance. The first cut's fixed bank part (0.47 pF) put the whole bank on the left arm. | Excess reactance +1.25 Rt (series cap 10.3 pF): the drain swings below zero before turn-on at small shunt capacitance (-43 mV at 1.19 pF) and the turn-on voltage rises through 8 % once, at ~1.44 pF; the bank's fixed part 0.89 pF puts that near code 10 at tt (fixed-code runs: -8.9 % at code 0, 5.7 % at code 10, 25 % at code 15). |
| 26 | load network (study) | Study points with an excess reactance above the resonator's loaded Q stopped on 'timestep too small' at the drain. | The series capacitor came out negative: its reactance was the inductor's less X. | The resonator set by the capacitor's reactance (Rt) and the inductor's (X + Rt), so X never exceeds it. |
| 27 | pa_bank | The Q of the switched bank was 10.3 at ss_hot with 45 um unit switches (bank bench, schematic), 13.0 with 90 um (extracted). | The on unit's Q is 1/(w Ron C); Ron of the HV switch at ss, 85 C, 1.5 V is 4310 ohm*um, and extraction adds ~5 fF per plate node. | 120 um unit switches: 15.5 at ss_hot, extracted. |
| 28 | pa_bank layout | 110 um unit switches as 14 fingers failed DRC (Cnt.b, pSD.j, M1.b); 16 fingers broke the script's placement (Gat.c, Act.c, a short of b1 to the substrate in LVS). | 7.857 um fingers are off the 10 nm grid, which the kit's generator draws broken; the 16-finger device no longer fit the unit pitch the script assumes. | 12 fingers of 10 um. |
| 29 | pa_bank layout | The generator's guard ring broke pSD.j and pSD.j1 near the gates; Magic crashed at start-up with HOME unset, and after a Tcl error waited at its prompt and exited with status 0. | Gate contacts on one side only let the ring's pSD come close; Magic reads HOME at start-up and keeps running a batch script's prompt on error. | Gate contacts top and bottom; layout.mk gives Magic a HOME under build/, closes its stdin, removes the old GDS first and fails when none is written. |
| 30 | gate path | A pull-up whose gate the cross-coupled shifter swings 0 to vgd did not bring the gate to vgd - 50 mV in any of five sizings at tt (640 to 1280 um pull-up: gate at most -0.06 to 1.24 V), at 3.2 to 5.8 x Cg*vgd^2*f. | An HV PMOS pull-up must be ~1000 um to charge the ~4.3 pF gate node in a half period, and turning its 1.7 to 3 pF gate off through HV devices (54 ps for fan-out 1 at tt, 76 ps at ss_hot) leaves too little of the period before the pull-down may start. | None within the power budget: the first cut's gate path stays (attempts records for pdc). |
| 31 | gate path | A self-timed interlock (the pull-down enabled once a replica HV PMOS sensed the pull-up's gate high) let nd rise with the pull-up still on (16 mA each way at tt). | Replica, HV inverter, NAND and the nd taper added 80 to 100 ps, so the sensed state was a cycle stale. | Dropped. |
| 32 | gate path | A pull-down of twice the width (3328 um cascode, 1664 um LV, nd taper doubled) gave a 39 ps fall at tt but 37 % duty, and at ss_hot the gate crossed no measurement level (driver bench). | The stronger pull-down held the gate against the pull-up over a longer share of the cycle. | Reverted to the first cut's pull-down. |
| 33 | chain, ss_hot | No forced code had a turn-on voltage below 8 % of VDD at ss_hot (lowest 26.7 %), so code_ref has no value there. | The gate path's edges at ss_hot (99 / 107 ps, 20-80 %) are slower than the load study assumed; the load study with those edges (160 / 175 ps, 0-100 %) gives no ZVS point at X = 2.5 Rt either, and a valley only from X = 3.5 Rt. | None yet: listed on the pending list with the analysis. |
| 34 | comparator | A thick-oxide NMOS on the gate discharging a node precharged to vlo closed the sampler well after the gate's 0.7 V crossing (sampler bench). | The HV NMOS sinks only 1.6 uA/um at a 0.7 V gate (12 uA/um at 0.9 V), and its Cgd first lifted the node above vlo. | The gate passed to ts through an HV NMOS whose gate sits at vgd, and an LV switching point on ts. |
| 35 | comparator | In the chain the comparator said "above" at every forced code and corner; at tt its window closed ~40 ps after the gate's 0.7 V crossing, with the drain back up at ~0.2 V. | The window's close followed ts through a NOR whose pull-down grew with the gate's slow rise (~20 mV/ps), and at ss the window barely opened before ts rose. | ts lifted by one NMOS gate-source drop before the window's NMOS, closing +18 to +22 ps after the crossing at tt and ff_cold; the window at ss_cold still does not open (open item). |
| 36 | pa_switch layout | DRC Slt.c.TM2 on a 64 um TopMetal2 sheet over both drain buses; M2.e and M2.c1 at the stripe ends. | TopMetal2 wider than 30 um needs slots; wide parallel Metal2 needs 0.24 um; Metal2 must pass a via by 0.05 um at its end. | Five 10.9 um TopMetal2 straps (three since entry 63); stripes ended 0.17 um inside the fingers; shorter Via1 columns. |
| 37 | bench | A power vector named like a node shadowed it (v(pg) printed power); B-source expressions misread a parameter named T; `>` in `let` wrote a file. | ngspice's name spaces overlap; `>` is a redirection in control lines. | Distinct names for vectors; `gt` in `let`. |
| 38 | comparator | A two-stage close (a small ratioed node, then two inverters to sg) added 40 to 70 ps; a current comparator against a PMOS mirror never settled; a resistor lift opened the window at ss_cold but closed it late everywhere and left xon low on the offset bench. | LV inverters at fan-out ~9 take ~70 ps here; the mirror's diode node recovers slowly in subthreshold; the resistor lift's node settles over ~14 LO cycles. | Dropped; the diode lift kept. |
| 39 | comparator | Replaying one chain period into the comparator alone gave sampling instants 6 to 12 ps early against the full chain. | Eight replayed cycles are shorter than the lift node's settling, and an ideal copy of the gate skips the sense device's load. | Only full-chain forced-code runs are used as figures. |
| 40 | pa_switch layout | The drawn switch adds 979 fF of wiring on `gate` (290 to vss, 188 to vgd, 150 to xn) and 248 fF on `drain`; the gate's fall at tt went from 58.9 to 61.8 ps and the turn-on voltage's valley rose to 6.6 % of VDD at tt and 8.3 % at ff_cold. | Gate rails on Metal2 and Metal3 along both edges of each row, spines and channel tracks run next to the supply straps; the drain buses are wide TopMetal over the array. | Open: the bank's fixed part cut from 0.14 to 0.024 pF to move the ZVS points back into the bank; the gate's wiring is still to be reduced. |
| 41 | vlo-low detector | A static HV PMOS header in the pull-up's supply, held off by the detector with vlo absent, slowed the gate's rise at tt from 83 to 96 ps (7168 um) and took the turn-on voltage at code 0 from 5.8 to 24.2 % of VDD; with 100 pF on its output still 16.7 %. | The header carries the pull-up's ~0.1 A edge current; its drop lowers the pull-up's own gate drive, and the duty fell from 48 to 45 %. | Not kept (attempts record for powerup_ivdd). |
| 42 | vlo-low detector | With the header, re-timing the tapers restored tt (8.14 and 8.48 dBm at code 0) but broke ss: the gate stayed above 0.75 V at ss_cold with gp earlier, and with nd later ss_hot fell to -0.97 dBm. | At vgd 1.5 V the header is weakest, and the lead that corrects tt moves the duty the other way at ss, where the pull-up and pull-down overlap longer. | Not kept. |
| 43 | comparator | A track-and-hold closed by a lifted copy of the gate brought the skew to +1.6 to +5.4 ps and read code 2 below and code 4 (7.4 %) above at tt, but 15 of 30 mismatch samples found no trip on the offset bench. | 2 um samplers on a ~4 fF hold node without dummies: their charge and threshold mismatch moves the held value by tens of mV. | Not adopted; the offset row stays met with the windowed comparator (attempts record for code_error, attempt 6). |
| 44 | gate coupling | With the pull-up's gate reached through the 45 pF capacitor and only a resistor setting its DC level, the gate's rise at tt slowed from 82.6 to 90.9 ps and the duty fell from 48.1 to 45.1 % (driver bench). | The resistor balances the capacitor's charge over the cycle, so `gp`'s low level sat ~60 mV above vss, and the pull-up is steep there (~8 % less current). | An HV NMOS from `gp` to vss on the taper's third stage restores the low level each cycle; 20 um left 30 to 60 mV, 100 um brings it to ~0 V (rise 81.6 ps over 30 cycles). |
| 45 | vlo-low detector | In the plan's review a 4 um hold and a sense node that starts low let the switch conduct 77 to 171 mA for ~200 ns while vdd and vgd ramped with vlo absent (reviewer's scratch runs). | The hold was sized for the idle resistor's 3 uA, not for lifting ~50 pF on `gp` with vgd, and the ~2 uA load raises the sense node only after vgd passes a threshold. | 150 fF from vgd to the sense node, a 200 um hold and a 40 um clamp: the vdd current peaks at 0.35 to 0.53 mA during the ramp at the four corners (powerup bench); a 40 um hold still let 77 mA flow for a few ns at ff 85 C with vgd 1.8 V, the 200 um hold 6.6 mA. |
| 46 | vlo-low detector | Holding the pull-up's gate at vgd while `en` was low (a bankshift on `en` into the detector) cut the idle vgd current at vgd 1.8 V and vlo 1.08 V from 1.5 to 3.8 mA to 6 to 14 uA, but a burst then started with the gate reaching only 1.24 V 19 cycles after `en`, and at ss_cold and ss_hot not 0.7 V in 54 cycles (forced-code runs). | In idle the coupling capacitor charged to vgd - vlo; the ~25 pC had to leave through the 100 um low-level restore at ~0.6 pC a cycle, while the pull-up's gate sat ~0.5 V high. | Not kept: the idle hold was removed, and the idle leak stays with DR-13. |
| 47 | bench | Scratch chain runs made from the live tree failed with "Too many parameters for subcircuit type driver". | The driver's ports and the top changed between signoff writing a run's netlist and ngspice reading the top it includes. | Long scratch runs use a copy of a commit (`git archive`), not the working tree. |
| 48 | gate coupling | With the pull-up's gate coupled through 45 pF, the 64-cycle forced-code runs ended with Pout still rising (0.14 dB every four cycles at ss_hot, 0.014 dB at tt); over 150 cycles at ss_hot it rose from 3.0 to 4.1 dBm as the gate's low level drifted from +25 to -40 mV (forced-code runs, scratch benches). | The restore on the taper's third stage removes, each cycle, the charge that the switch gate's rising edge couples onto the pull-up's gate, and only its reverse conduction below 0 V balances that, so the capacitor's charge settles over ~50 cycles or more. A 400 um restore settled tt but not ss_hot and cost 0.05 dB at tt; 1000 um loaded the taper. | The coupling and its detector were taken out: the sweep must settle within its runs. |
| 49 | model | The first model gave Pout 0.9 dB high and a turn-on voltage ~25 points of VDD low at tt against the forced-code runs. | It had no channel charge, and its gate was fitted to a run on a 25 ohm drain load (duty 48.1 % against 46.6 % on the class-E load, through the Miller charge). | The channel's drain share (C_gd on less C_gd off) is injected with the gate's slope, and the gate run drives the class-E load. |
| 50 | model bench | Reading the channel's capacitance at pa_switch's gate port gave a negative value (4.2 pF on, 7.8 pF off). | The last stage's cascode conducts into the gate node while the gate is low. | The gate-to-drain capacitance is read at the drain. |
| 51 | logic bench | Two d_cosim instances in one ngspice run stopped with "This VVP simulation has already run and can not be reused". | The Icarus shim serves one instance per process. | One ngspice run per grid point and case. |
| 52 | logic bench | The bench's LO ring, a NAND and an inverter, latched and no code moved. | Two inversions make no oscillator. | A single gated NAND fed back on itself. |
| 53 | logic bench | The bench's clean-up deleted signoff's own command.log in the run folder, and signoff stopped. | `rm ./*.log` in $SIGNOFF_DIR. | Only the bench's own files are removed. |
| 54 | logic bench | The first bench took 335 CPU-s. | The model's one-period integration ran at every step of a 100 ps grid. | LO and clk are event-driven and the step is 5 ns, so the model is evaluated where the code moves: 22 CPU-s. |
| 55 | logic grid | The grid aimed at an earlier model gave best codes at only 6 of 16 values once the model's channel charge was added, and a bisection on the bank's fixed part found no code 0 point. | The grid's fixed parts were typed in for that model; below the ZVS capacitance the model's turn-on voltage reads high at every code, so the best code is not monotonic in the fixed part from zero. | tests/cases/logic_grid.py regenerates the grid from the model: a coarse scan finds where the valley below 8 % starts, and the bisection runs above it. |
| 56 | CI | The clean-clone CI run of the model's commit took 6957 s of wall and 43,798 CPU-s, and its chain search runs at ss took ~4,900 CPU-s each against ~3,200 at tt before. | For its first ~35 minutes ~20 ngspice runs shared 8 cores (the chain, the model bench's three runs a corner, the comparator's samples), so the search runs, which set the time, ran at about half speed. | The chain's forced-code runs (nice 5) and the model bench's runs (nice 10) yield to the search runs. |
| 57 | planted fault | signoff could not judge the bank fault: model_von, the row that catches it at tt, fails without it at ss_cold and ss_hot. | The model misses the switch's slow turn-off at ss (attempts record for the model's Pout). | Listed on the pending list until the model holds at ss. |
| 58 | comparator | With `ts` and `idle` as the core makes them (one period of the chain at tt, code 8, replayed through a copy of the gate sense) the offset sigma was 11.7 mV over the offset run's 30 seeds, against 10.1 mV with kit-buffer edges; the old offset bench gave 9.36 mV, its ramp reading a trip only to 10.7 mV. | The StrongARM decided while the second hold nodes were still 65 to 200 mV from the hold nodes: each clk edge kicked them by 0.4 to 0.7 V through its input pair, and 1 um transfer switches on ~10 fF hold nodes, opened for ~90 ps a cycle by the core's slow window edges, restored only part of it, so the transfer switches', samplers' and dummies' mismatch set the offset; the latch PMOS's mismatch came next (runs with mismatch on one device group at a time, scratch benches). | Transfer only while clk is low, 50 fF hold capacitors, 4 um transfer switches, a 2 um x 0.25 um tail; the offset bench drives the core's fitted window edges and finds the trip by bisection to 0.25 mV: 6.18 mV. |
| 59 | comparator | Tried on the replayed core drive and not kept: a 16 um xon pull-up (sg then peaked at 0.43 V and the window barely opened), 4 um x 0.5 um latch devices (8.8 mV), an 8 um x 0.5 um latch PMOS (22 mV, offset bench), a dummy input pair on ckb to cancel the kick (22.7 mV). | The strong pull-up left xon at ~0.3 V into the next window, where xon gates sg's pull-up; the larger latch devices slowed the regeneration and moved the offset to the latch NMOS; the dummy pair took back the rising edge's kick only, while the tail and the pair's drains collapsing at reset still kicked the second hold nodes down by ~0.5 V. | The changes of entry 58. |
| 60 | comparator | A 1 um x 1 um StrongARM tail gave 4.3 mV of offset sigma, but an input within 1 mV of the trip was not decided within clk's 3.3 ns high half at ss_cold and ss_hot (offset bench, nominal sample). | The tail's few uA also feed the latch's regeneration. | 2 um x 0.25 um: 6.18 mV, decided within 2.0 ns at ss. |
| 61 | planted fault | With the bisection voiding its run when it found no trip, signoff's faults check did not count the swapped input pair as caught: the offset row went from a value to no value, not from pass to fail (clean-clone CI run of 1e1cea3). | An inverted comparator still has the same spread of trip points, so no honest offset figure fails the sigma row; the fault is one of polarity. | The bench prints trip_found (0 when every trial read one way, with no offset), the project row cmp_trip asks for 1 at each corner's nominal sample, and the fault is aimed at it. |
| 62 | CI | In a clean-clone CI run of 4cfbb53 the model bench did not finish inside its 30 minutes at any corner, so model_pout and model_von gave no value (their block runs were still running; ~25 minutes in the run of 1e1cea3). | Its runs are niced below the chain's search and forced-code runs and share 8 cores with them; the chain took 96 minutes of wall there against 77 before. | The model bench's time-out is 60 minutes. |
| 63 | pa_switch layout | The five 10.5 um TopMetal2 straps over the vss bus, 56 um long side by side, stood 2.4 um apart, against 5.0 um for TopMetal2 lines wider than 5 um over a parallel run of more than 50 um (TM2.bR). The pa_switch configuration's DRC passed the layout. | The straps were spaced for TM2.b (2.0 um) only. The kit deck's TM2.bR step reports nothing on that layout: run here with the kit's run_drc.py at its defaults, it gave no TM2.bR marker, while a KLayout space check of TopMetal2 at 5 um with a projection over 50 um gave 4. | Three 17.38 um straps 5.0 um apart, 52.1 um of TopMetal2 across the bus against 52.5 um; drain-to-vss wiring 162.5 fF against 163.5 fF (pa_switch configuration, extracted). |
