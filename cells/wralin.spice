* Wralin analog top: core, gate switches, replica bias and trim ladder

.include wralin_core.spice
.include wralin_gatesw.spice
.include wralin_bias.spice
.include wralin_trim.spice

.subckt wralin rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd vss strap=1
xcore rfin rfout nbm nba nbc bypass source wralin_core
xsw vbm vba vbc nbm nba nbc bias_en aux_en cas_en vdd vss wralin_gatesw
xbias ibias vbm vbc itrim bias_en cas_en vdd vss wralin_bias
xtrim vbm vba itrim t0 t1 t2 t3 t4 bias_en vdd vss wralin_trim

* STRAP ESTIMATES
* 1 nH/mm of strap. The layout script prints 47 um from the bypass cells to the main sources and
* 15 um from the sources to the core's vss port; the route on to the macro's VSS pins is not
* drawn yet and keeps its estimate, 100 um in all. The strap parameter scales both for sparam.
lbypass bypass bypass_r {strap*47p}
rbypass bypass_r source 0.2
lreturn source return_r {strap*100p}
rreturn return_r vss 0.3
.ends wralin
