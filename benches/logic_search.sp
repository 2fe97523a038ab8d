Trim search through d_cosim around the Verilog-A model of the stage
* run folder: point.inc (.param vdd and the model card bzm), case.inc (start and the comparator
* that drives the search), begzeta_search.vvp (the compiled search) and begzeta.osdi
.include point.inc
.include case.inc

.param vlo=1.2
.param tlo=410p
.param tclk={16*tlo}
.param tlate={120*tlo}
.param tflip={96*tlo}

* rails and the stage
Vvdd vdd 0 {vdd}
Vvlo vlo 0 {vlo}
Nstage b3 b2 b1 b0 vdd pout eff deff von bzm
Rpout pout 0 1meg
Reff eff 0 1meg
Rdeff deff 0 1meg
Rvon von 0 1meg

* LO and clk are event-driven: a gated ring on a 410 ps LO (2.439 GHz, every edge on the 1 ps
* grid) divided by 16, so the analog solver only steps where the code moves
Vrun run 0 pwl(0 0 1n 0 1.01n {vlo})
Vrst rst_s 0 pwl(0 0 {3*tclk} 0 {3*tclk+50p} {vlo})
aanalog [run rst_s start_s] [d_run d_rst d_start] to_logic
.model to_logic adc_bridge(in_low={vlo/2} in_high={vlo/2} rise_delay=20p fall_delay=20p)
alo [d_run d_lo] d_lo ring
.model ring d_nand(rise_delay={tlo/2} fall_delay={tlo/2})
aclk d_lo d_clk clk_div
.model clk_div d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=20p fall_delay=20p)

* the comparator: the model's turn-on voltage against 8 % of VDD, decided at each LO rising edge
Bmargin margin 0 V = 8 - v(von)
Rmargin margin 0 1meg
abelow [margin] [d_below] to_below
.model to_below adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
asample d_below d_lo d_zero d_zero d_cmp_now d_cmp_now_n sampler
.model sampler d_dff(clk_delay=50p set_delay=50p reset_delay=50p)

* late: each decision reaches the search 120 LO cycles after the comparator took it
alate d_cmp_now d_cmp_late late
.model late d_buffer(rise_delay={tlate} fall_delay={tlate})

* flip: for 96 LO cycles after every code change the comparator reads the other way, then flips
* once to its decision
adc3 d_c3 d_c3_old flip_delay
adc2 d_c2 d_c2_old flip_delay
adc1 d_c1 d_c1_old flip_delay
adc0 d_c0 d_c0_old flip_delay
.model flip_delay d_buffer(rise_delay={tflip} fall_delay={tflip})
ax3 [d_c3 d_c3_old] d_x3 xor
ax2 [d_c2 d_c2_old] d_x2 xor
ax1 [d_c1 d_c1_old] d_x1 xor
ax0 [d_c0 d_c0_old] d_x0 xor
achanged [d_x3 d_x2 d_x1 d_x0] d_changed or
aflip [d_cmp_now d_changed] d_cmp_flip xor
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)

* the search: din = {force_code[3:0], force_en, cmp, start, rst_n, clk}, dout = {done, code[3:0]}
acosim [d_zero d_zero d_zero d_zero d_zero d_cmp d_start d_rst d_clk]
+      [d_done d_c3 d_c2 d_c1 d_c0] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["begzeta_search.vvp"] delay=100p
azero d_zero zero
.model zero d_pulldown

* code pins to the bank bits, and done
aanalog_out [d_c3 d_c2 d_c1 d_c0 d_done d_cmp] [b3 b2 b1 b0 done cmp] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vlo} out_undef={vlo/2} t_rise=20p t_fall=20p)

.tran 5n {tstop}

.control
set num_threads=1
pre_osdi begzeta.osdi
run
set wr_singlescale
set wr_vecnames
wrdata search.dat v(start_s) v(done) v(b3) v(b2) v(b1) v(b0) v(cmp) v(von)
.endc
.end
