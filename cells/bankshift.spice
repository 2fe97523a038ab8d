* bankshift: static cross-coupled shifter for one bank bit, vlo level to vgd level (out = in)
.subckt bankshift in out vlo vgd vss

* input inverters (vlo)
XMn1 inb in  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp1 inb in  vlo vlo sg13_lv_pmos w=2u l=0.13u ng=1
XMn2 inp inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp2 inp inb vlo vlo sg13_lv_pmos w=2u l=0.13u ng=1

* cascoded pull-downs
* Each LV switch sits under an HV cascode whose gate is at vlo, so the LV drain stays below
* vlo - Vth. The 4 um pairs beat the 1.5 um PMOS by about 1.7 at tt, the margin that the HV sf
* corner (slow NMOS, fast PMOS, vlo 1.08, vgd 1.8) needs.
XMla xa  inp vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMca hb  vlo xa  vss sg13_hv_nmos w=4u l=0.45u ng=1
XMlb xb  inb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMcb hq  vlo xb  vss sg13_hv_nmos w=4u l=0.45u ng=1

* cross-coupled pull-ups (vgd)
XMpa hq  hb  vgd vgd sg13_hv_pmos w=1.5u l=0.45u ng=1
XMpb hb  hq  vgd vgd sg13_hv_pmos w=1.5u l=0.45u ng=1

* output buffer
* The second inverter is sized for bit 3 (8 units of 45 um, about 0.75 pF with its wire).
XMo1n ob  hq  vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMo1p ob  hq  vgd vgd sg13_hv_pmos w=6u l=0.45u ng=1
XMo2n out ob  vss vss sg13_hv_nmos w=8u l=0.45u ng=1
XMo2p out ob  vgd vgd sg13_hv_pmos w=24u l=0.45u ng=3
.ends bankshift
