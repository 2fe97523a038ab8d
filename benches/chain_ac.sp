Begzeta chain: small-signal capacitance of the switch and of the bank at each code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vvgd vgd 0 {vgd}
Vvlo vlo 0 {vlo}

* the switch alone with its gate held low, drain at vdd
xsw vlo vlo gate_sw d_sw ts_sw vlo vgd 0 pa_switch
Vd_sw d_sw 0 dc {vdd} ac 1

* the bank at every code, bits at vgd, drain at vdd
xbk0 d0 0 0 0 0 0 pa_bank
Vd0 d0 0 dc {vdd} ac 1
xbk1 d1 vgd 0 0 0 0 pa_bank
Vd1 d1 0 dc {vdd} ac 1
xbk2 d2 0 vgd 0 0 0 pa_bank
Vd2 d2 0 dc {vdd} ac 1
xbk3 d3 vgd vgd 0 0 0 pa_bank
Vd3 d3 0 dc {vdd} ac 1
xbk4 d4 0 0 vgd 0 0 pa_bank
Vd4 d4 0 dc {vdd} ac 1
xbk5 d5 vgd 0 vgd 0 0 pa_bank
Vd5 d5 0 dc {vdd} ac 1
xbk6 d6 0 vgd vgd 0 0 pa_bank
Vd6 d6 0 dc {vdd} ac 1
xbk7 d7 vgd vgd vgd 0 0 pa_bank
Vd7 d7 0 dc {vdd} ac 1
xbk8 d8 0 0 0 vgd 0 pa_bank
Vd8 d8 0 dc {vdd} ac 1
xbk9 d9 vgd 0 0 vgd 0 pa_bank
Vd9 d9 0 dc {vdd} ac 1
xbk10 d10 0 vgd 0 vgd 0 pa_bank
Vd10 d10 0 dc {vdd} ac 1
xbk11 d11 vgd vgd 0 vgd 0 pa_bank
Vd11 d11 0 dc {vdd} ac 1
xbk12 d12 0 0 vgd vgd 0 pa_bank
Vd12 d12 0 dc {vdd} ac 1
xbk13 d13 vgd 0 vgd vgd 0 pa_bank
Vd13 d13 0 dc {vdd} ac 1
xbk14 d14 0 vgd vgd vgd 0 pa_bank
Vd14 d14 0 dc {vdd} ac 1
xbk15 d15 vgd vgd vgd vgd 0 pa_bank
Vd15 d15 0 dc {vdd} ac 1

.control
ac lin 1 2.44e9 2.44e9
let w0 = 2*pi*2.44e9
* the admittance seen by each 1 V source: Y = -I
let cd_f = -imag(i(vd_sw))/w0
echo "cd_f $&cd_f" > ac.dat
let cbk = -imag(i(vd0))/w0
let qbk = imag(i(vd0))/real(i(vd0))
echo "cbank_f_0 $&cbk" >> ac.dat
echo "qbank_0 $&qbk" >> ac.dat
let cbk = -imag(i(vd1))/w0
let qbk = imag(i(vd1))/real(i(vd1))
echo "cbank_f_1 $&cbk" >> ac.dat
echo "qbank_1 $&qbk" >> ac.dat
let cbk = -imag(i(vd2))/w0
let qbk = imag(i(vd2))/real(i(vd2))
echo "cbank_f_2 $&cbk" >> ac.dat
echo "qbank_2 $&qbk" >> ac.dat
let cbk = -imag(i(vd3))/w0
let qbk = imag(i(vd3))/real(i(vd3))
echo "cbank_f_3 $&cbk" >> ac.dat
echo "qbank_3 $&qbk" >> ac.dat
let cbk = -imag(i(vd4))/w0
let qbk = imag(i(vd4))/real(i(vd4))
echo "cbank_f_4 $&cbk" >> ac.dat
echo "qbank_4 $&qbk" >> ac.dat
let cbk = -imag(i(vd5))/w0
let qbk = imag(i(vd5))/real(i(vd5))
echo "cbank_f_5 $&cbk" >> ac.dat
echo "qbank_5 $&qbk" >> ac.dat
let cbk = -imag(i(vd6))/w0
let qbk = imag(i(vd6))/real(i(vd6))
echo "cbank_f_6 $&cbk" >> ac.dat
echo "qbank_6 $&qbk" >> ac.dat
let cbk = -imag(i(vd7))/w0
let qbk = imag(i(vd7))/real(i(vd7))
echo "cbank_f_7 $&cbk" >> ac.dat
echo "qbank_7 $&qbk" >> ac.dat
let cbk = -imag(i(vd8))/w0
let qbk = imag(i(vd8))/real(i(vd8))
echo "cbank_f_8 $&cbk" >> ac.dat
echo "qbank_8 $&qbk" >> ac.dat
let cbk = -imag(i(vd9))/w0
let qbk = imag(i(vd9))/real(i(vd9))
echo "cbank_f_9 $&cbk" >> ac.dat
echo "qbank_9 $&qbk" >> ac.dat
let cbk = -imag(i(vd10))/w0
let qbk = imag(i(vd10))/real(i(vd10))
echo "cbank_f_10 $&cbk" >> ac.dat
echo "qbank_10 $&qbk" >> ac.dat
let cbk = -imag(i(vd11))/w0
let qbk = imag(i(vd11))/real(i(vd11))
echo "cbank_f_11 $&cbk" >> ac.dat
echo "qbank_11 $&qbk" >> ac.dat
let cbk = -imag(i(vd12))/w0
let qbk = imag(i(vd12))/real(i(vd12))
echo "cbank_f_12 $&cbk" >> ac.dat
echo "qbank_12 $&qbk" >> ac.dat
let cbk = -imag(i(vd13))/w0
let qbk = imag(i(vd13))/real(i(vd13))
echo "cbank_f_13 $&cbk" >> ac.dat
echo "qbank_13 $&qbk" >> ac.dat
let cbk = -imag(i(vd14))/w0
let qbk = imag(i(vd14))/real(i(vd14))
echo "cbank_f_14 $&cbk" >> ac.dat
echo "qbank_14 $&qbk" >> ac.dat
let cbk = -imag(i(vd15))/w0
let qbk = imag(i(vd15))/real(i(vd15))
echo "cbank_f_15 $&cbk" >> ac.dat
echo "qbank_15 $&qbk" >> ac.dat
.endc
.end
