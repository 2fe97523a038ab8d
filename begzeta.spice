* Begzeta top: the gate-drive and switching core of the 2.4 GHz class-E stage (not a cell).
* Wires the leaf cells of cells/ and the four bank-bit level shifters, with estimated wire loads
* (the kit's cparasitic) on the nets between cells until those cells are drawn. Benches .include
* this file; signoff supplies the leaf cells.
*
* Ports
*   lo        LO, CMOS at vlo level (2.44 GHz)        en     burst enable, vlo level; low holds the switch off
*   clk       LO/16 at vlo level (the search's clock; the comparator decides once per clk cycle)
*   c0..c3    bank code bits from the search, vlo      drain  switch drain (to the load network's feed and resonator)
*   vdd       drain supply at its pin (threshold)     cmp    comparator decision, vlo level (1: turn-on voltage below 8 % of vdd)
*   vlo vgd   LO-domain and gate-drive rails          vss    ground
.subckt begzeta lo clk en c0 c1 c2 c3 drain vdd cmp vlo vgd vss
* gate path: lo AND en -> the driver's LV tapers (vlo) -> the last stage's HV pull-up gate (gp) and
* cascoded pull-down (nd) in pa_switch -> gate; gp also -> the comparator, which makes its sampling
* window from it
xdrv  lo en gp nd vlo vss driver
xsw   gp nd gate drain ts vlo vgd vss pa_switch
* shunt capacitor bank on the drain, bits at vgd level
xbank drain b0 b1 b2 b3 vss pa_bank
* bank-bit level shifters: four repeated instances of the static shifter (the bits are static within
* a step)
xlsb0 c0 b0 vlo vgd vss bankshift
xlsb1 c1 b1 vlo vgd vss bankshift
xlsb2 c2 b2 vlo vgd vss bankshift
xlsb3 c3 b3 vlo vgd vss bankshift
* turn-on voltage comparator: samples drain at each turn-on against 8 % of vdd, decides once per clk cycle
xcmp  drain vdd ts nd clk cmp vlo vgd vss comparator
* Estimated wire loads (kit cparasitic), replaced by extraction once the cells are drawn.
* Each is a route length times ~0.1 fF/um for a 1-2 um wide metal track over substrate.
* gp: ~100 um, wide track from the driver to the last stage's pull-up gates, and ~100 um of narrow
* branch to the comparator's delay line
xcw_gp    gp vss cparasitic c=20f
* nd: ~100 um, wide track from the driver to the last stage's pull-down
xcw_nd    nd vss cparasitic c=10f
* gate: ~150 um of wide strap feeding the fingers of the 1000 um switch
xcw_gate  gate vss cparasitic c=20f
* clk: ~100 um from the top's pin to the comparator's latch
xcw_clk  clk vss cparasitic c=8f
* drain: ~150 um of wide strap from the switch to the bank and the pad
xcw_drain drain vss cparasitic c=20f
* ts: ~50 um from the gate sense to the comparator's window gate
xcw_ts  ts vss cparasitic c=5f
* cmp: ~100 um to the logic
xcw_cmp cmp vss cparasitic c=8f
.ends begzeta
