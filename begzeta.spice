* Begzeta top: the leaf cells, the bank-bit shifters and estimated wire loads between the cells
* that are not drawn yet (benches include this file; signoff supplies the cells)
.subckt begzeta lo clk en c0 c1 c2 c3 drain vdd cmp vlo vgd vss
* gate path
xdrv  lo en gp nd vlo vss driver
xsw   gp nd gate drain ts vlo vgd vss pa_switch
* shunt bank on the drain, bits at vgd level
xbank drain b0 b1 b2 b3 vss pa_bank
* bank-bit shifters
xlsb0 c0 b0 vlo vgd vss bankshift
xlsb1 c1 b1 vlo vgd vss bankshift
xlsb2 c2 b2 vlo vgd vss bankshift
xlsb3 c3 b3 vlo vgd vss bankshift
* turn-on voltage comparator: its window opens as nd falls and closes on ts, the sensed gate
xcmp  drain vdd ts nd clk cmp vlo vgd vss comparator
* estimated wire loads: route length x ~0.1 fF/um for a 1-2 um track over substrate; pa_switch and
* pa_bank are drawn, so their straps (gate, drain, bank bits) come from extraction
* gp: ~100 um wide track to the last stage's pull-up gates
xcw_gp    gp vss cparasitic c=20f
* nd: ~100 um wide track to the last stage's pull-down, and the comparator's branch
xcw_nd    nd vss cparasitic c=10f
* clk: ~100 um from the top's pin to the comparator's latch
xcw_clk  clk vss cparasitic c=8f
* ts: ~50 um from the gate sense to the comparator's window gate
xcw_ts  ts vss cparasitic c=5f
* cmp: ~100 um to the logic
xcw_cmp cmp vss cparasitic c=8f
.ends begzeta
