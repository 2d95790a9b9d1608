* Gate networks of the MGTR stage: input load, DC blocks, bias resistors, cascode bypass

.subckt wralin_gaterc rfin gm ga gc nbm nba nbc bypass vss

* INPUT LOAD
* four 400 ohm legs in parallel set the 100 ohm real part at RFIN
xrin1 rfin vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin2 rfin vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin3 rfin vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin4 rfin vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77

* DC BLOCKS
* 4 x 2.3 pF on the main gate and 4 x 2.75 pF on the auxiliary gate hold both gates at one
* division of RFIN at 900 MHz, 20 times the 0.46 and 0.55 pF that the gates present there
xccm1 rfin gm sky130_fd_pr__cap_mim_m3_1 w=33.8 l=33.8
xccm2 rfin gm sky130_fd_pr__cap_mim_m3_1 w=33.8 l=33.8
xccm3 rfin gm sky130_fd_pr__cap_mim_m3_1 w=33.8 l=33.8
xccm4 rfin gm sky130_fd_pr__cap_mim_m3_1 w=33.8 l=33.8
xcca1 rfin ga sky130_fd_pr__cap_mim_m3_1 w=36.93 l=36.93
xcca2 rfin ga sky130_fd_pr__cap_mim_m3_1 w=36.93 l=36.93
xcca3 rfin ga sky130_fd_pr__cap_mim_m3_1 w=36.93 l=36.93
xcca4 rfin ga sky130_fd_pr__cap_mim_m3_1 w=36.93 l=36.93

* GATE BIAS RESISTORS
* far ends nbm, nba and nbc are switched in wralin_gatesw
* 8 kohm against 9.7 pF of block and gate
xrbm nbm gm vss sky130_fd_pr__res_high_po w=0.69 l=16
xrba nba ga vss sky130_fd_pr__res_high_po w=0.69 l=16
xrbc nbc gc vss sky130_fd_pr__res_high_po w=0.69 l=16

* CASCODE BYPASS
* four cells along the cascode gate bus; bottom plates alone form the bypass port, which is
* strapped to the main source fingers one level up
xcb1 gc bypass sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb2 gc bypass sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb3 gc bypass sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb4 gc bypass sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends wralin_gaterc
