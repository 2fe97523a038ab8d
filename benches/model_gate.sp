Begzeta model bench: the gate path's edges, duty, high level and power, drain on the load network
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/begzeta.spice
.include $ROOT/benches/load.spice

.param f0=2.44e9
.param T={1/f0}

* supplies of the IP (counted) and of the bench (not counted)
Vvdd  vdd  0 {vdd}
Vvlo  vlo  0 {vlo}
Vvgd  vgd  0 {vgd}
Vvlob vlob 0 {vlo}
Vvdl  vdl  0 {vdd}

* LO, clk and en as in the chain runs: 50 and 100 ohm sources, kit buffers
Vlosrc lo_s 0 pulse(0 {vlo} 0 30p 30p {T/2-30p} {T})
Rlosrc lo_s lo_r 50
xlobuf lo lo_r vlob 0 sg13g2_buf_4
Vclksrc clk_s 0 pulse(0 {vlo} {T/4} 50p 50p {8*T-50p} {16*T})
Rclksrc clk_s clk_r 100
xclkbuf clk clk_r vlob 0 sg13g2_buf_1
Ven  en_s 0 pwl(0 0 {T} 0 {T+50p} {vlo})
Ren  en_s en_r 100
xenbuf en en_r vlob 0 sg13g2_buf_1

* the core at code 0, its drain on the class-E load from the bench's own vdd. The drain's swing
* couples back into the gate through the switch's Miller charge: on a 25 ohm drain load the duty
* reads 48.1 % at tt against 46.6 % here, so the gate is taken with the load it drives.
xtop lo clk en 0 0 0 0 drain vdd cmp vlo vgd 0 begzeta
xload drain vdl out 0 load

.save v(xtop.gate) v(vgd) v(vlo) v(vdd) i(vvgd) i(vvlo) i(vvdd)
.control
set num_threads=1
let per = 1/2.44e9
let tstop = 12*per
tran 1p $&tstop 0 2p
let vg = v(vgd)[length(v(vgd))-1]
let v20 = 0.2*vg
let v80 = 0.8*vg
let vh = 0.5*vg
let t0 = 8*per
let t1 = 12*per
meas tran gate_max_v max v(xtop.gate) from=$&t0 to=$&t1
meas tran gate_min_v min v(xtop.gate) from=$&t0 to=$&t1
* edges: the first whole rising edge after t0 and the falling edge after it
meas tran tf0 when v(xtop.gate)=$&vh fall=1 td=$&t0
meas tran rise_s trig v(xtop.gate) val=$&v20 rise=1 td=tf0 targ v(xtop.gate) val=$&v80 rise=1 td=tf0
meas tran tr1 when v(xtop.gate)=$&vh rise=1 td=tf0
meas tran fall_s trig v(xtop.gate) val=$&v80 fall=1 td=tr1 targ v(xtop.gate) val=$&v20 fall=1 td=tr1
* duty: time above vgd/2 over two whole periods
meas tran tf1 when v(xtop.gate)=$&vh fall=1 td=tr1
meas tran tr2 when v(xtop.gate)=$&vh rise=1 td=tf1
meas tran tf2 when v(xtop.gate)=$&vh fall=1 td=tr2
meas tran tr3 when v(xtop.gate)=$&vh rise=1 td=tf2
let duty = ((tf1-tr1)+(tf2-tr2))/(tr3-tr1)
* the core's power on vgd, vlo and its own vdd pin over the same two periods
let pg = -v(vgd)*i(vvgd) - v(vlo)*i(vvlo) - v(vdd)*i(vvdd)
meas tran pcore avg pg from=tr1 to=tr3
echo "gate_rise_s $&rise_s" > gate.dat
echo "gate_fall_s $&fall_s" >> gate.dat
echo "gate_duty $&duty" >> gate.dat
echo "gate_max_v $&gate_max_v" >> gate.dat
echo "gate_min_v $&gate_min_v" >> gate.dat
echo "gate_power_w $&pcore" >> gate.dat
.endc
.end
