* Wralin analog top: core, gate switches, replica bias and trim ladder

.include wralin_core.spice
.include wralin_gatesw.spice
.include wralin_bias.spice
.include wralin_trim.spice

.subckt wralin rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd vss strap=1
xcore rfin rfout nbm nba nbc bypass source wralin_core
xsw vbm vba vbc nbm nba nbc bias_en aux_en cas_en vdd vss wralin_gatesw
xbias ibias vbm vbc itrim bias_en vdd vss wralin_bias
xtrim vbm vba itrim t0 t1 t2 t3 t4 bias_en vdd vss wralin_trim

* STRAP ESTIMATES
* 1 nH/mm of strap: 50 um from the bypass cells to the main sources and 100 um of
* source return to the macro's VSS pins. The strap parameter scales both for the stability bench.
lbypass bypass bypass_r {strap*50p}
rbypass bypass_r source 0.2
lreturn source return_r {strap*100p}
rreturn return_r vss 0.3
.ends wralin
