* Gate networks of the MGTR stage: input load, DC blocks, bias resistors, cascode bypass

.subckt wralin_gaterc rfin gm ga gc nbm nba nbc bypass vss

* INPUT LOAD
* four 400 ohm legs in parallel set the 100 ohm real part at RFIN
xrin1 rfin vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin2 rfin vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin3 rfin vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin4 rfin vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77

* DC BLOCKS
* 9.31 pF on the main gate and 10.9 pF on the auxiliary gate hold both gates at one division of
* RFIN at 900 MHz, at about 17 times the gate's own load once drawn. Top plates go on the gates, so
* the bottom plates' substrate capacitance loads RFIN instead. Eight units keep each under the
* kit's 30 um MIM side.
xccm1 gm rfin sky130_fd_pr__cap_mim_m3_1 w=23.97 l=23.97
xccm2 gm rfin sky130_fd_pr__cap_mim_m3_1 w=23.97 l=23.97
xccm3 gm rfin sky130_fd_pr__cap_mim_m3_1 w=23.97 l=23.97
xccm4 gm rfin sky130_fd_pr__cap_mim_m3_1 w=23.97 l=23.97
xccm5 gm rfin sky130_fd_pr__cap_mim_m3_1 w=23.97 l=23.97
xccm6 gm rfin sky130_fd_pr__cap_mim_m3_1 w=23.97 l=23.97
xccm7 gm rfin sky130_fd_pr__cap_mim_m3_1 w=23.97 l=23.97
xccm8 gm rfin sky130_fd_pr__cap_mim_m3_1 w=23.97 l=23.97
xcca1 ga rfin sky130_fd_pr__cap_mim_m3_1 w=25.945 l=25.945
xcca2 ga rfin sky130_fd_pr__cap_mim_m3_1 w=25.945 l=25.945
xcca3 ga rfin sky130_fd_pr__cap_mim_m3_1 w=25.945 l=25.945
xcca4 ga rfin sky130_fd_pr__cap_mim_m3_1 w=25.945 l=25.945
xcca5 ga rfin sky130_fd_pr__cap_mim_m3_1 w=25.945 l=25.945
xcca6 ga rfin sky130_fd_pr__cap_mim_m3_1 w=25.945 l=25.945
xcca7 ga rfin sky130_fd_pr__cap_mim_m3_1 w=25.945 l=25.945
xcca8 ga rfin sky130_fd_pr__cap_mim_m3_1 w=25.945 l=25.945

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
