Bank admittance at 2.44 GHz: capacitance at code 0 and code 15, and Q of the switched part

* code 0 and code 15 side by side
Vd0  d0  0 dc {vdd} ac 1
Vd15 d15 0 dc {vdd} ac 1
Vg   g   0 {vgd}
X0   d0  0 0 0 0 0 pa_bank
X15  d15 g g g g 0 pa_bank
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let w = 2*pi*2.44e9
let y0 = -i(vd0)
let y15 = -i(vd15)
* the switched part: code 15 less code 0
let dy = y15 - y0
let cbank0_ff = imag(y0)/w*1e15
let cbank15_ff = imag(y15)/w*1e15
let lsb_ff = (cbank15_ff - cbank0_ff)/15
let unit_q = imag(dy)/real(dy)
print cbank0_ff cbank15_ff lsb_ff unit_q
.endc
.end
