Begzeta comparator bench: offset of the turn-on-voltage comparator under the core's window edges
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The figure is the static offset, sampling switches included. The window's edges are the core's:
* the switch gate and nd are trapezoids through an RC, fitted to one period of the whole chain at
* tt, code 8 (extracted pa_switch and pa_bank, 54 mV rms on the gate, 23 mV on nd), and ts is made
* from that gate by a copy of pa_switch's gate sense. At the other corners the levels follow vgd
* and vlo and the edges stay those of tt. The drain input is a level set by bisection.
.param f0=2.44e9
.param T={1/f0}
.param vth={0.08*vdd}
.param tend={(16+8*32+8)*T}

* gate sense, as placed in pa_switch next to the gate strap
.subckt gate_sense gate ts vgd vss
XMsense ts vgd gate vss sg13_hv_nmos w=60u l=0.45u ng=12
.ends gate_sense

* supplies of the IP, and the bench's own rail for its buffers
Vvdd  vdd  0 {vdd}
Vvlo  vlo  0 {vlo}
Vvgd  vgd  0 {vgd}
Vvlob vlob 0 {vlo}

* switch gate: 0 .. vgd, rise 100 ps, fall 80 ps, through 10 ohm into 3 pF (30 ps), LO phase as
* in the chain, so the 0.7 V crossing falls ~4 ps after the LO source's rising edge
Vgsrc gate_s 0 pulse(0 {vgd} 345p 100p 80p 100p {T})
Rgsrc gate_s gate 10
XCgate gate 0 cap_cmim w=44.7u l=44.7u
xsense gate ts vgd 0 gate_sense
Xcw_ts ts 0 cparasitic c=5f

* idle: the driver's nd, vlo .. 0, falling 35 ps from ~100 ps ahead of the gate's 0.7 V crossing
* and rising 40 ps from ~95 ps after it, through 10 ohm into 1 pF (10 ps)
Vidsrc idle_s 0 pulse({vlo} 0 293p 35p 40p 170p {T})
Ridsrc idle_s idle 10
XCidle idle 0 cap_cmim w=25.8u l=25.8u
Xcw_idle idle 0 cparasitic c=10f

* clk = LO/16 through 100 ohm and a kit buffer, phase as in the chain
Vclksrc clk_s 0 pulse(0 {vlo} {T/4} 50p 50p {8*T-50p} {16*T})
Rclksrc clk_s clk_r 100
xclkbuf clk clk_r vlob 0 sg13g2_buf_1
Xcw_clk clk 0 cparasitic c=8f

* drain: a level through 5 ohm, stepped by the bisection below
Vin rl 0 {vth}
Rdrain rl dcmp 5
xcmp dcmp vdd ts idle clk out vlo vgd 0 comparator

* its load in the chain: the search logic's input buffer and ~100 um of wire
xoutbuf outbuf out vlob 0 sg13g2_buf_1
Xcw_out out 0 cparasitic c=8f

.csparam vlov={vlo}
.csparam vthv={vth}
.csparam period={T}
.tran 2p {tend} 0 5p

.control
set num_threads=1
save v(out) v(vdd)

* bisection over +-64 mV: 16 LO cycles to settle, then 8 trials of two clk cycles each
* A trial's level is set 1.75 LO cycles after a clk edge; out is read after its second decision,
* so the first decision, which still sees the previous level, is not used.
let level = vthv
let step = 32m
let seen_below = 0
let seen_above = 0
let tstop = 18*period
stop when time > $&tstop
run
let k = 0
while k < 8
  delete all
  alter vin dc=$&level
  let tstop = tstop + 32*period
  stop when time > $&tstop
  resume
  let decision = v(out)[length(v(out))-1]
  if decision gt vlov/2
    let seen_below = 1
    let level = level + step
  else
    let seen_above = 1
    let level = level - step
  end
  let step = step/2
  let k = k + 1
end

* the trip lies within 0.25 mV of the last level; a comparator that read one way at every trial
* has no trip inside the range (or answers the wrong way round), and no offset is printed
meas tran vdd_v find v(vdd) at=1n
let threshold_mv = 80*vdd_v
let trip_found = seen_below*seen_above
print threshold_mv trip_found
if trip_found eq 1
  let trip_mv = 1000*level
  let offset_mv = trip_mv - threshold_mv
  print trip_mv offset_mv
else
  echo "comparator bench: no trip within +-64 mV of the threshold"
end
.endc
.end
