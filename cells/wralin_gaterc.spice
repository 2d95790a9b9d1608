* Gate networks of the MGTR stage: input series resistor and load, DC blocks, bias resistors, cascode bypass

.subckt wralin_gaterc rfin rfin_inner gm ga gc nbm nba nbc bypass vss

* INPUT SERIES RESISTOR
* 8.5 ohm between the pad and the input node keeps the input lossy where the package's bond
* wires would leave Rollett K below 1. Without it, K in the package fell to 0.85 near 10 GHz; it
* costs 0.5 dB of gain. A 0.51 um leg is 102 ohm, mostly its heads, so twelve legs in parallel make
* the 8.5 ohm. Legs of 0.51 um, as in the output damping, because Magic rejects a 0.5 um body.
xrser1 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser2 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser3 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser4 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser5 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser6 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser7 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser8 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser9 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser10 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser11 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrser12 rfin rfin_inner vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* INPUT LOAD
* four 400 ohm legs in parallel set the 100 ohm real part at the input node
xrin1 rfin_inner vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin2 rfin_inner vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin3 rfin_inner vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xrin4 rfin_inner vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77

* DC BLOCKS
* 16.9 pF on the main gate and 18.9 pF on the auxiliary gate hold both gates at one division of
* RFIN at 900 MHz over all trim codes, at about 25 to 35 times each gate's whole load once
* drawn. The auxiliary gate capacitance follows the code, and the larger the blocks, the less
* that moves the division. Top plates go on the gates, so the bottom plates' substrate
* capacitance loads the input node instead. Twelve units keep each under the kit's 30 um MIM side.
xccm1 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm2 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm3 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm4 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm5 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm6 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm7 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm8 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm9 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm10 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm11 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xccm12 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xcca1 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca2 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca3 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca4 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca5 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca6 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca7 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca8 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca9 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca10 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca11 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xcca12 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9

* GATE BIAS RESISTORS
* far ends nbm, nba and nbc are switched in wralin_gatesw
* 4 kohm against about 17 pF of block and gate, so the auxiliary gate's whole path settles
* within 2 % of Iq in 1.46 us at ss_cold; 8 kohm took 1.93 us with the larger blocks
xrbm nbm gm vss sky130_fd_pr__res_high_po w=0.69 l=8
xrba nba ga vss sky130_fd_pr__res_high_po w=0.69 l=8
xrbc nbc gc vss sky130_fd_pr__res_high_po w=0.69 l=8

* CASCODE BYPASS
* 3.9 pF in four cells, two beside each side of the cascode rows, whose top plates reach over the
* cascode gate ties and take them up on stacked vias along their whole length. The bottom plates
* alone form the bypass port. A metal 4 plane over the cascode rows joins them and stops 0.4 um
* short of the vss plate over the main rows, and the level above closes that seam.
xcb1 gc bypass sky130_fd_pr__cap_mim_m3_1 w=16.7 l=29
xcb2 gc bypass sky130_fd_pr__cap_mim_m3_1 w=16.7 l=29
xcb3 gc bypass sky130_fd_pr__cap_mim_m3_1 w=16.7 l=29
xcb4 gc bypass sky130_fd_pr__cap_mim_m3_1 w=16.7 l=29

.ends wralin_gaterc
