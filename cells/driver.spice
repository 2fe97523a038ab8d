* the gate path's LV gating and tapers on vlo: gp drives the last stage's pull-up, nd its pull-down
* gp is driven straight from vlo level, so the pull-up is off at |Vgs| = vgd - vlo (0.45 V at tt)
* and no slow HV stage sits in its path. Two equal tapers from one node, not a gated non-overlap:
* delayed-input windows shrank at ss_hot until the nd pulse vanished. en low holds the gate low.
.subckt driver in en gp nd vlo vss
* gating: n1 = NOT (in AND en)
* NAND 10 um per device (~26 fF at in, an easy load for the LO buffer): n1 drives the first stage
* of both tapers (78 um of gate), fan-out ~3
XMgna n1 in mgm vss sg13_lv_nmos w=10u l=0.13u ng=2
XMgnb mgm en vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XMgpa n1 in vlo vlo sg13_lv_pmos w=10u l=0.13u ng=2
XMgpb n1 en vlo vlo sg13_lv_pmos w=10u l=0.13u ng=2
* nd = n1 through four inverters: the pull-down's LV switch (832 um, ~1.1 pF with the wire)
* fan-out ~3 per stage. Both tapers have four stages from n1, so nd and gp move together: nd turns
* off as gp turns the PMOS on and on as gp turns it off; the first stage here is 10 um (against 16
* in the gp taper) so that nd leads gp by a few ps on both edges (duty 49 % at tt, study sweep)
XMn1n n1x n1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XMn1p n1x n1 vlo vlo sg13_lv_pmos w=20u l=0.13u ng=4
XMn2n n2x n1x vss vss sg13_lv_nmos w=30u l=0.13u ng=6
XMn2p n2x n1x vlo vlo sg13_lv_pmos w=60u l=0.13u ng=12
XMn3n n3x n2x vss vss sg13_lv_nmos w=90u l=0.13u ng=18
XMn3p n3x n2x vlo vlo sg13_lv_pmos w=180u l=0.13u ng=36
XMn4n nd n3x vss vss sg13_lv_nmos w=260u l=0.13u ng=52
XMn4p nd n3x vlo vlo sg13_lv_pmos w=520u l=0.13u ng=104
* gp = n1 through four inverters: the last stage's PMOS gate, 0 (on) .. vlo (off)
* load: 1792 um of HV PMOS gate (~3.7 pF, more with its Miller charge); fan-out ~3 per stage; the last
* inverter (500/1000 um) moves gp in ~25-30 ps each way at tt
XMp1n p1x n1 vss vss sg13_lv_nmos w=16u l=0.13u ng=3
XMp1p p1x n1 vlo vlo sg13_lv_pmos w=32u l=0.13u ng=6
XMp2n p2x p1x vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XMp2p p2x p1x vlo vlo sg13_lv_pmos w=100u l=0.13u ng=20
XMp3n p3x p2x vss vss sg13_lv_nmos w=160u l=0.13u ng=32
XMp3p p3x p2x vlo vlo sg13_lv_pmos w=320u l=0.13u ng=64
XMp4n gp p3x vss vss sg13_lv_nmos w=500u l=0.13u ng=100
XMp4p gp p3x vlo vlo sg13_lv_pmos w=1000u l=0.13u ng=200
.ends driver
