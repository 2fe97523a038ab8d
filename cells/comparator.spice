* comparator: the switch drain at each turn-on against 8 % of vdd, one decision per clk cycle
* The sampling window closes on ts, the switch gate passed by the gate sense in pa_switch. ts tops
* out near vgd minus a thick-oxide threshold and is only ~0.45 to 0.55 V as the gate crosses 0.7 V,
* so it is lifted before it reaches the LV NMOS that closes the window.
* Everything here stays within 0 .. vlo and is sg13_lv, except the clamps, which see the drain.
.subckt comparator drain vdd ts idle clk out vlo vgd vss

* ts lifted by one NMOS gate-source drop (u = ts + ~0.35 V at tt, ~0.45 V at ss_cold)
* An LV NMOS gate at the sensed gate's ~0.5 V at the turn-on instant barely conducts (1 uA/um at
* ss_cold), so the window closes from u. The diode carries ~1 uA and only sets the level; the
* capacitor carries the edge.
XMlb  u   vss  vlo vlo sg13_lv_pmos w=0.5u l=8u ng=1
XMlf  u   u    ts  vss sg13_lv_nmos w=10u l=0.13u ng=2
XClc  ts  u    cap_cmim w=6u l=6u

* sg = NOR(u, idle), into the two 6 um samplers and the xon gate
* The 20 um NMOS on u closes the window against the PMOS pair. xon cuts the pull-up once the
* window has closed, so nothing conducts from the close until idle rises.
XMwp1 wp  xon  vlo vlo sg13_lv_pmos w=16u l=0.13u ng=4
XMwp2 sg  idle wp  vlo sg13_lv_pmos w=16u l=0.13u ng=4
XMwn1 sg  u    vss vss sg13_lv_nmos w=20u l=0.13u ng=4
XMwn2 sg  idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMwn3 sg  xon  vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* idle delayed by two stages for xon, so that xon cannot rise before sg has opened
XMd1n d1 idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd1p d1 idle vlo vlo sg13_lv_pmos w=2u l=0.13u ng=1
XMd2n idled d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd2p idled d1 vlo vlo sg13_lv_pmos w=2u l=0.13u ng=1

* xon = NOR(idled, sg, clk): high from the sample until idle rises ahead of the turn-off, and only
* while clk is low. Each clk edge kicks hold2 by 0.4 to 0.7 V through the StrongARM's input pair;
* with no transfer while clk is high, the kick of the rising edge is taken back at the falling
* edge, and hold2 is refreshed from hold over the eight LO cycles before the next decision.
XMxp0 xq  clk   vlo vlo sg13_lv_pmos w=6u l=0.13u ng=1
XMxp1 xp  idled xq  vlo sg13_lv_pmos w=6u l=0.13u ng=1
XMxp2 xon sg    xp  vlo sg13_lv_pmos w=6u l=0.13u ng=1
XMxn1 xon idled vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMxn2 xon sg    vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMxn3 xon clk   vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* clamps
* thick-oxide NMOS, gate at vgd: ~90 ohm with the drain near 0 V; dc follows the drain's last volt
* and never rises above vgd minus a threshold, so every device after it is LV
XMc   dc   vgd drain vss sg13_hv_nmos w=30u l=0.45u ng=6
XMct  dct  vgd thr   vss sg13_hv_nmos w=30u l=0.45u ng=6

* samplers
XMs   hold  sg dc  vss sg13_lv_nmos w=6u l=0.13u ng=1
XMst  holdt sg dct vss sg13_lv_nmos w=6u l=0.13u ng=1

* half-size dummies, gate xon
XMd   hold  xon hold  vss sg13_lv_nmos w=3u l=0.13u ng=1
XMdt  holdt xon holdt vss sg13_lv_nmos w=3u l=0.13u ng=1

* hold capacitors
* 50 fF against ~10 fF of switch junctions: the samplers' and dummies' charge mismatch moves the
* held value ~5x less, and hold2 takes ~3/4 of the difference in each transfer. The track time
* constant through the clamp and sampler is ~10 ps at tt.
XCh   hold  vss cap_cmim w=5.8u l=5.8u
XCht  holdt vss cap_cmim w=5.8u l=5.8u

* threshold: 2/25 of vdd from 25 matched rppd units (1 um x 8 um, ~2.1 kohm each)
XRb1 thr  rb1  vss rppd w=1u l=8u b=0
XRb2 rb1  vss  vss rppd w=1u l=8u b=0
XRt1  vdd  rt1  vss rppd w=1u l=8u b=0
XRt2  rt1  rt2  vss rppd w=1u l=8u b=0
XRt3  rt2  rt3  vss rppd w=1u l=8u b=0
XRt4  rt3  rt4  vss rppd w=1u l=8u b=0
XRt5  rt4  rt5  vss rppd w=1u l=8u b=0
XRt6  rt5  rt6  vss rppd w=1u l=8u b=0
XRt7  rt6  rt7  vss rppd w=1u l=8u b=0
XRt8  rt7  rt8  vss rppd w=1u l=8u b=0
XRt9  rt8  rt9  vss rppd w=1u l=8u b=0
XRt10 rt9  rt10 vss rppd w=1u l=8u b=0
XRt11 rt10 rt11 vss rppd w=1u l=8u b=0
XRt12 rt11 rt12 vss rppd w=1u l=8u b=0
XRt13 rt12 rt13 vss rppd w=1u l=8u b=0
XRt14 rt13 rt14 vss rppd w=1u l=8u b=0
XRt15 rt14 rt15 vss rppd w=1u l=8u b=0
XRt16 rt15 rt16 vss rppd w=1u l=8u b=0
XRt17 rt16 rt17 vss rppd w=1u l=8u b=0
XRt18 rt17 rt18 vss rppd w=1u l=8u b=0
XRt19 rt18 rt19 vss rppd w=1u l=8u b=0
XRt20 rt19 rt20 vss rppd w=1u l=8u b=0
XRt21 rt20 rt21 vss rppd w=1u l=8u b=0
XRt22 rt21 rt22 vss rppd w=1u l=8u b=0
XRt23 rt22 thr  vss rppd w=1u l=8u b=0

* threshold filter
* 3.9 kohm x 3 pF = 12 ns: the samplers' charge moves thr by a few mV at most
XCf   thr  vss cap_cmim w=45u l=45u

* transfer to the second hold nodes while xon is high
* 4 um: the two nodes meet within xon's ~90 ps, so the transfer's own threshold mismatch does not
* set how far hold2 gets
XMx   hold2  xon hold  vss sg13_lv_nmos w=4u l=0.13u ng=1
XMxt  hold2t xon holdt vss sg13_lv_nmos w=4u l=0.13u ng=1
XCh2  hold2  vss cap_cmim w=2.6u l=2.6u
XCh2t hold2t vss cap_cmim w=2.6u l=2.6u

* StrongARM clock
XMcp  ckb  clk  vlo  vlo  sg13_lv_pmos w=2u l=0.13u ng=1
XMcn  ckb  clk  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* tail
* 2 um x 0.25 um: less current than a minimum-length tail, so the input pair's overdrive is lower
* and its gain ahead of the latch higher, and the latch PMOS's mismatch counts less (offset sigma
* 6.2 mV against 8.1 mV with 4 um x 0.13 um). A 1 um x 1 um tail gave 4.3 mV but did not decide a
* small input within clk's high half at ss; this one decides within 2.0 ns there.
XMtl  tail ckb  vlo  vlo  sg13_lv_pmos w=2u l=0.25u ng=1

* input pair
* 8 um x 0.5 um each. The lower input takes more of the tail current, so its side (oa for the
* drain) rises first.
XMi   pa   hold2  tail vlo sg13_lv_pmos w=8u l=0.5u ng=2
XMit  pb   hold2t tail vlo sg13_lv_pmos w=8u l=0.5u ng=2

* regenerative latch
XMlpa oa   ob   pa   vlo sg13_lv_pmos w=2u l=0.13u ng=1
XMlpb ob   oa   pb   vlo sg13_lv_pmos w=2u l=0.13u ng=1
XMlna oa   ob   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
XMlnb ob   oa   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1

* reset while clk is low
XMra  oa   ckb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrb  ob   ckb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrpa pa   ckb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrpb pb   ckb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1

* SR latch: set by oa (below), reset by ob (above)
XMna1 outb oa   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMna2 outb out  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpa1 na   oa   vlo  vlo sg13_lv_pmos w=1u l=0.13u ng=1
XMpa2 outb out  na   vlo sg13_lv_pmos w=1u l=0.13u ng=1
XMnb1 out  ob   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnb2 out  outb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpb1 nb   ob   vlo  vlo sg13_lv_pmos w=1u l=0.13u ng=1
XMpb2 out  outb nb   vlo sg13_lv_pmos w=1u l=0.13u ng=1
.ends comparator
