Resonant gate study: the 1000 um switch with a Q = 15 inductor across its gate, at ss_hot
* A study, not the IP: the gate's charge is returned by a parallel inductor to a bias at vgd/2
* (resonating with the gate at f0) and an ideal sine current source makes up the tank's loss. The
* load is the RF-choke class E of benches/load.spice with ideal elements of the same Q.
.lib cornerMOShv.lib mos_ss
.temp 85
.param vdd=0.72 vgd=1.5 f0=2.44e9 w0={2*3.14159265*f0}
* gate tank: 1.7 nH resonates ~2.5 pF of gate (switch, Miller, wiring); Q = 15 as a parallel loss
.param lg=1.7n cx=0.8p ig=13m
.param rt=8.5 lf={10*rt/w0} ls={3.5*rt/w0} cs={1/(w0*rt)} qm={sqrt(50/rt-1)}
.param lm={qm*rt/w0} cp={qm/(50*w0)}

Vdd vdd 0 {vdd}
Vb vb 0 {vgd/2}
Lg vb gate {lg}
Rg vb gate {15*w0*lg}
Ig 0 gate sin(0 {ig} {f0})
XM1 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM2 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM3 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM4 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM5 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM6 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM7 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM8 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM9 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
XM10 d gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=12
* choke, bank at its ZVS point, resonator with X = 2.5 Rt, L-match, 50 ohm
Rdc vdd f1 {w0*lf/45}
Lf f1 d {lf}
Rpf vdd d {1.5*15*w0*lf}
Cx d 0 {cx}
Cs d s1 {cs}
Ls s1 s2 {ls}
Rs s2 n1 {w0*ls/15}
Lm n1 m1 {lm}
Rm m1 n2 {w0*lm/15}
Cp n2 0 {cp}
Rl n2 0 50
.options method=gear reltol=1e-4
.control
set num_threads=1
let per = 1/2.44e9
let ig_amp = 13m
let tstop = 120*per
let t0 = 100*per
tran 1p $&tstop 0 2p
linearize
fourier 2.44e9 v(n2)
meas tran idd avg i(vdd) from=$&t0 to=$&tstop
let pg = v(gate)*ig_amp*sin(2*pi*2.44e9*time)
let pb = -v(vb)*i(vb)
meas tran pig avg pg from=$&t0 to=$&tstop
meas tran pvb avg pb from=$&t0 to=$&tstop
meas tran gmin min v(gate) from=$&t0 to=$&tstop
meas tran gmax max v(gate) from=$&t0 to=$&tstop
meas tran vmax max v(d) from=$&t0 to=$&tstop
let tt = time
let sel = tt ge t0
let fs = mean(sel)
let ca = mean(sel*v(n2)*cos(2*pi*2.44e9*tt))*2/fs
let sa = mean(sel*v(n2)*sin(2*pi*2.44e9*tt))*2/fs
let pout_mw = (ca*ca+sa*sa)/100*1e3
let pdrain_mw = -idd*0.72*1e3
let pgate_mw = (pig+pvb)*1e3
let pout_dbm = 10*log10(pout_mw)
let drain_eff_pct = 100*pout_mw/pdrain_mw
let eff_pct = 100*pout_mw/(pdrain_mw+pgate_mw)
print pout_dbm pout_mw pdrain_mw pgate_mw drain_eff_pct eff_pct gmin gmax vmax
.endc
.end
