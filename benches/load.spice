* Load network of the class-E stage (outside the core), for the benches

* The kit has no inductor model for ngspice: each inductor is an ideal L with the loss of a spiral
* of Q = 15 at 2.44 GHz (w = 1.5331e10 rad/s; netlist expressions have no pi).
* resonator and match: series w*L/Q
.subckt ind_series a b l=1n
L1 a m {l}
R1 m b {1.5331e10*l/15}
.ends ind_series

* feed: it carries the drain's DC current, so its DC resistance is a series w*L/(3Q) (a spiral's DC
* resistance is about a third of its 2.44 GHz resistance) and the rest of its loss a parallel
* 1.5*Q*w*L; Q is then 15 at 2.44 GHz. A series w*L/Q would put the RF loss in the DC path.
.subckt ind_feed a b l=1n
R1 a m {1.5331e10*l/45}
L1 m b {l}
R2 a b {1.5*15*1.5331e10*l}
.ends ind_feed

* RF-choke class E, Rt = 8.5 ohm at the drain side, excess reactance X = 2.5 Rt (load study)
.subckt load drain vdd out vss
* choke: w*L = 10 Rt, 5.54 nH (1.89 ohm DC)
xlf vdd drain ind_feed l=5.54n
* series resonator: the capacitor's reactance Rt (7.67 pF, cap_cmim 71.5 um square), the inductor's
* 3.5 Rt (1.94 nH), so 2.5 Rt is left over
xcs drain s1 cap_cmim w=71.5u l=71.5u
xls s1 s2 ind_series l=1.94n
* low-pass L-match 8.5 -> 50 ohm, Qm = 2.21: 1.225 nH series, 2.88 pF shunt (cap_cmim 43.8 um square)
xlm s2 out ind_series l=1.225n
xcp out vss cap_cmim w=43.8u l=43.8u
* antenna port
Rant out vss 50
.ends load
