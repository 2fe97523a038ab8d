* The trim search through XSPICE's d_cosim running Icarus, between kit buffers on vlo

* bridge thresholds at vlo/2, where the kit buffers in front of them switch; edges and delays of
* 20 ps (a kit buffer's edge) in place of XSPICE's 1 ns defaults, 100 ps out of the logic
* (a kit flip-flop's clock-to-output)
* ngspice lowercases every netlist line, quoted strings included, so the compiled search is found
* by a lower-case link in the run folder, made from the including deck's control block:
*   shell ln -sf $ROOT/build/rtl/begzeta_search_cosim.vvp begzeta_search.vvp
* a missing .vvp makes d_cosim only warn, so the measure checks that done rose
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt search_cosim clk rst_n start cmp force_en fc0 fc1 fc2 fc3 code0 code1 code2 code3 done vlo vss
* inputs: kit buffers, then adc_bridges
xbi_clk   b_clk   clk      vlo vss sg13g2_buf_1
xbi_rst   b_rst   rst_n    vlo vss sg13g2_buf_1
xbi_start b_start start    vlo vss sg13g2_buf_1
xbi_cmp   b_cmp   cmp      vlo vss sg13g2_buf_1
xbi_fen   b_fen   force_en vlo vss sg13g2_buf_1
xbi_fc0   b_fc0   fc0      vlo vss sg13g2_buf_1
xbi_fc1   b_fc1   fc1      vlo vss sg13g2_buf_1
xbi_fc2   b_fc2   fc2      vlo vss sg13g2_buf_1
xbi_fc3   b_fc3   fc3      vlo vss sg13g2_buf_1
aadc [b_fc3 b_fc2 b_fc1 b_fc0 b_fen b_cmp b_start b_rst b_clk]
+    [d_fc3 d_fc2 d_fc1 d_fc0 d_fen d_cmp d_start d_rst d_clk] search_in
.model search_in adc_bridge(in_low={vlo/2} in_high={vlo/2} rise_delay=20p fall_delay=20p)

* the search: din = {force_code[3:0], force_en, cmp, start, rst_n, clk}, dout = {done, code[3:0]}
acosim [d_fc3 d_fc2 d_fc1 d_fc0 d_fen d_cmp d_start d_rst d_clk] [d_done d_c3 d_c2 d_c1 d_c0] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["begzeta_search.vvp"] delay=100p

* outputs: dac_bridges, then kit buffers on vlo to the pins
adac [d_c0 d_c1 d_c2 d_c3 d_done] [a_c0 a_c1 a_c2 a_c3 a_done] search_out
.model search_out dac_bridge(out_low=0 out_high={vlo} out_undef={vlo/2} t_rise=20p t_fall=20p)
xbo_c0   code0 a_c0   vlo vss sg13g2_buf_1
xbo_c1   code1 a_c1   vlo vss sg13g2_buf_1
xbo_c2   code2 a_c2   vlo vss sg13g2_buf_1
xbo_c3   code3 a_c3   vlo vss sg13g2_buf_1
xbo_done done  a_done vlo vss sg13g2_buf_1
.ends search_cosim
