Begzeta gate path at 2.44 GHz: edges, swing, duty and rail power at the switch's gate
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param f0=2.44e9
.param T={1/f0}

* supplies of the IP (counted) and of the bench (not counted)
Vvdd  vdd  0 {vdd}
Vvlo  vlo  0 {vlo}
Vvgd  vgd  0 {vgd}
Vvlob vlob 0 {vlo}

* LO: 30 ps edges, 50 ohm source, kit buffer
Vlosrc lo_s 0 pulse(0 {vlo} {T/4} 30p 30p {T/2-30p} {T})
Rlosrc lo_s lo_r 50
xlobuf lo lo_r vlob 0 sg13g2_buf_4
* en: high, 100 ohm, kit buffer
Ven en_s 0 {vlo}
Ren en_s en_r 100
xenbuf en en_r vlob 0 sg13g2_buf_1

* the gate path
xdrv lo en gp nd vlo 0 driver
xsw  gp nd gate drain ts vlo vgd 0 pa_switch
* the top's estimated wire loads on the same nets
xcw_gp    gp    0 cparasitic c=20f
xcw_nd    nd    0 cparasitic c=10f
xcw_gate  gate  0 cparasitic c=20f
* drain load
Rload vdd drain 25

.save v(gate) v(gp) v(nd) v(lo) v(vgd) v(vlo) i(vvgd) i(vvlo)
.control
set num_threads=1
let per = 1/2.44e9
let tstop = 12*per
tran 0.5p $&tstop 0 1p
let vg = v(vgd)[length(v(vgd))-1]
let v20 = 0.2*vg
let v80 = 0.8*vg
let vh = 0.5*vg
let t0 = 9*per
let t1 = 12*per
* edges: the first whole rising edge after the window opens (from a falling mid-rail crossing, so a
* window opening mid-edge does not count) and the falling edge after it
meas tran tf0 when v(gate)=$&vh fall=1 td=$&t0
meas tran rise_s trig v(gate) val=$&v20 rise=1 td=tf0 targ v(gate) val=$&v80 rise=1 td=tf0
let rise_ps = rise_s*1e12
meas tran gate_min_v min v(gate) from=$&t0 to=$&t1
meas tran gate_max_v max v(gate) from=$&t0 to=$&t1
* duty: time above vgd/2 over two whole periods from a rising crossing
meas tran tr1 when v(gate)=$&vh rise=1 td=$&t0
meas tran tf1 when v(gate)=$&vh fall=1 td=tr1
meas tran tr2 when v(gate)=$&vh rise=1 td=tf1
meas tran tf2 when v(gate)=$&vh fall=1 td=tr2
meas tran tr3 when v(gate)=$&vh rise=1 td=tf2
meas tran fall_s trig v(gate) val=$&v80 fall=1 td=tr1 targ v(gate) val=$&v20 fall=1 td=tr1
let fall_ps = fall_s*1e12
let duty_pct = 100*((tf1-tr1)+(tf2-tr2))/(tr3-tr1)
* power: mean V*I over three whole periods
let pg = -v(vgd)*i(vvgd)
let pl = -v(vlo)*i(vvlo)
meas tran pvgd avg pg from=$&t0 to=$&t1
meas tran pvlo avg pl from=$&t0 to=$&t1
let pvgd_mw = pvgd*1e3
let pvlo_mw = pvlo*1e3
* against the switch gate's own Cg*vgd^2*f, Cg taken as 2.6 fF/um x 1000 um
let gate_power_ratio = (pvgd + pvlo)/(2.6e-12*vg*vg*2.44e9)
print rise_ps
print fall_ps
print gate_min_v
print gate_max_v
print duty_pct
print pvgd_mw
print pvlo_mw
print gate_power_ratio
.endc
.end
