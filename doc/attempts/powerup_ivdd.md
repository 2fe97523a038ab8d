# Attempts: drain supply current with vlo absent (row powerup_ivdd)

The project row bounds the vdd current at 100 uA while vdd and vgd are up and vlo is at 0 V
(powerup bench). The same fault puts the gate at vgd, so powerup_ivgd and powerup_vds follow it.

## Analysis

The pull-up's gate `gp` comes from the LV taper on vlo. With vlo at 0 V it sits at 0 V, the
pull-up is on, the gate rises to vgd and the switch conducts ~0.15 A through the choke's DC
resistance. A detector on vgd cannot pull `gp` up to vgd, since the LV taper's drains would then
forward-bias into the unpowered vlo well and see vgd across thin oxide. What is left with this
gate path is to cut the pull-up at its source, with a static header in series with the ~0.1 A
edge current of the rising gate. At vgd 1.5 V (the ss corners) an HV PMOS header is weakest
exactly where the gate path has no margin, so every header tried cost the rising edge and the
duty and moved the turn-on voltage out of the bank. With the pull-up's gate swung to vgd by the
cross-coupled shifter, the detector could hold the shifter's output at vgd without a series
device; two attempts at that gate path gave none that switches (attempts record for pdc).

Every run below used scratch copies of the top, the driver and power-up benches and a
forced-code command bench with the detector added (under build/, not committed); the chain runs
have the extracted switch and bank, everything else is schematic.

## Attempt 1: static header, no decoupling

- What: a vgd-powered detector (an HV NMOS on vlo against a ~2 uA HV PMOS load, two HV
  inverters) holding an HV PMOS header from vgd to the pull-up's source off and a 10 um HV NMOS
  clamp on the gate on while vlo is absent.
- Runs: power-up bench at tt with the detector: 15 uA from vdd, 0.5 uA from vgd, gate 0.3 mV,
  peak drain 0.81 V. Driver bench at tt: rise 107 ps and duty 39 % with a 3584 um header, 96 ps
  and 44 % with 7168 um, 91 ps and 45 % with 10752 um (83 ps and 48 % without). Forced-code
  chain runs at tt, code 0, 7168 um header: turn-on voltage 24.2 % and 6.99 dBm (5.8 % and 8.11
  dBm without).
- Best figure: 15 uA at tt; Pout at tt 1.1 dB lower.

## Attempt 2: header with decoupling

- What: attempt 1 with a 7168 um header and 100 pF of cap_cmim on the pull-up's source.
- Runs: driver bench at tt: the source droops 53 mV, rise 93 ps, duty 45.4 %. Forced-code chain
  runs at tt: code 0 16.7 % and 7.39 dBm, code 4 14.7 % and 7.58 dBm.
- Best figure: Pout at tt 0.7 dB lower than without the header, below function_tt.

## Attempt 3: header and decoupling with the tapers re-timed

- What: attempt 2 with the gp taper's first stage from 16/32 um to 24/48 um (gp earlier), or the
  nd taper's first stage from 10/20 um to 7/14 um (nd later).
- Runs: forced-code chain runs at code 0. gp earlier: tt -2.2 % and 8.48 dBm; at ss_cold the gate
  never fell below 0.75 V (no turn-on instant to measure), at ss_hot 5.45 dBm with the gate
  between 0.38 and 1.59 V. nd later: tt 2.2 % and 8.14 dBm, ff_cold 3.0 % and 10.92 dBm, ss_cold
  52.8 % and 1.51 dBm, ss_hot 71.6 % and -0.97 dBm (5.44 and 3.18 dBm without the header).
  Power-up bench with the detector: 12.2 to 18.4 uA from vdd and under 1 nA from vgd at the four
  corners, gate below 1 mV, peak drain at vdd, release at vlo 0.61 to 0.72 V.
- Best figure: the row met (12.2 to 18.4 uA), at the cost of 4 dB of Pout at ss_cold and ss_hot.
  The design review of this plan (R4-1) also found that a release at one threshold of vlo leaves
  the pull-up on while vlo is below vgd less a PMOS threshold. Not kept.

## Attempt 4: the pull-up's gate coupled through a capacitor (built, then taken out)

- What: the taper's output reached the pull-up's gate through 45 pF of cap_cmim, with a 100 um HV
  NMOS on the taper's third stage restoring the gate's low level each cycle and 200 kohm setting
  its idle level, so the gate was a node of the vgd domain. A vgd-powered detector held it at vgd
  with a 200 um HV PMOS and clamped the switch gate with a 40 um HV NMOS while vlo was low, with no
  device in series with the pull-up. Its sense was a replica of the last stage with the pull-up's
  gate at vlo (a 4 um HV PMOS against a 1 um HV NMOS, both gates on vlo), so it released only where
  the gate at vlo keeps the switch off (vlo 0.86 to 0.92 V with vgd 1.8 V, 0.72 to 0.82 V with vgd
  1.5 and 1.65 V, dc sweeps in scratch decks).
- Runs: power-up bench at the four corners and at sf_cold: 12.2 to 18.4 uA from vdd and 11.2 to
  15.6 uA from vgd with vlo absent, the vdd current at most 0.53 mA during the ramps (6.6 mA for a
  few ns at ff 85 C with vgd 1.8 V). A slow power-up (vlo held at 0.8 V for 200 us) at sf 0 C and
  ff 85 C kept the switch off. Driver bench at tt: 82.8 / 62.7 ps, 47.9 %. Forced-code runs
  (scratch benches, not committed) at ss_hot over 150 LO cycles: the gate's low level drifted from
  +25 to -40 mV and its high level from 1.12 to 1.05 V, and Pout at code 0 rose from 3.0 dBm at
  cycle 50 to 4.1 dBm at cycle 140; the 64-cycle runs ended still rising (0.14 dB every four
  cycles at ss_hot, 0.014 dB at tt). A 400 um restore: tt settled by cycle 36 at 8.05 dBm, ss_hot
  still rising; 1000 um: 8.01 dBm at tt and 2.24 dBm at ss_hot.
- Best figure: the row met at every corner (12 to 18 uA), but the sweep of forced codes no longer
  settled within its runs, so code_ref and the turn-on voltage per code would have been read
  before the gate's level had settled. Taken out; the detector met the power-up rows (design
  review, R5 and R6).
