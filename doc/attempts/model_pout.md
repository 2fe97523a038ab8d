# Attempts: the model's Pout against the transistors (rows model_pout and model_von)

The row model_pout bounds the model's Pout error against the chain's forced-code runs at codes
4, 8 and 12 at 0.5 dB at every corner. The project row model_von bounds the turn-on voltage error
at the same codes at 5 points of VDD (about two codes at tt, where the transistors' turn-on
voltage rises by 1.6 to 2.3 points a code).

## Analysis

The model (model/begzeta.va) solves one LO period of the RF-choke stage with an alpha-power switch
under a trapezoidal gate fitted to the gate's 10-90 % edges, its duty and its level, all from
block runs at the same corner. At tt and ff_cold the gate is near that trapezoid and Pout agrees
within 0.1 dB. At ss_hot the gate's edges are 100 / 122 ps, and the switch's channel follows the
gate node with an internal lag (the thick-oxide model's gate resistance), so the switch turns off
later and more slowly than the trapezoid says: the model reads 0.5 to 0.7 dB high in Pout and 8 to
12 points low in the turn-on voltage there. The same gap drives the turn-on voltage error at tt
(the model 2 to 4 points low), which is why model_von has little margin at tt.

## Attempt 1: trapezoidal gate on a 25 ohm drain load, no channel charge

- Run: the model bench at tt (`signoff sim` with the bench in a scratch copy of the
  configuration, extracted switch and bank).
- Result: Pout 0.6 to 0.9 dB high and the turn-on voltage ~25 points low at tt. The gate run on a
  25 ohm resistor gave a duty of 48.1 % against 46.6 % on the class-E load, and the channel's
  charge, released into the drain at turn-off and drawn at turn-on, was missing.

## Attempt 2: the channel's drain share injected with the gate's slope, gate on the class-E load

- Run: the same bench at tt, ss_hot and ff_cold (scratch copy of the configuration, extracted
  switch and bank).
- Result, worst of codes 4, 8 and 12, model against transistors:

| corner | pout_error_db | von_error_pct |
|---|---|---|
| tt | 0.089 | 4.25 |
| ss_hot | 0.66 | 12.3 |
| ss_cold | 0.55 | 5.78 |
| ff_cold | 0.078 | 4.49 |

- The ss_cold row comes from `signoff sim` of the model bench at ss_cold (313 s wall,
  827 CPU-s): model 6.11, 6.02, 5.90 dBm against 5.56, 5.56, 5.52 dBm on the transistors.
- Best figure: 0.66 dB at ss_hot (model 4.28 to 4.46 dBm against 3.62 to 3.97 dBm on the
  transistors).
