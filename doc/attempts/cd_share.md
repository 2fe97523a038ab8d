# Attempts: the switch's drain capacitance against C1 (row cd_share)

The row holds the switch's drain capacitance with its wiring below half of the specification's
C1 = Pout/(pi w VDD^2), with the Pout and VDD of the corner's window after the search.

## Analysis

For the RF-choke class E, C1 = 0.1836/(w R) and (Ron/R)(Cd/C1) = w*Ron*Cd/0.1836, which is fixed by
the switch's figure of merit (w*Ron*Cd = 0.016 at tt, 0.026 at ss, 85 C: switch_fom bench and the
design review's hand figure). At Cd = 0.5 C1, Ron/R is 0.17 to 0.28, so the switch's loss alone
takes 1.5 to 3 dB; in the load study the smaller switches that approach the row give 4 to 5 dBm at
tt and under 2 dBm at ss_hot. The switch's own drain capacitance is 0.40 fF/um, 0.40 pF at 1000
um, against a C1 of ~0.25 pF at 7.7 mW and 0.8 V.

## Attempt 1: first cut, 1000 um switch

- Run: CI's sign-off run of the first cut, chain at tt (schematic).
- Best figure: 1.69 (Cd ~400 fF) at tt.

## Attempt 2: 400 um and 300 um switches (study)

- What: the RF-choke load at Rt 20 and 30 ohm, X 2.5 Rt, gate ramps 150 / 80 ps, tt.
- Run: study/classe.py with W = 300 and 400 (ideal gate, study).
- Best figure: 400 um at Rt 20 ohm: 5.20 dBm at its ZVS point, C1 0.107 pF against ~0.16 pF of
  switch drain: 1.5; 300 um: 4.29 dBm, 1.4. Pout falls with C1, so the share barely moves.

## Attempt 3: 1000 um switch, RF-choke load, drawn bank

- Run: `signoff run signoff/begzeta.toml`, chain at every corner.
- Best figure: 1.81 at ff_cold, 2.88 at tt (Cd 603 fF with the drawn switch's wiring, C1 209 fF), 4.37 at ss_cold, 7.37 at ss_hot (CI run on a clean clone of f567eb3, extracted switch and bank).
