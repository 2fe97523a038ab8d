Begzeta gate path bench: driver, last stage and the comparator's sampling clock at 2.44 GHz
* Design-review finding DR-3: edges, swing and duty at the switch's gate; the sampling clock's skew
* against the turn-on instant (DR-2); the gate-drive and LO-domain power. Not a row: design figures.
* The cells are instantiated directly (not the top), with the top's estimated wire loads.
* LO as in the chain bench: 30 ps edges through 50 ohm into a kit buffer on the bench rail vlob.
* en high from the start through 100 ohm and a kit buffer. The drain's load is a 25 ohm resistor
* from vdd (the order of the class-E load; the gate path depends on it only through the switch's
* Miller charge).
* The comparator sits on the drain and gp as in the top, its clk held low (the latch idle), so that
* gp carries its load and the comparator's sampling window sg is there to time. 12 LO cycles; figures over
* cycles 9-11 (the first ones settle the rails).
* Prints: rise_ps, fall_ps (gate 20-80 %), gate_min_v, gate_max_v, duty_pct (gate above vgd/2),
* skew_ps (the comparator's sg falling through 0.7 V minus gate rising through 0.7 V, mean of 3
* cycles),
* pvgd_mw, pvlo_mw (mean V*I of the IP's vgd and vlo rails; the bench rail vlob not counted).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param f0=2.44e9
.param T={1/f0}

* ---- supplies of the IP (counted) and of the bench (not counted) --------------------------------
Vvdd  vdd  0 {vdd}
Vvlo  vlo  0 {vlo}
Vvgd  vgd  0 {vgd}
Vvlob vlob 0 {vlo}

* ---- LO: 30 ps edges, 50 ohm source, kit buffer ------------------------------------------------
Vlosrc lo_s 0 pulse(0 {vlo} {T/4} 30p 30p {T/2-30p} {T})
Rlosrc lo_s lo_r 50
xlobuf lo lo_r vlob 0 sg13g2_buf_4
* ---- en: high, 100 ohm, kit buffer --------------------------------------------------------------
Ven en_s 0 {vlo}
Ren en_s en_r 100
xenbuf en en_r vlob 0 sg13g2_buf_1

* ---- the gate path -----------------------------------------------------------------------------
xdrv lo en gp nd vlo 0 driver
xsw  gp nd gate drain ts vlo vgd 0 pa_switch
xcmp drain vdd ts nd 0 cmpout vlo vgd 0 comparator
* the top's estimated wire loads on the same nets
xcw_gp    gp    0 cparasitic c=20f
xcw_nd    nd    0 cparasitic c=10f
xcw_gate  gate  0 cparasitic c=20f
* drain load
Rload vdd drain 25

.save v(gate) v(xcmp.sg) v(gp) v(nd) v(lo) v(vgd) v(vlo) i(vvgd) i(vvlo)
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
* skew: for each of three turn-on instants, the sg falling crossing nearest it
let skew_sum = 0
let tg = t0
let k = 0
while k < 3
  meas tran tgon when v(gate)=0.7 rise=1 td=$&tg
  let tw = tgon - per/4
  meas tran tsg when v(xcmp.sg)=0.7 fall=1 td=$&tw
  let skew_sum = skew_sum + (tsg - tgon)
  let tg = tgon + per/4
  let k = k + 1
end
let skew_ps = skew_sum/3*1e12
* power: mean V*I over three whole periods
let pg = -v(vgd)*i(vvgd)
let pl = -v(vlo)*i(vvlo)
meas tran pvgd avg pg from=$&t0 to=$&t1
meas tran pvlo avg pl from=$&t0 to=$&t1
let pvgd_mw = pvgd*1e3
let pvlo_mw = pvlo*1e3
print rise_ps
print fall_ps
print gate_min_v
print gate_max_v
print duty_pct
print skew_ps
print pvgd_mw
print pvlo_mw
.endc
.end
