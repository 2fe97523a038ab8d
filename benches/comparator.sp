Begzeta comparator bench: offset of the turn-on-voltage comparator, one slow ramp up and down
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The figure is the static offset, sampling switches included: the drain is a slow ramp, so the
* sampler's dynamic error on a real drain waveform is not in it (the sampler bench shows that).
* One decision per clk cycle (16 LO cycles). The ramp moves 64 mV in 6 decisions each way, so a
* trip is read to ~11 mV; the lag of hold2 and the latch is the same on both ways and cancels in
* the offset, not in the hysteresis. A trip that does not happen fails its measure and the run.
.param f0=2.44e9
.param T={1/f0}
.param vth={0.08*vdd}
.param span=32m
.param t1={16*T}
.param t2={t1+96*T}
.param t3={t2+96*T}
.param tend={t3+8*T}

* supplies of the IP, and the bench's own rail for its buffers
Vvdd  vdd  0 {vdd}
Vvlo  vlo  0 {vlo}
Vvgd  vgd  0 {vgd}
Vvlob vlob 0 {vlo}

* idle: vlo while the switch is off, falling 80 ps ahead of ts
Vidsrc idle_s 0 pulse({vlo} 0 100p 30p 30p {T/2-30p} {T})
Ridsrc idle_s idle_r 100
xidlebuf idle idle_r vlob 0 sg13g2_buf_8
Xcw_idle idle 0 cparasitic c=10f

* ts: the sensed gate, 2.44 GHz at vlo level from a kit buffer
Vtssrc ts_s 0 pulse(0 {vlo} 180p 60p 30p {T/2-60p} {T})
Rtssrc ts_s ts_r 100
xtsbuf ts ts_r vlob 0 sg13g2_buf_4
Xcw_ts ts 0 cparasitic c=5f

* clk = LO/16 through 100 ohm and a kit buffer
Vclksrc clk_s 0 pulse(0 {vlo} {T/4} 50p 50p {8*T-50p} {16*T})
Rclksrc clk_s clk_r 100
xclkbuf clk clk_r vlob 0 sg13g2_buf_1
Xcw_clk clk 0 cparasitic c=8f

* drain: the ramp through 5 ohm
Vramp rl 0 pwl(0 {vth-span} {t1} {vth-span} {t2} {vth+span} {t3} {vth-span})
Rdrain rl dcmp 5
xcmp dcmp vdd ts idle clk out vlo vgd 0 comparator

* its load in the chain: the search logic's input buffer and ~100 um of wire
xoutbuf outbuf out vlob 0 sg13g2_buf_1
Xcw_out out 0 cparasitic c=8f

.csparam t1v={t1}
.csparam t2v={t2}
.csparam vlov={vlo}
.tran 2p {tend} 0 5p

.control
set num_threads=1
save v(out) v(rl) v(vdd)
run
meas tran vdd_v find v(vdd) at=1n

* out starts high (ramp below the threshold): trip up at its first fall, trip down at the next rise
let vhalf = vlov/2
meas tran t_up when v(out)=$&vhalf fall=1 from=$&t1v
meas tran v_up find v(rl) at=t_up
meas tran t_dn when v(out)=$&vhalf rise=1 from=$&t2v
meas tran v_dn find v(rl) at=t_dn
let threshold_mv = 80*vdd_v
let trip_up_mv = 1000*v_up
let trip_down_mv = 1000*v_dn
let offset_mv = (trip_up_mv + trip_down_mv)/2 - threshold_mv
let hyst_mv = trip_up_mv - trip_down_mv
print threshold_mv trip_up_mv trip_down_mv offset_mv hyst_mv
.endc
.end
