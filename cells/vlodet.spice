* vlo-low detector, powered from vgd: with vlo absent it holds the pull-up's gate at vgd and
* clamps the switch gate to vss
.subckt vlodet vlo gp gate vgd vss

* sense: a replica of the last stage with gp at vlo
* the pull-up's device against the cascode's, both gates on vlo: x is high while the pull-up would
* beat the pull-down with gp at vlo. 4:1 holds up to vlo 0.86 to 0.92 V with vgd 1.8 V, where the
* switch turns on below 0.81 to 0.86 V, and up to 0.72 to 0.82 V with vgd 1.5 and 1.65 V (dc sweeps
* of vlo, four corners and three crossings); the 150 fF to vgd starts x high while vgd ramps
XMrp x vlo vgd vgd sg13_hv_pmos w=4u l=0.45u ng=1
XMrn x vlo vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XCx  vgd x cap_cmim w=10u l=10u

* y = not x, hold = x
XMi1n y x vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XMi1p y x vgd vgd sg13_hv_pmos w=8u l=0.45u ng=1
XMi2n hold y vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XMi2p hold y vgd vgd sg13_hv_pmos w=12u l=0.45u ng=2

* gp hold
* 200 um: gp must follow vgd up its 100 ns ramp while ~50 pF ties it to the unpowered gpl; with
* 40 um and a 10 um clamp the switch drew 77 mA for a few ns of the ramp at ff 85 C, with 200 um
* and 40 um 6.7 mA (power-up bench); off at y = vgd
XMhp gp y vgd vgd sg13_hv_pmos w=200u l=0.45u ng=40

* gate clamp
* the pull-down's cascode is unpowered with vlo absent, so the gate would float; 40 um also sinks
* the pull-up's current while gp lags vgd in the ramp
XMcl gate hold vss vss sg13_hv_nmos w=40u l=0.45u ng=8
.ends vlodet
