Begzeta chain: the core at one forced code, from idle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/chain_stimulus.spice
.include code.param

* code pins from kit buffers on vlo, as the search drives them
Vc0 c0s 0 {vlo*(code%2)}
Vc1 c1s 0 {vlo*(floor(code/2)%2)}
Vc2 c2s 0 {vlo*(floor(code/4)%2)}
Vc3 c3s 0 {vlo*(floor(code/8)%2)}
xbc0 code0 c0s vlo 0 sg13g2_buf_1
xbc1 code1 c1s vlo 0 sg13g2_buf_1
xbc2 code2 c2s vlo 0 sg13g2_buf_1
xbc3 code3 c3s vlo 0 sg13g2_buf_1
* cmp loaded by the search's input buffer
xbcmp bcmp cmp vlo 0 sg13g2_buf_1

* 64 LO cycles; steps of at most 4 ps so that each 0.7 V crossing is resolved
.tran 1p {64*T} 0 4p

.control
save v(xtop.gate) v(drain) v(xtop.xcmp.sg) v(out) v(vdd) i(vvdd) v(vgd) i(vvgd) v(vlo) i(vvlo) v(code0) v(code1) v(code2) v(code3) v(cmp)
run
let gate = v(xtop.gate)
let drain = v(drain)
let sg = v(xtop.xcmp.sg)
let out = v(out)
let vdd = v(vdd)
let ivdd = -i(vvdd)
let vgd = v(vgd)
let ivgd = -i(vvgd)
let vlo = v(vlo)
let ivlo = -i(vvlo)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let cmp = v(cmp)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata code.dat gate drain sg out vdd ivdd vgd ivgd vlo ivlo code0 code1 code2 code3 cmp
.endc
.end
