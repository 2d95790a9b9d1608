* Gate bias switches: series switch from each bias node and a pull-down on the resistor's far end

.subckt wralin_gatesw vbm vba vbc nbm nba nbc bias_en aux_en cas_en vdd vss

* ENABLE INVERTERS
xbiasp bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasn bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xauxp aux_enb aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xauxn aux_enb aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcasp cas_enb cas_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasn cas_enb cas_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MAIN GATE BIAS
* Low-threshold transmission gates keep each path under 0.8 kohm at 1.62 V and -40 C, where a
* standard-threshold gate hardly conducts at 1 V. In power-down both sides of every switch sit
* at VSS, so the low thresholds cost no leakage.
xsmn vbm bias_en nbm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsmp vbm bias_enb nbm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpdm nbm bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AUXILIARY GATE BIAS
xsan vba aux_en nba vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsap vba aux_enb nba vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpda nba aux_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE GATE BIAS
* VBC is 1.2 to 1.4 V, so a pfet alone passes it with its gate at VSS. VBC comes from its own
* stack in the bias block, so the charge that the bypass draws here never reaches VBM.
xscp vbc cas_enb nbc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdc nbc cas_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
* the switches sit beside the core, each on a short strap to its resistor
cwbm nbm vss 10f
cwba nba vss 10f
cwbc nbc vss 10f

.ends wralin_gatesw
