Begzeta power-up with a slow vlo: vlo stops at 0.8 V for 200 us, then rises to its value by 1.2 ms
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/begzeta.spice
.include $ROOT/benches/load.spice

* vdd and vgd up over 100 ns; vlo absent until 400 ns, at 0.8 V from 1.4 us to 200 us
Vvdd vdd 0 pwl(0 0 100n {vdd})
Vvgd vgd 0 pwl(0 0 100n {vgd})
Vvlo vlo 0 pwl(0 0 400n 0 1.4u 0.8 200u 0.8 1.2m {vlo})

* idle: LO, clk and en low
Vlo lo 0 0
Vclk clk 0 0
Ven en 0 0
xtop lo clk en 0 0 0 0 drain vdd cmp vlo vgd 0 begzeta
xload drain vdd out 0 load

.tran 10n 1.3m 0 200n

.control
save v(drain) v(xtop.gate) i(vvdd) i(vvgd)
run
meas tran gate_max_v max v(xtop.gate)
meas tran vds_peak_v max v(drain)
meas tran ivdd_min min i(vvdd)
meas tran ivgd_min min i(vvgd)
* after the supplies' ramps: vlo at 0.8 V and rising
meas tran ivdd_late avg i(vvdd) from=1u to=1.3m
let ivdd_peak_ma = -ivdd_min*1e3
let ivgd_peak_ma = -ivgd_min*1e3
let ivdd_slow_ua = -ivdd_late*1e6
print gate_max_v vds_peak_v ivdd_peak_ma ivgd_peak_ma ivdd_slow_ua
.endc
.end
