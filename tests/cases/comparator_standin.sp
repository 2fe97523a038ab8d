Comparator bench's bisection around a behavioural comparator of known offset
* The comparator bench's own control block is appended by the test. The stand-in decides at each
* clk rise whether the drain input lies below the threshold plus the offset and holds its answer
* on out until the next rise, as the SR latch does.
.param f0=2.44e9
.param T={1/f0}
.param vdd=0.8
.param vlo=1.2
.param vth={0.08*vdd}
.param offset=0
.param tend={(16+8*32+8)*T}

Vvdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vlo} {T/4} 50p 50p {8*T-50p} {16*T})
Vsample sample 0 pulse(0 1 {T/4+100p} 20p 20p 60p {16*T})

Vin rl 0 {vth}
Rdrain rl dcmp 5
Bbelow below 0 v = v(dcmp) < vth + offset ? vlo : 0
Ssample below held sample 0 sampleswitch
.model sampleswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Chold held 0 1p
Bout out 0 v = v(held)
Rout out 0 1meg

.csparam vlov={vlo}
.csparam vthv={vth}
.csparam period={T}
.tran 2p {tend} 0 20p
