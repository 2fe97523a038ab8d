* Stimulus, core and load of the chain runs

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/begzeta.spice
.include $ROOT/benches/load.spice

.include f0.param
.param T={1/f0}

* supplies of the IP (counted) and of the bench (not counted)
Vvdd  vdd  0 {vdd}
Vvlo  vlo  0 {vlo}
Vvgd  vgd  0 {vgd}
Vvlob vlob 0 {vlo}

* LO: a synthesizer output with 30 ps edges, 50 ohm source, squared by a kit buffer
Vlosrc lo_s 0 pulse(0 {vlo} 0 30p 30p {T/2-30p} {T})
Rlosrc lo_s lo_r 50
xlobuf lo lo_r vlob 0 sg13g2_buf_4

* clk = LO/16, phase-locked to LO, 100 ohm source, kit buffer
Vclksrc clk_s 0 pulse(0 {vlo} {T/4} 50p 50p {8*T-50p} {16*T})
Rclksrc clk_s clk_r 100
xclkbuf clk clk_r vlob 0 sg13g2_buf_1

* burst enable after 10 idle LO cycles, 100 ohm, kit buffer
Ven  en_s 0 pwl(0 0 {10*T} 0 {10*T+50p} {vlo})
Ren  en_s en_r 100
xenbuf en en_r vlob 0 sg13g2_buf_1

xtop lo clk en code0 code1 code2 code3 drain vdd cmp vlo vgd 0 begzeta
xload drain vdd out 0 load
