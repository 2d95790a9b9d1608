* Gate bias switches: series switch from each bias node and a pull-down on the resistor's far end

.subckt wralin_gatesw vbm vba vbc nbm nba nbc bias_en aux_en cas_en vdd vss

* ENABLE INVERTERS
xbiasp bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xbiasn bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.155 as=0.155 pd=1.62 ps=1.62
xauxp aux_enb aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xauxn aux_enb aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.155 as=0.155 pd=1.62 ps=1.62
xcasp cas_enb cas_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xcasn cas_enb cas_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.155 as=0.155 pd=1.62 ps=1.62

* MAIN GATE BIAS
* Low-threshold transmission gates keep each path under 0.8 kohm at 1.62 V and -40 C, where a
* standard-threshold gate hardly conducts at 1 V. In power-down both sides of every switch sit
* at VSS, so the low thresholds cost no leakage.
* At VBM = 0.85 V and ss, 1.62 V, -40 C both devices are near threshold: 12 and 24 um gave
* 1.09 kohm, and 24 and 48 um give 0.51 kohm. The fingers are 6 um on every path.
xsmn vbm bias_en nbm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4
+ ad=5.70 as=3.96 pd=37.90 ps=25.32
xsmp vbm bias_enb nbm vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8
+ ad=9.66 as=7.92 pd=63.22 ps=50.64
xpdm nbm bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

* AUXILIARY GATE BIAS
* the main path's devices, since VBA reaches VBM's 0.85 V at the top of its range
xsan vba aux_en nba vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4
+ ad=5.70 as=3.96 pd=37.90 ps=25.32
xsap vba aux_enb nba vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8
+ ad=9.66 as=7.92 pd=63.22 ps=50.64
xpda nba aux_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

* CASCODE GATE BIAS
* VBC is 1.2 to 1.4 V, so a pfet alone passes it with its gate at VSS. VBC comes from its own
* stack in the bias block, so the charge that the bypass draws here never reaches VBM.
* At VBC = 1.2 V the well sits up to 0.6 V above the source, and 4 um gave 1.87 kohm at tt;
* 24 um gives 0.29 to 0.32 kohm at the three corners.
xscp vbc cas_enb nbc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4
+ ad=5.70 as=3.96 pd=37.90 ps=25.32
xpdc nbc cas_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

.ends wralin_gatesw
