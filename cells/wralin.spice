* Wralin analog top: core, gate switches, replica bias and trim ladder

.include wralin_core.spice
.include wralin_gatesw.spice
.include wralin_bias.spice
.include wralin_trim.spice

.subckt wralin rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd vss strap=1
xcore rfin rfout nbm nba nbc bypass core_vss wralin_core
xsw vbm vba vbc nbm nba nbc bias_en aux_en cas_en vdd_bias vss wralin_gatesw
xbias ibias vbm vbc itrim bias_en cas_en reps boosts vdd_bias vss wralin_bias
xtrim vbm vba itrim t0 t1 t2 t3 t4 bias_en vdd_bias vss wralin_trim

* BIAS SUPPLY
* The drawn bias, trim and switch blocks hold 0.87 pF from VDD to VSS, mostly n-well. Straight on
* VDD it tuned the VDD bond against the paddle's ground and took the packaged K to 0.93 at tt.
* 33 ohm of metal 1, about sqrt(L/C) of the 1 nH bond, damps that branch and drops under 10 mV.
rbiassupply vdd vdd_bias sky130_fd_pr__res_generic_m1 w=0.3 l=79.2

* STRAP AND STRIP ESTIMATES
* 1 nH/mm of strap. The layout script prints 28 um and 0.23 ohm for the bypass loop, from the
* cascode gate buses through the plates on both sides to the metal 4 return plane, and 15 um from
* the sources to the core's vss port. The route on to the macro's VSS pads is not drawn yet and
* keeps its estimate, 100 um in all. The strap parameter scales both for the stability benches.
* The capacitance-only extraction drops every strip's resistance. The core script prints 0.26 ohm
* for the stage's source strips and the bias script 35.0 ohm for the two strips and via stack of
* each replica, which are drawn like the stage's and end on its source bar.
* stage strips, no temperature coefficient
rstrips core_vss source 0.26
* replica strips, no temperature coefficient
rrepstrips reps source 35.0
* charge-path replica strips, no temperature coefficient
rbooststrips boosts source 35.0
* The seam between the bypass plane and the vss plate is closed by a metal 4 resistor of 1 ohm,
* which damps the bypass loop. Without it the packaged stage keeps a band near 20 GHz where it can
* still give power gain, with K only 0.009 above 1. Its 6.4 um add to the loop's 28 um.
lbypass bypass bypass_r {strap*34p}
rbypass bypass_r bypass_seam 0.23
rseam bypass_seam source sky130_fd_pr__res_generic_m4 w=0.3 l=6.38
lreturn source return_r {strap*100p}
rreturn return_r vss 0.3

* ROUTES BETWEEN BLOCKS
* The macro is not assembled yet, so the bias routes between the drawn blocks keep estimates at
* 0.1 fF/um of metal 2: 300 um for VBM and VBC, 200 um for VBA and 100 um from each switch to its
* gate resistor.
cvbm vbm vss 30f
cvbc vbc vss 30f
cvba vba vss 20f
cnbm nbm vss 10f
cnba nba vss 10f
cnbc nbc vss 10f
.ends wralin
