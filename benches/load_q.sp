Load network inductors: Q at 2.44 GHz and DC resistance of each inductor model
.include $ROOT/benches/load.spice
xres  nr  0 ind_series l=1.94n
xmat  nm  0 ind_series l=1.225n
xfeed nf  0 ind_feed l=5.54n
* 1 A ac into each model, so Z = V
Ir 0 nr dc 0 ac 1
Im 0 nm dc 0 ac 1
If 0 nf dc 1 ac 1
.control
set num_threads=1
op
* w*L/45 = 1.89 ohm expected
let rdc_feed_ohm = v(nf)/1
print rdc_feed_ohm
ac lin 1 2.44e9 2.44e9
let q_resonator = imag(v(nr))/real(v(nr))
let q_match = imag(v(nm))/real(v(nm))
let q_feed = imag(v(nf))/real(v(nf))
let l_feed_nh = imag(v(nf))/(2*pi*2.44e9)*1e9
print q_resonator q_match q_feed l_feed_nh
.endc
.end
