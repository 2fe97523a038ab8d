* vlo-low detector, powered from vgd: with vlo absent it holds the pull-up's gate at vgd and
* clamps the switch gate to vss
.subckt vlodet vlo gp gate vgd vss

* sense
* the ~2 uA load lets the NMOS win from ~0.65 V on vlo, so vlo at 1.08 V reads present at every
* corner; the 150 fF to vgd starts x high while vgd ramps, before the load conducts
XMld x vss vgd vgd sg13_hv_pmos w=0.5u l=8u ng=1
XMsn x vlo vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XCx  vgd x cap_cmim w=10u l=10u

* y = not x, hold = x
XMi1n y x vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMi1p y x vgd vgd sg13_hv_pmos w=2u l=0.45u ng=1
XMi2n hold y vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMi2p hold y vgd vgd sg13_hv_pmos w=6u l=0.45u ng=1

* gp hold
* 40 um: lifts ~50 pF on gp with vgd over a 100 ns ramp (~0.9 mA at ss_cold); off at y = vgd
XMhp gp y vgd vgd sg13_hv_pmos w=40u l=0.45u ng=8

* gate clamp
* the pull-down's cascode is unpowered with vlo absent, so the gate would float
XMcl gate hold vss vss sg13_hv_nmos w=10u l=0.45u ng=2
.ends vlodet
