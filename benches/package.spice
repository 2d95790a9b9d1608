* Package and board around the macro: QFN-16 with an exposed paddle, bond wires, board L-match

* PIN ORDER
* 3 x 3 mm QFN-16, counted anticlockwise from pin 1, four pins a side; bonds couple to their
* neighbours on the same side only
*   left    1 LIN_EN   2 IBIAS   3 RFIN    4 VSS
*   bottom  5 TRIM0    6 TRIM1   7 TRIM2   8 TRIM3
*   right   9 VSS     10 RFOUT  11 VDD    12 TRIM4
*   top    13 READY   14 RST_N  15 EN     16 CLK
*   paddle  VSS, on down-bonds from the macro's VSS pads
* Pins 4 and 9 are VSS beside RFIN and RFOUT. Their bonds carry the RF return next to the signal
* bond, so the mutual coupling cancels part of the loop, and they bypass the paddle's vias.

.subckt wralin_package source load supply ibias_pin t0_pin t1_pin t2_pin t3_pin t4_pin
+ en_pin clk_pin rst_n_pin lin_en_pin ready_pin ground
+ rfin rfout vdd ibias t0 t1 t2 t3 t4 en clk rst_n lin_en ready vss lground=0.2n lpaddle=0.1n coil_q=10

* BOARD MATCH
* The series resistance sets coil_q at 900 MHz, 10 as the specification states it. A better coil
* (Q = 40 for a wire-wound 0402) damps less, so the stability bench holds both. A shunt
* capacitance across each coil puts its self-resonance near 5 GHz. The input coil is 1 nH shorter
* than on the bare board, because the RFIN bond adds the rest.
lboard_in source board_in_r 7n
rboard_in board_in_r rfin_pin {2*3.14159265*900e6*7n/coil_q}
cboard_in source rfin_pin 0.145p
lboard_out supply board_out_r 12n
rboard_out board_out_r rfout_pin {2*3.14159265*900e6*12n/coil_q}
cboard_out supply rfout_pin 0.084p
cblock rfout_pin load 12p

* SIGNAL BONDS
* 1 nH and 0.1 ohm each, from the package pin to the pad on the die, named by pin
lb1 lin_en_pin lin_en_r 1n
lb2 ibias_pin ibias_r 1n
lb3 rfin_pin rfin_r 1n
lb5 t0_pin t0_r 1n
lb6 t1_pin t1_r 1n
lb7 t2_pin t2_r 1n
lb8 t3_pin t3_r 1n
lb10 rfout_pin rfout_r 1n
lb11 supply vdd_r 1n
lb12 t4_pin t4_r 1n
lb13 ready_pin ready_r 1n
lb14 rst_n_pin rst_n_r 1n
lb15 en_pin en_r 1n
lb16 clk_pin clk_r 1n
rb1 lin_en_r lin_en 0.1
rb2 ibias_r ibias 0.1
rb3 rfin_r rfin 0.1
rb5 t0_r t0 0.1
rb6 t1_r t1 0.1
rb7 t2_r t2 0.1
rb8 t3_r t3 0.1
rb10 rfout_r rfout 0.1
rb11 vdd_r vdd 0.1
rb12 t4_r t4 0.1
rb13 ready_r ready 0.1
rb14 rst_n_r rst_n 0.1
rb15 en_r en 0.1
rb16 clk_r clk 0.1

* GROUND BONDS
* pins 4 and 9 to the macro's VSS pads. Each pin has its own via to the board's ground plane,
* taken as twice the paddle's via array.
lb4 vss_pin4 vss_r4 1n
rb4 vss_r4 vss 0.1
lb9 vss_pin9 vss_r9 1n
rb9 vss_r9 vss 0.1
lvia4 vss_pin4 ground {2*lpaddle}
lvia9 vss_pin9 ground {2*lpaddle}

* neighbours on each side
kb1_2 lb1 lb2 0.3
kb2_3 lb2 lb3 0.3
kb3_4 lb3 lb4 0.3
kb5_6 lb5 lb6 0.3
kb6_7 lb6 lb7 0.3
kb7_8 lb7 lb8 0.3
kb9_10 lb9 lb10 0.3
kb10_11 lb10 lb11 0.3
kb11_12 lb11 lb12 0.3
kb13_14 lb13 lb14 0.3
kb14_15 lb14 lb15 0.3
kb15_16 lb15 lb16 0.3

* PADS
* 150 fF from each signal pad to the substrate, which is the macro's VSS
cp1 lin_en vss 150f
cp2 ibias vss 150f
cp3 rfin vss 150f
cp5 t0 vss 150f
cp6 t1 vss 150f
cp7 t2 vss 150f
cp8 t3 vss 150f
cp10 rfout vss 150f
cp11 vdd vss 150f
cp12 t4 vss 150f
cp13 ready vss 150f
cp14 rst_n vss 150f
cp15 en vss 150f
cp16 clk vss 150f

* GROUND DOWN-BONDS
* four down-bonds from the VSS pads to the paddle, neighbours coupled at 0.5
lg1 vss g1 {lground}
lg2 vss g2 {lground}
lg3 vss g3 {lground}
lg4 vss g4 {lground}
rg1 g1 paddle 0.02
rg2 g2 paddle 0.02
rg3 g3 paddle 0.02
rg4 g4 paddle 0.02
kg1_2 lg1 lg2 0.5
kg2_3 lg2 lg3 0.5
kg3_4 lg3 lg4 0.5

* PADDLE TO BOARD GROUND
* The board must have four layers, with a ground plane on the layer below the paddle and an array
* of vias under the paddle, 0.1 nH in all from the paddle to that plane. The stage's K margin is
* held with twice that.
lpaddle paddle paddle_r {lpaddle}
rpaddle paddle_r ground 0.01

.ends wralin_package
