Begzeta model bench: switch, bank, feed and load figures at 2.44 GHz from short block runs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/load.spice

Vvgd vgd 0 {vgd}
Vvlo vlo 0 {vlo}

* switch conduction: pull-up off (gp at vlo), pull-down off, the gate forced, 50 mV across
Vg_hi g_hi 0 {vgd}
Vds_hi d_hi 0 0.05
xsw_hi vlo 0 g_hi d_hi ts_hi vlo vgd 0 pa_switch
Vg_mid g_mid 0 {(0.7 + vgd)/2}
Vds_mid d_mid 0 0.05
xsw_mid vlo 0 g_mid d_mid ts_mid vlo vgd 0 pa_switch
* saturation current at both gates, VDD across
Vds_shi d_shi 0 {vdd}
xsw_shi vlo 0 g_hi d_shi ts_shi vlo vgd 0 pa_switch
Vds_smid d_smid 0 {vdd}
xsw_smid vlo 0 g_mid d_smid ts_smid vlo vgd 0 pa_switch

* gate to drain capacitance with the switch off (drain at vdd) and on (drain at 0 V); the
* difference is the drain's half of the channel. It is read at the drain, since the gate port also
* carries the last stage, whose cascode conducts into the gate node while it is low.
Vg_ov g_ov 0 dc 0
Vd_ov d_ov 0 dc {vdd} ac 1
xsw_ov vlo 0 g_ov d_ov ts_ov vlo vgd 0 pa_switch
Vg_on g_on 0 dc {vgd} ac 1
Vd_on d_on 0 dc 0
xsw_on vlo 0 g_on d_on ts_on vlo vgd 0 pa_switch

* drain capacitance with the gate held low, at 0 V, at vdd and at 3 vdd
xsw_c0 vlo vlo g_c0 d_c0 ts_c0 vlo vgd 0 pa_switch
Vd_c0 d_c0 0 dc 0 ac 1
xsw_c1 vlo vlo g_c1 d_c1 ts_c1 vlo vgd 0 pa_switch
Vd_c1 d_c1 0 dc {vdd} ac 1
xsw_c2 vlo vlo g_c2 d_c2 ts_c2 vlo vgd 0 pa_switch
Vd_c2 d_c2 0 dc {3*vdd} ac 1

* the bank at codes 0, 1 (one unit) and 15, bits at vgd, drain at vdd
xbk0 db0 0 0 0 0 0 pa_bank
Vdb0 db0 0 dc {vdd} ac 1
xbk1 db1 vgd 0 0 0 0 pa_bank
Vdb1 db1 0 dc {vdd} ac 1
xbk15 db15 vgd vgd vgd vgd 0 pa_bank
Vdb15 db15 0 dc {vdd} ac 1

* series branch alone: the feed's supply end left open
xls dls fls outls 0 load
Vdls dls 0 dc 0 ac 1
Rfls fls 0 1e12

* feed and series branch together, the supply end at AC ground; 0.1 V across the feed at DC
xlt dlt flt outlt 0 load
Vdlt dlt 0 dc {vdd - 0.1} ac 1
Vflt flt 0 dc {vdd}

.control
set num_threads=1
op
let ron_ohm = 0.05/(-i(vds_hi))
let rmid_ohm = 0.05/(-i(vds_mid))
let ifeed_a = -i(vflt)
let isat_a = -i(vds_shi)
let isat_mid_a = -i(vds_smid)
let vdd_v = v(d_c1)
echo "vdd_v $&vdd_v" > blocks.dat
echo "ron_ohm $&ron_ohm" >> blocks.dat
echo "ron_mid_ohm $&rmid_ohm" >> blocks.dat
echo "isat_a $&isat_a" >> blocks.dat
echo "isat_mid_a $&isat_mid_a" >> blocks.dat
echo "vgate_mid_v $&v(g_mid)" >> blocks.dat
echo "vgate_high_v $&v(g_hi)" >> blocks.dat
echo "feed_dc_current_a $&ifeed_a" >> blocks.dat

* three points around 2.44 GHz for the series branch's reactance slope
ac lin 3 2.4156e9 2.4644e9
let w0 = 2*pi*2.44e9
let cgd = imag(i(vg_ov)[1])/w0
let cgd_on = imag(i(vd_on)[1])/w0
echo "cgd_f $&cgd" >> blocks.dat
echo "cgd_on_f $&cgd_on" >> blocks.dat
let cd0 = -imag(i(vd_c0)[1])/w0
let cd1 = -imag(i(vd_c1)[1])/w0
let cd2 = -imag(i(vd_c2)[1])/w0
echo "cdrain_zero_f $&cd0" >> blocks.dat
echo "cdrain_f $&cd1" >> blocks.dat
echo "cdrain_high_f $&cd2" >> blocks.dat
let cb0 = -imag(i(vdb0)[1])/w0
let gb0 = -real(i(vdb0)[1])
let cb1 = -imag(i(vdb1)[1])/w0
let gb1 = -real(i(vdb1)[1])
let cb15 = -imag(i(vdb15)[1])/w0
let gb15 = -real(i(vdb15)[1])
echo "cbank0_f $&cb0" >> blocks.dat
echo "gbank0_s $&gb0" >> blocks.dat
echo "cbank1_f $&cb1" >> blocks.dat
echo "gbank1_s $&gb1" >> blocks.dat
echo "cbank15_f $&cb15" >> blocks.dat
echo "gbank15_s $&gb15" >> blocks.dat
* impedance of the series branch at 0.99, 1 and 1.01 f0; the 50 ohm share at f0
let zls = -1/i(vdls)
let rlo = real(zls[0])
let xlo = imag(zls[0])
let rl = real(zls[1])
let xl = imag(zls[1])
let rhi = real(zls[2])
let xhi = imag(zls[2])
let pin = 0.5*real(-i(vdls)[1])
let pant = mag(v(outls)[1])*mag(v(outls)[1])/100
echo "rload_low_ohm $&rlo" >> blocks.dat
echo "xload_low_ohm $&xlo" >> blocks.dat
echo "rload_ohm $&rl" >> blocks.dat
echo "xload_ohm $&xl" >> blocks.dat
echo "rload_high_ohm $&rhi" >> blocks.dat
echo "xload_high_ohm $&xhi" >> blocks.dat
echo "pload_in_w $&pin" >> blocks.dat
echo "pload_antenna_w $&pant" >> blocks.dat
* the feed's admittance: both branches less the series branch
let yfeed = -i(vdlt)[1] + i(vdls)[1]
let gf = real(yfeed)
let bf = imag(yfeed)
echo "gfeed_s $&gf" >> blocks.dat
echo "bfeed_s $&bf" >> blocks.dat
.endc
.end
