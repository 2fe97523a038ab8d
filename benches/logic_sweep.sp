Turn-on voltage of the Verilog-A model at every code, one parameter set
* run folder: point.inc (.param vdd, the model card bzm) and begzeta.osdi
.include point.inc

.param vlo=1.2
Vvdd vdd 0 {vdd}
Vhi hi 0 {vlo}

* code k: bits b3 b2 b1 b0 of k, each at vlo or 0
N0  0  0  0  0  vdd p0  e0  d0  von0  bzm
N1  0  0  0  hi vdd p1  e1  d1  von1  bzm
N2  0  0  hi 0  vdd p2  e2  d2  von2  bzm
N3  0  0  hi hi vdd p3  e3  d3  von3  bzm
N4  0  hi 0  0  vdd p4  e4  d4  von4  bzm
N5  0  hi 0  hi vdd p5  e5  d5  von5  bzm
N6  0  hi hi 0  vdd p6  e6  d6  von6  bzm
N7  0  hi hi hi vdd p7  e7  d7  von7  bzm
N8  hi 0  0  0  vdd p8  e8  d8  von8  bzm
N9  hi 0  0  hi vdd p9  e9  d9  von9  bzm
N10 hi 0  hi 0  vdd p10 e10 d10 von10 bzm
N11 hi 0  hi hi vdd p11 e11 d11 von11 bzm
N12 hi hi 0  0  vdd p12 e12 d12 von12 bzm
N13 hi hi 0  hi vdd p13 e13 d13 von13 bzm
N14 hi hi hi 0  vdd p14 e14 d14 von14 bzm
N15 hi hi hi hi vdd p15 e15 d15 von15 bzm

.control
set num_threads=1
pre_osdi begzeta.osdi
op
print v(von0) v(von1) v(von2) v(von3) v(von4) v(von5) v(von6) v(von7)
print v(von8) v(von9) v(von10) v(von11) v(von12) v(von13) v(von14) v(von15)
.endc
.end
