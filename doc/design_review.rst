Design review
=============

Each finding of the design reviews is listed with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. DR-1 to DR-11 come from the review of the
plan before the first circuit, cases R2-1 to R2-4 from the review of its second design, DR-12 to
DR-19 from the review after the first cut ran at every corner, R3-1 onward from the review of
the re-sized core, R4-1 onward from the review of the vlo-low detector's plan (a header in
the pull-up's supply, built in part and not kept), and R5-1 and R6-1 onward from the two reviews
of the pull-up's gate coupled through a capacitor with a detector that holds it (built, then taken
out because the coupled gate settled too slowly in a burst). D-1 is a finding on the
stage outside the corner table's pairings. "Chain" is the chain bench (`signoff run signoff/begzeta.toml`, every corner);
a status of open means the row or budget is still missed and is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 7 31 8 30 24

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - Sampler clocked from a node in phase with the switch: it tracks while the switch is on and
       the search ends at code 0 or 15.
     - high
     - The sampler's gate ``sg`` falls as the switch's own gate rises (gate sense in pa_switch).
     - Chain: skew_ps and code_error_lsb at every corner; the chain figure shows gate, sg, drain.
   * - DR-2
     - Sampling 12 ps early reads the whole 8 % threshold; a slow sampler lags the drain.
     - high
     - Turn-on instant defined once (gate through 0.7 V); sampling instant from an HV sense device
       on ``gate``; skew budget +-5 ps.
     - Chain: skew_ps at every corner; sampler bench: decision against the set turn-on voltage.
   * - DR-3
     - An all-HV driver at 1.5 V cannot make a square 2.44 GHz gate at ss_cold.
     - high
     - LV taper on vlo; LV pull-down under an HV cascode; small thick-oxide pull-up.
     - Driver bench at every corner: rise_ps, fall_ps, gate swing, duty_pct.
   * - DR-4
     - The choke's Q as a series resistor puts its RF loss in the DC path.
     - medium
     - Feed modelled as DC resistance w*L/(3Q) with a parallel 1.5*Q*w*L.
     - load_q bench: Q 15.0 of each inductor, 1.89 ohm DC of the choke (tt, schematic).
   * - DR-5
     - ``gate`` internal to a drawn block cannot be probed.
     - medium
     - ``gate`` and ``drain`` are ports of pa_switch, labelled once drawn.
     - Chain probes ``gate`` through the top at every corner.
   * - DR-6
     - No idle or power-up state: the choke kicks at burst start.
     - high
     - ``en`` low holds the gate low; each chain run starts from idle; vlo-low detector (DR-14).
     - Chain: vds_peak_v over every forced-code run from idle and the search run.
   * - DR-7
     - The level shifter's worst case is HV sf, not ss.
     - medium
     - Shifters sized at sf 0 C with vlo 1.08 and vgd 1.8.
     - ``make crossings``: driver bench at sf_cold and fs_hot (design notes, section Crossings).
   * - DR-8
     - Bank ends and band edges untested; code_ref undefined below code 0.
     - high
     - code_ref fails its measure when no code is below 8 %; saturated printed; bank spanned over
       the corners.
     - tests/test_measure_chain.py; chain at every corner; ``make crossings`` at 2.40 and 2.48 GHz.
   * - DR-9
     - Ron*Cd rules out the RF-choke class E at ss.
     - high
     - Withdrawn by DR-17: the RF choke is the specified load; the out-of-reach rows carry their
       analysis.
     - Load study (``make study``); attempts records for pout and cd_share.
   * - DR-10
     - The bank's off switches were not budgeted.
     - medium
     - Off residual budgeted; unit switch sized for Q >= 15 at ss_hot.
     - pa_bank configuration: unit_q at every corner on the extracted bank; chain prints
       cbank_ff_K and qbank_K.
   * - DR-11
     - CI time did not add up.
     - medium
     - Chain as 16 short forced-code runs beside one search run; one ramp per mismatch sample.
     - CPU time of each bench and the CI wall time in the README.
   * - R2-1
     - Sampling clock from ``gin`` through a replica has the wrong polarity or a whole HV stage of
       delay.
     - high
     - The sampling instant comes from the switch's own gate (DR-15).
     - Chain: skew_ps at every corner.
   * - R2-2
     - Model equations of the RF choke applied to a finite feed put Pout 0.5 to 1.4 dB off.
     - medium
     - The model takes the feed inductance as a parameter and its current as a state.
     - Model bench at every corner: pout_error_db (row model_pout) and von_error_pct; open at
       ss_cold and ss_hot (attempts record for the model's Pout).
   * - R2-3
     - The literal C1 against the drain capacitance: a large switch passes a ZVS-based reading.
     - medium
     - cd_share holds Cd against Pout/(pi w VDD^2); the ZVS share is printed beside it.
     - Chain: cd_share and zvs_share at every corner; attempts record.
   * - R2-4
     - ``start`` from another clock domain, held high: the search restarts.
     - medium
     - Two-flop synchroniser and rising-edge detect on ``start``.
     - tests/logic/tb_search.sv (``make logic``).
   * - DR-12
     - The gate path draws more than the drain; pdc bounds the switch width.
     - high
     - Switch width chosen for pdc at tt; small pull-up, fast pull-down; gate-path power measured.
     - Driver bench: pvgd_mw, pvlo_mw and gate_power_ratio at every corner; chain: pdc_mw at tt.
   * - DR-13
     - The pull-up's off state rests on vgd - vlo; at vgd 1.8 with vlo 1.08 it conducts.
     - high
     - Open: the cross-coupled shifter in the pull-up's path gave no gate path that switches in two
       attempts, so the first cut's gate path stays.
     - Driver bench at sf_cold, fs_hot and ff_hot_leak in ``make crossings``; attempts record for
       pdc.
   * - DR-14
     - With vlo absent the switch is held on through the choke.
     - high
     - Open: a detector holding a header in the pull-up's supply off met the row but cost ~4 dB
       at ss; without the shifter there is no other place to cut the pull-up.
     - powerup bench: ivdd_ua, ivgd_ua, vds_peak_v, gate_max_v; attempts record for powerup_ivdd.
   * - DR-15
     - The sampling window from an LV delay line drifts +36 to +41 ps at ss.
     - high
     - HV sense device on ``gate`` discharging a node precharged to vlo; LV inverter closes the
       sampler.
     - Chain: skew_ps at every corner; sampler bench.
   * - DR-16
     - Pout and code_ref at ss_hot with real edges: the ZVS point leaves the bank.
     - high
     - Load study rerun with real edges; bank span chosen over the corners; pout at ss_hot
       analysed as out of reach.
     - Chain at every corner: code_ref, pout_dbm; ``make study``; attempts record for pout.
   * - DR-17
     - The finite feed departs from the specified RF choke; cd_share read C1 as the ZVS value.
     - high
     - RF-choke load; cd_share against the literal C1.
     - benches/load.spice; chain: cd_share; attempts record for cd_share.
   * - DR-18
     - Overall efficiency at ss_hot is bounded by the gate's own charge.
     - high
     - None with a hard-switched gate; a resonant gate studied.
     - ``make study-resonant``; attempts record for efficiency.
   * - DR-19
     - The chain and the mismatch run at their first-cut cost do not fit CI.
     - medium
     - Chain as a command bench of short runs, three at a time; one short ramp per offset sample.
     - CPU time of each bench and CI wall time in the README.
   * - R3-1
     - The drain falls 8 to 11 mV/ps at the turn-on instant, so one LSB is ~4 ps of sampling
       skew: at +9 ps net skew the search at tt ends at code 14 (turn-on voltage 18.9 % of VDD)
       against code_ref 11.
     - high
     - The window closes on the switch's own gate; tuned on the real chain at every corner, not on
       a synthetic drain.
     - Chain: skew_ps, code_cmp against code_ref, code_error_lsb at every corner.
   * - R3-2
     - Overall efficiency misses 22 % at every corner (7.9 % at tt with 81 mW of gate path); it
       needs a gate path of ~1.0 x Cg*vgd^2*f, below the hard-switched floor.
     - high
     - None with a hard-switched gate; listed with its analysis and attempts.
     - Chain: eff_pct at every corner; ``make study-resonant``; attempts record for efficiency.
   * - R3-3
     - The switch's own drain capacitance (0.41 pF at 1000 um) is ~3 x half of the literal C1
       (0.25 pF at 7.7 mW); a 400 um switch reaching 0.5 gives 1.6 to 1.8 dBm at ss_hot.
     - high
     - None that keeps Pout; listed with its analysis and attempts.
     - Chain: cd_share at every corner; attempts record for cd_share.
   * - R3-4
     - The chain costs ~0.7 to 1.5 CPU-s per LO cycle; 4 x (770 + 16 x 64) cycles take at least
       86 CPU-min, 37 min of wall with three runs at a time; the threshold filter (11.7 ns) is
       still ~6 mV low at the end of a 64-cycle forced run.
     - medium
     - The 160-cycle settling is the specification's and stays; forced runs are kept at 64 cycles.
       The forced runs' cmp is a design figure only (the search run's threshold has settled by
       its first decision); the filter stays.
     - CPU time of each bench and the CI wall time in the README.
   * - R3-5
     - With vlo absent the gate sits at vgd: 143 mA from vdd at tt, 173 mA at ff_cold.
     - medium
     - Open: the header was built and run (R4 rows) and not kept.
     - powerup bench with the project rows powerup_ivdd, powerup_ivgd, powerup_vds.
   * - R3-6
     - Mid-code is not near the typical optimum: tt's ZVS point sits near code 10 to 11.
     - medium
     - Open: centring tt needs an LSB of ~42 fF with code 0 at ~0.6 pF, which the bank's off
       residual (~30 fF per unit at Q >= 15) does not allow; ss_cold's point would leave the bank.
     - Chain: code_ref at every corner.
   * - R3-7
     - The pull-up's off-state leak at vgd 1.8 / vlo 1.08 is worst at ff 85 C (3.8 mA), a pairing
       no corner runs.
     - low
     - The pairing is a crossing corner (ff_hot_leak) of the crossings configuration.
     - ``make crossings``: driver bench at ff_hot_leak.
   * - R3-8
     - The offset ramp's step (~11 mV) matched the 10 mV limit, and its kit-buffer window edges
       beat the core's: 11.6 mV under the core's edges.
     - high
     - Transfer only while clk is low, 50 fF hold capacitors, 2 um x 0.25 um tail.
     - Offset bench (core's window, bisection to 0.25 mV): 6.18 mV at tt.
   * - R4-1
     - The detector releases at one threshold of vlo, but the pull-up is off only while vgd - vlo
       is below its own threshold: at vgd 1.8 V the pull-up is on from release until the
       pull-down wins.
     - high
     - None kept: the pull-up's gate must reach vgd when off, which needs the shifter (DR-13).
     - Not run: the power-up bench measures the currents with vlo absent, not over its rise.
   * - R4-2
     - Gate-drive power alone breaks the efficiency row: at vgd 1.8 and vdd 0.72 even a perfect
       drain leaves at most 20 %.
     - high
     - None with a hard-switched gate; listed (efficiency).
     - Chain: eff_pct at every corner; attempts record for efficiency.
   * - R4-3
     - The typical optimum sits at the bottom of the bank with the re-timed taper.
     - high
     - The re-timed taper was not kept; the bank's centring stays open (R3-6).
     - Chain: code_ref and von_mid_pct at every corner.
   * - R4-4
     - The taper's re-timing restores the duty through overlap of pull-up and pull-down.
     - medium
     - Not kept: it broke ss_cold and ss_hot.
     - Forced-code chain runs at four corners (attempts record for powerup_ivdd, attempt 3).
   * - R4-5
     - The detector starts in its unsafe state while vgd ramps and has no hysteresis.
     - medium
     - Not kept with the header.
     - Power-up bench (vgd ramp 100 ns): the gate stayed below 1 mV at four corners with it.
   * - R4-6
     - After release the decoupling capacitor keeps the pull-up powered.
     - low
     - Not kept with the header.
     - Not run.
   * - R4-7
     - Header, decoupling and wiring outside the layout; droop larger with wiring inductance.
     - medium
     - Not kept with the header.
     - Driver bench at tt: 53 mV of droop with 100 pF (schematic).
   * - R4-8
     - The turn-on instant moves with the taper, the sampling instant may not.
     - medium
     - The sampling instant is taken from the switch's own gate (DR-15).
     - Chain: skew_ps at every corner.
   * - R4-9
     - The power-up deck does not show the rise of vlo, other ramps, dips, or a running LO.
     - medium
     - Open: the deck prints the state with vlo absent and the peak drain voltage over the rise.
     - powerup bench.
   * - R4-10
     - The specification's level shifter is not in the gate path.
     - medium
     - Open: two attempts gave no gate path that switches (DR-13); on the pending list.
     - Attempts record for pdc; pending list, lvlshift.
   * - R5-1
     - The detector's sense node starts low while vgd ramps and a 4 um hold lifts the ~50 pF on
       ``gp`` in ~0.4 us: the switch conducts 77 to 171 mA for ~200 ns of the ramp.
     - high
     - Fixed in the built design (150 fF from vgd to the sense node, a 200 um hold, a 40 um
       clamp: 0.35 to 0.53 mA during the ramp), which was then taken out (R5 and R6 rows).
     - powerup bench (the built design, not kept): ivdd_peak_ma, ivgd_peak_ma.
   * - R5-2
     - vlo rising over 0.3 to 1 ms, or stopping at 0.7 to 0.9 V with vgd 1.8 V: once the
       capacitor's charge has leaked the pull-up is on, up to 131 mA from vdd at sf 0 C.
     - high
     - Fixed in the built design by a sense that replicates the last stage with its gate at vlo
       (release at vlo 0.86 to 0.92 V with vgd 1.8 V); not kept with it.
     - A slow power-up deck at sf 0 C and ff 85 C (the built design, not kept).
   * - R5-3
     - The coupling lowers ``gp``'s off level by 70 to 80 mV; at sf 0 C with vgd 1.8 V and vlo
       1.08 V the pull-up's off current rises from 1.4 to 2.5 mA.
     - medium
     - Not kept with the coupling; the fault itself is DR-13's.
     - Driver bench at sf_cold (the built design): fall 121 ps, duty 70.5 %.
   * - R5-4
     - The gate path alone draws more than the 60 mW of the pdc row at tt and bounds the
       efficiency row.
     - high
     - None with a hard-switched gate; listed (pdc, efficiency).
     - Chain: pdc_mw and eff_pct at every corner; attempts records for pdc and efficiency.
   * - R5-5
     - vgd rising after vlo: the hold's drain diode holds ``gp`` near 0.5 V, which then recovers
       over ~10 us drawing 3 to 26 mA from vgd with the switch off.
     - low
     - Not kept with the coupling.
     - Not run in the project's benches.
   * - R6-1
     - vgd rising from 0 to 1.8 V in 10 ns with vlo absent at 85 C: the hold and clamp act only
       once vgd passes ~1 V and the switch draws ~100 mA for ~5 ns.
     - medium
     - Not kept with the coupling; a clamp that beats the pull-up below vgd 1 V would need ~500 um
       on the gate node.
     - Reviewer's scratch runs.
   * - R6-2
     - vlo drooping to 0.7 V during a burst: the pull-up's fight with the pull-down, already close
       at vgd 1.8 V and vlo 1.08 V, is lost before the detector trips.
     - medium
     - Open: a vlo-good signal with hysteresis gating ``en`` is not built; the fault is DR-13's
       in a burst.
     - Reviewer's scratch runs (a reduced gate path); not run in the project's benches.
   * - R6-3
     - The first burst after a power-up starts with the coupled gate ~0.6 V above its level and
       needs ~100 LO cycles to settle.
     - low
     - The same slow settling showed in every burst (the coupled gate's drift), which took the
       coupling out of the design.
     - Forced-code runs at tt and ss_hot over 64 to 150 LO cycles (scratch benches).
   * - D-1
     - At tt: vlo high against vgd, or vdd 0.72 V, fails pout; vlo low against vgd fails
       von_trim; a burst end rings the drain near 3.6 V.
     - medium
     - Documented; the rows stay pending.
     - Driver bench crossings; chain not run.
