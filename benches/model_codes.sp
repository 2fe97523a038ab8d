Begzeta model bench: the Verilog-A model at codes 4, 8 and 12
.include ../model_params.spice

Vvdd vdd 0 {vdd}
Vhi hi 0 1.2
* code 4
N4 0 hi 0 0 vdd pout4 eff4 deff4 von4 begzeta
* code 8
N8 hi 0 0 0 vdd pout8 eff8 deff8 von8 begzeta
* code 12
N12 hi hi 0 0 vdd pout12 eff12 deff12 von12 begzeta

.control
pre_osdi ../begzeta.osdi
set num_threads=1
op
echo "pout_dbm_4 $&v(pout4)" > model.dat
echo "eff_pct_4 $&v(eff4)" >> model.dat
echo "deff_pct_4 $&v(deff4)" >> model.dat
echo "von_pct_4 $&v(von4)" >> model.dat
echo "pout_dbm_8 $&v(pout8)" >> model.dat
echo "eff_pct_8 $&v(eff8)" >> model.dat
echo "deff_pct_8 $&v(deff8)" >> model.dat
echo "von_pct_8 $&v(von8)" >> model.dat
echo "pout_dbm_12 $&v(pout12)" >> model.dat
echo "eff_pct_12 $&v(eff12)" >> model.dat
echo "deff_pct_12 $&v(deff12)" >> model.dat
echo "von_pct_12 $&v(von12)" >> model.dat
.endc
.end
