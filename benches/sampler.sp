Begzeta sampler bench: sampling instant against the switch turn-on, and the decision against the true turn-on voltage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* von is the turn-on voltage that the drain waveform is built for, as a fraction of vdd; the
* figure judged is the drain measured at the gate's 0.7 V crossing (von_true_pct)
.param von=0.08
.param f0=2.44e9
.param T={1/f0}
* the period again for the B-source, whose expressions misread T
.param tper={1/f0}
.param lead=80p
.param tgate=200p
.param tidle=150p
.param tshift=300p
.param ncyc=56

* gate sense, as placed in pa_switch next to the gate strap
.subckt gate_sense gate ts vgd vss
XMsense ts vgd gate vss sg13_hv_nmos w=60u l=0.45u ng=12
.ends gate_sense

* supplies of the IP, and the bench's own rail for its buffers
Vvdd  vdd  0 {vdd}
Vvlo  vlo  0 {vlo}
Vvgd  vgd  0 {vgd}
Vvlob vlob 0 {vlo}

* switch gate
* 0 .. vgd through 10 ohm into 5 pF standing for the switch gate: 20-80 % rise ~115 ps from a
* 150 ps ramp, fall ~70 ps from a 20 ps ramp (printed as gate_rise_ps, gate_fall_ps)
Vgsrc gate_s 0 pulse(0 {vgd} {tgate} 150p 20p {T/2-60p} {T})
Rgsrc gate_s gate 10
XCgate gate 0 cap_cmim w=57.7u l=57.7u
xsense gate ts vgd 0 gate_sense
Xcw_ts ts 0 cparasitic c=5f

* idle: vlo while the switch is to be off, falling lead ahead of the gate's 0.7 V crossing, through
* 100 ohm and a kit buffer; its timing is set from a first short run
Vidsrc idle_s 0 pulse({vlo} 0 {tidle} 30p 30p {T/2-30p} {T})
Ridsrc idle_s idle_r 100
xidlebuf idle idle_r vlob 0 sg13g2_buf_8
Xcw_idle idle 0 cparasitic c=10f

* clk = LO/16 through 100 ohm and a kit buffer
Vclksrc clk_s 0 pulse(0 {vlo} {T/4} 50p 50p {8*T-50p} {16*T})
Rclksrc clk_s clk_r 100
xclkbuf clk clk_r vlob 0 sg13g2_buf_1
Xcw_clk clk 0 cparasitic c=8f

* drain
* class-E-like: the ideal off-state waveform (peak ~3.5 vdd) run slightly slow, so that it is still
* falling and reaches von at the turn-on instant; after turn-on it decays from there in ~15 ps and
* rises with the switch current to vr at turn-off. Period origin at the gate's 0.7 V crossing.
.param pi=3.14159265
.param vr={0.12*vdd}
.param phi0={2/pi*sqrt(von)}
.param sfast={1-phi0/pi}
.func shape(th) {pi*(th-1.5*pi-0.5*pi*cos(th)-sin(th))}
.param vend={vdd*shape(2*pi-phi0)}
.func cyc(t) {(t-tshift)/tper-floor((t-tshift)/tper)}
Bdrain drain_s 0 v=cyc(time) < 0.5 ? vend*exp(-cyc(time)*tper/15p)+vr*2*cyc(time) : vdd*shape(pi+pi*sfast*(2*cyc(time)-1))+vr*(2-2*cyc(time))
Rdrain drain_s drain 5

xcmp drain vdd ts idle clk out vlo vgd 0 comparator
xoutbuf outbuf out vlob 0 sg13g2_buf_1
Xcw_out out 0 cparasitic c=8f

.csparam lead={lead}
.csparam tidle0={tidle}
.csparam period={T}
.csparam vgdv={vgd}
.csparam vlov={vlo}
.csparam vddv={vdd}
.csparam ncycv={ncyc}

.control
set num_threads=1
save v(gate) v(idle) v(drain) v(out) v(xcmp.sg) v(xcmp.hold2) v(xcmp.hold2t) v(xcmp.hold) v(xcmp.holdt) v(ts)

* first run: idle and the drain aligned to the gate's 0.7 V crossing
let tstop1 = 4*period
tran 1p $&tstop1 0 4p
meas tran tg0 when v(gate)=0.7 rise=3
meas tran tp0 when v(idle)=$&vlov/2 fall=3
let newidle = tidle0 + (tg0 - tp0) - lead
let newshift = tg0 - 2*period
alterparam tidle = $&newidle
alterparam tshift = $&newshift
reset
let tstop = ncycv*period
tran 1p $&tstop 0 4p

* gate edges and the lead of idle
let vhalf = vlov/2
meas tran tr20 when v(gate)=$&vgdv*0.2 rise=20
meas tran tr80 when v(gate)=$&vgdv*0.8 rise=20
meas tran tf80 when v(gate)=$&vgdv*0.8 fall=20
meas tran tf20 when v(gate)=$&vgdv*0.2 fall=20
let gate_rise_ps = 1e12*(tr80 - tr20)
let gate_fall_ps = 1e12*(tf20 - tf80)
meas tran tgl when v(gate)=0.7 rise=20
meas tran tpl when v(idle)=$&vhalf fall=20
let lead_ps = 1e12*(tgl - tpl)

* skew over eight late cycles: sg falling through vlo/2 against the gate rising through 0.7 V
let k = ncycv - 10
let n = 0
let skew_sum = 0
let skew_min = 1e6
let skew_max = -1e6
while n < 8
  meas tran tgk when v(gate)=0.7 rise=$&k
  let tfrom = tgk - 0.3*period
  meas tran tsk when v(xcmp.sg)=$&vhalf fall=1 from=$&tfrom
  let sk = 1e12*(tsk - tgk)
  let skew_sum = skew_sum + sk
  if sk < skew_min
    let skew_min = sk
  end
  if sk > skew_max
    let skew_max = sk
  end
  let k = k + 1
  let n = n + 1
end
let skew_ps = skew_sum/8
let skew_spread_ps = skew_max - skew_min

* window: sg rising through vlo/2 before the same turn-on
let tfrom = tgk - 0.5*period
meas tran tso when v(xcmp.sg)=$&vhalf rise=1 from=$&tfrom
let window_ps = 1e12*(tsk - tso)

* true turn-on voltage: the drain at the gate's 0.7 V crossing
meas tran vdrain_on find v(drain) at=tgk
let von_true_pct = 100*vdrain_on/vddv

* decision: out after the last two clk cycles (one decision each, 16 LO cycles apart)
let tlate = (ncycv - 1)*period
let tearly = (ncycv - 17)*period
meas tran out_late find v(out) at=$&tlate
meas tran out_early find v(out) at=$&tearly
meas tran dhold find v(xcmp.hold2) at=$&tlate
meas tran dholdt find v(xcmp.hold2t) at=$&tlate
let below = out_late gt vhalf
let below_early = out_early gt vhalf
let hold_diff_mv = 1000*(dhold - dholdt)

print gate_rise_ps gate_fall_ps lead_ps skew_ps skew_spread_ps window_ps von_true_pct below below_early hold_diff_mv
.endc
.end
