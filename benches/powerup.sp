Begzeta power-up: vdd and vgd up with vlo absent, then vlo rising over 1 us
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/begzeta.spice
.include $ROOT/benches/load.spice

* vdd and vgd ramp up over 100 ns; vlo stays at 0 V until 400 ns, then rises over 1 us
Vvdd vdd 0 pwl(0 0 100n {vdd})
Vvgd vgd 0 pwl(0 0 100n {vgd})
Vvlo vlo 0 pwl(0 0 400n 0 1.4u {vlo})

* the LO, clk and enable come from the vlo domain, so they are low while it is absent and stay
* idle here: the hazard is the gate path's state, not a burst
Vlo lo 0 0
Vclk clk 0 0
Ven en 0 0
xtop lo clk en 0 0 0 0 drain vdd cmp vlo vgd 0 begzeta
xload drain vdd out 0 load

.tran 1n 1.6u 0 2n

.control
save v(drain) v(xtop.gate) i(vvdd) i(vvgd)
run
* vlo absent: 250 to 400 ns, after vdd and vgd have settled
meas tran ivdd avg i(vvdd) from=250n to=400n
meas tran ivgd avg i(vvgd) from=250n to=400n
meas tran gate_max_v max v(xtop.gate) from=250n to=400n
meas tran vds_peak_v max v(drain)
* peaks over the whole run: the supplies' ramps and the rise of vlo
meas tran ivdd_min min i(vvdd)
meas tran ivgd_min min i(vvgd)
let ivdd_ua = -ivdd*1e6
let ivgd_ua = -ivgd*1e6
let ivdd_peak_ma = -ivdd_min*1e3
let ivgd_peak_ma = -ivgd_min*1e3
print ivdd_ua ivgd_ua gate_max_v vds_peak_v ivdd_peak_ma ivgd_peak_ma
.endc
.end
