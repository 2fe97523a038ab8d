Begzeta chain: the search from idle through d_cosim, and the window at its code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/chain_stimulus.spice
.include $ROOT/benches/search_cosim.spice

* rst_n released after 3 LO cycles, start from 20 on; the force path held off
Vrst rst_s 0 pwl(0 0 {3*T} 0 {3*T+50p} {vlo})
Rrst rst_s rst_n 100
Vstart st_s 0 pwl(0 0 {20*T} 0 {20*T+50p} {vlo})
Rstart st_s start 100
Vfen force_en 0 0
xsearch clk rst_n start cmp force_en 0 0 0 0 code0 code1 code2 code3 done vlo 0 search_cosim

* done by ~710 LO cycles, then a window at the searched code
.tran 1p {770*T} 0 4p

.control
save v(xtop.gate) v(drain) v(xtop.xcmp.sg) v(out) v(vdd) i(vvdd) v(vgd) i(vvgd) v(vlo) i(vvlo) v(code0) v(code1) v(code2) v(code3) v(cmp) v(start) v(done)
shell ln -sf $ROOT/build/rtl/begzeta_search_cosim.vvp begzeta_search.vvp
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
let start = v(start)
let done = v(done)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata search.dat gate drain sg out vdd ivdd vgd ivgd vlo ivlo code0 code1 code2 code3 cmp start done
.endc
.end
