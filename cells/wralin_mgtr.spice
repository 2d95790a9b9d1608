* MGTR stage: main and auxiliary nfet_01v8 in parallel under a cascode

.subckt wralin_mgtr d gm ga gc vss

* MAIN DEVICE
* 240 unit fingers of 1.2/0.15 carry 50 uA each at the negative gm'' peak, 12 mA in all
xmain x gm vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=240
+ ad=41.76 as=42.11 pd=357.6 ps=360.6

* AUXILIARY DEVICE
* 312 fingers, 1.3 times the main count: at ff_hot the shared cascode node eats most of the
* margin of the single-finger peak ratio, and 240 fingers never reached the a3 null there
xaux x ga vss vss sky130_fd_pr__nfet_01v8 w=374.4 l=0.15 nf=312
+ ad=54.29 as=54.64 pd=464.9 ps=467.9

* CASCODE
* three times the main width keeps node x low in impedance, so the drain swing moves the
* main and auxiliary devices less, and leaves the main device headroom at 1.62 V
xcas d gc x vss sky130_fd_pr__nfet_01v8 w=864 l=0.15 nf=720
+ ad=125.28 as=125.63 pd=1072.8 ps=1074.3

* OUTPUT DAMPING
* 25 ohm and 1.5 pF load the drain above 3 GHz, where the strap inductance in the cascode
* gate and source return leaves Rollett K below 1, and cost 0.4 dB at 900 MHz; legs of
* 0.51 um, as drawn, because Magic rejects a 0.5 um body (25.4 ohm against 25.3)
xrdamp1 d damp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp2 d damp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp3 d damp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp4 d damp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xcdamp damp vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

.ends wralin_mgtr
