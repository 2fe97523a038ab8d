# Attempts: the searched code against code_ref (row code_error)

The row asks that the searched code be within 1 LSB of code_ref, the largest code of the chain's
16-code sweep whose turn-on voltage is below 8 % of VDD. The search keeps a bit when the comparator
says the drain was below the threshold at turn-on, so the row is met when the comparator trips at a
true turn-on voltage of ~8 % and the turn-on voltage rises with code through the threshold once.
Each attempt below says what was tried, the run that measured it and its best figure. "Fixed-code
runs" are benches/fixed_code.sp (or the study deck it grew from): the whole core at one code for 64
LO cycles, schematic, tt; they print the true turn-on voltage (von_pct), the comparator's second
hold nodes as a reading (read_pct) and the latched decision.

## Attempt 1: thick-oxide sampler on sg from lvlshift (first comparator)

- What: 10 um thick-oxide samplers with their gate on sg (vgd level, made by lvlshift from the
  driver's sd), half-size dummies gated by `gate`, transfer switches gated by `gate`.
- Run: the chain at tt (CI's signoff run of 2026-12-23, schematic); fixed-code runs at code 15 with
  0 to 0.5 pF added.
- Best figure: code_error 9 LSB (searched 6, code_ref 15). The fixed-code runs showed the second
  hold node at ~0.93 V at every capacitance: the reading had nothing to do with the drain.
- Why it missed: sg fell ~80 ps before turn-on over ~60 ps, so the sampler stopped tracking with
  the drain near 1 V; the dummies on `gate` kicked each hold node up by ~0.4 V; and the turn-on
  voltage fell with code over the whole bank (design failures, entries 20 and 25).

## Attempt 2: thick-oxide sampler on a vlo-level clock

- What: the same samplers (12 um) with their gate on an LV clock made from the driver (fast edges,
  no level shifter), dummies and transfer switches on an LV clock.
- Run: fixed-code runs at tt, code 15, 0 to 0.3 pF added.
- Best figure: the reading 60 to 300 mV above the true turn-on voltage (7.4 % read as 14.9 %).
- Why it missed: with ~0.3 to 0.5 V of overdrive the thick-oxide sampler lagged the drain's last
  0.4 V and its channel charge moved the hold node by 0.3 V (design failures, entry 21).

## Attempt 3: thick-oxide clamp, LV sampler, sampling window from gp (the design now)

- What: a 30 um thick-oxide clamp (gate at vgd) in front of a 6 um LV sampler; the sampling window
  sg = NOR(gp, g3) from the last LV node before the gate; dummies and transfer switches on outside
  the window, through the off phase too (xon = NAND(g1, g6)); the load's excess reactance 1.25 Rt
  and the bank's fixed part 0.89 pF, so that the turn-on voltage rises through 8 % once, near code
  10. Before it: windows from two delay lines (they never opened) and from sd (opened ~170 ps
  early): design failures, entries 22 and 23.
- Run: fixed-code runs at tt, codes 0, 10, 15; the chain at tt (signoff run of this design,
  schematic).
- Best figure: the reading monotonic in the turn-on voltage for the first time (-9.0 % read as
  0.9 %, 5.7 % as 13.7 %, 25 % as 39 %), ~+8 % of VDD high near the threshold. Chain at tt:
  code_ref 10, searched code 6, code_error 4 LSB, turn-on voltage after the search -5.0 % of VDD.
- Why it misses: the transfer switches, on through the off phase, share onto the second hold node
  the clamped drain's ~0.8 V swing that the off sampler's overlap capacitance couples onto hold
  (design failures, entry 24), and the sampled value rises with the drain's slope at turn-on.

## Attempt 4: transfer only while the switch is on (tried, not adopted)

- What: xon = NOR(gp, g4), so the dummies and transfer switches act only after the window and
  before gp rises. Also tried on top of it, each in fixed-code runs at codes 8 to 10: the window's
  closing 3 ps later (g1 .. g3 at 6 um: +5 ps of skew), dummies on the window's complement at once,
  a 4 um sampler, the threshold sampler straight on thr (no clamp), a 96 fF cap on the threshold
  side's clamp output. None moved the trip by more than ~2 % of VDD.
- Run: fixed-code runs at tt, codes 6, 8, 10, 11, 12; benches/comparator.sp at tt, ss_cold,
  ss_hot and ff_cold without mismatch.
- Best figure: the latch said "below" at code 8 (true turn-on voltage -0.3 % of VDD) and "above"
  at code 9 (2.4 to 2.6 %) and code 10 (5.7 %): a trip at a true ~1 to 2 % of VDD, which would put
  the search ~2 LSB below code_ref. But the comparator bench's slow ramp found no trip at ss_cold
  and ss_hot (static offset -1.5 mV at tt, 0.0 mV at ff_cold), so the offset row would have failed.
- Why it misses: at tt, the sampled value still rises with the drain's slope at turn-on (a reading
  gain of ~1.7 around zero), and the two sides' sampler charge does not cancel while the drain side's
  source moves (~50 mV at the trip); at ss, not found yet. Open: a faster clamp path, a smaller hold
  node, a threshold side that sees the drain side's dynamics.

## Attempt 5: the window closed on the switch's own gate

- What: the gate passed to ts by a 60 um HV NMOS with its gate at vgd (in pa_switch); in the
  comparator ts lifted by one NMOS gate-source drop, sg = NOR(lifted ts, idle), idle the driver's
  nd. Tried first: an HV NMOS on the gate discharging a node precharged to vlo (too slow: 1.6 uA/um
  at a 0.7 V gate), and a NOR straight on ts (+44 ps at tt, +107 ps at ss_cold).
- Run: forced-code runs of the chain (extracted switch and bank), tt, ss_cold, ss_hot, ff_cold.
- Best figure: the window closes +18 to +22 ps after the gate's 0.7 V crossing at tt and ff_cold
  and never opens at ss_cold; cmp read "above" at every forced code, so the search ends at code 0.
- Why it misses: the drain falls 8 to 11 mV/ps at the turn-on instant, so one LSB is ~4 ps of
  sampling skew (design review, R3-1); the LV gates that close the window take 20 to 40 ps per
  stage here, and the sensed gate is only ~0.5 V at the 0.7 V crossing.

## Attempt 6: track from the turn-off, hold on a lifted copy of the gate (tried, not adopted)

- What: the sampler tracks the drain from the turn-off (idle rising) and is closed by an HV NMOS
  sense device on a copy of the gate lifted one HV gate-source drop (a 96 fF cap_cmim from the
  gate, four 6 um HV diodes, an rppd feed from vgd), its foot enabled only while idle is low; 2 um
  samplers without dummies; the comparator takes the switch gate in place of ts.
- Run: forced-code runs of the chain (extracted switch and bank) with that comparator: tt codes 2,
  4, 6; ss_cold and ss_hot code 0. Offset bench with the gate as its window source, 30 fixed-seed
  mismatch samples at tt; a variant with 6 um samplers and half-size dummies, the same.
  Scratch copies of the cell, the top and the offset bench (under build/, not committed); the
  comparator and driver schematic.
- Best figure: skew +1.6 to +1.8 ps at tt, +3.9 ps at ss_cold, +5.4 ps at ss_hot (against +18 to
  +22 ps and no close before). At tt cmp read "below" at code 2 (5.82 %) and "above" at codes 4
  (7.41 %) and 6 (9.91 %); ss_cold (12.2 %) and ss_hot (31.0 %) read "above". Pout at tt 8.13 dBm
  at codes 2 to 6. But 15 of 30 mismatch samples found no trip within the +-32 mV ramp (one
  sample: offset -10.7 mV, hysteresis 2.8 mV), and with 6 um samplers and dummies the offsets
  spread over -16 to +25 mV with one sample without a trip, so the offset row, met today, would
  fail.
- Why it misses: the small hold node and the samplers' charge mismatch set the offset; the sizes
  that keep the hold node fast enough for the track-and-hold are those whose mismatch is largest.
  Open: a larger hold node with a stronger clamp, or an offset-cancelled latch.
