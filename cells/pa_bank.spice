* 4-bit binary shunt bank on the switch drain: a fixed cap_cmim and 15 matched unit cells, each a
* cap_cmim from drain to its bottom plate and an HV bottom-plate switch to vss; bit k is 2^k units
.subckt pa_bank drain b0 b1 b2 b3 vss
* fixed part 9.5 um square, 0.14 pF: with the 15 off units' residual and the wiring, code 0 sits
* near 0.63 pF (extracted, tt), past the ff_cold peak-drain limit (load study: 3.45 V at 0.6 pF),
* and keeps Pout at tt above 8 dBm at code 0 with the drawn switch (a 4 um part gave 7.92 dBm)
XCfix drain vss cap_cmim w=9.5u l=9.5u
* unit cap 6.1 um square, 56 fF: against its switch's off junction the step per unit is ~27 fF at
* tt (24 to 31 over the corners), so codes 0 to 15 span ~0.63 to ~1.05 pF
* unit switch 120 um as 12 fingers of 10 um: Q of the switched part 15.5 at ss_hot, extracted
* (90 um gave 13.0; fingers off the 10 nm grid break the kit's generator)
* bit 0
XC0_0 drain x0_0 cap_cmim w=6.1u l=6.1u
XM0_0 x0_0 b0 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
* bit 1
XC1_0 drain x1_0 cap_cmim w=6.1u l=6.1u
XM1_0 x1_0 b1 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC1_1 drain x1_1 cap_cmim w=6.1u l=6.1u
XM1_1 x1_1 b1 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
* bit 2
XC2_0 drain x2_0 cap_cmim w=6.1u l=6.1u
XM2_0 x2_0 b2 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC2_1 drain x2_1 cap_cmim w=6.1u l=6.1u
XM2_1 x2_1 b2 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC2_2 drain x2_2 cap_cmim w=6.1u l=6.1u
XM2_2 x2_2 b2 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC2_3 drain x2_3 cap_cmim w=6.1u l=6.1u
XM2_3 x2_3 b2 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
* bit 3
XC3_0 drain x3_0 cap_cmim w=6.1u l=6.1u
XM3_0 x3_0 b3 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC3_1 drain x3_1 cap_cmim w=6.1u l=6.1u
XM3_1 x3_1 b3 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC3_2 drain x3_2 cap_cmim w=6.1u l=6.1u
XM3_2 x3_2 b3 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC3_3 drain x3_3 cap_cmim w=6.1u l=6.1u
XM3_3 x3_3 b3 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC3_4 drain x3_4 cap_cmim w=6.1u l=6.1u
XM3_4 x3_4 b3 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC3_5 drain x3_5 cap_cmim w=6.1u l=6.1u
XM3_5 x3_5 b3 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC3_6 drain x3_6 cap_cmim w=6.1u l=6.1u
XM3_6 x3_6 b3 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
XC3_7 drain x3_7 cap_cmim w=6.1u l=6.1u
XM3_7 x3_7 b3 vss vss sg13_hv_nmos w=120u l=0.45u ng=12
.ends pa_bank
