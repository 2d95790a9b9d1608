* wralin_core, extracted by Magic
.subckt wralin_core rfin rfout nbm nba nbc bypass vss
X0 xstage_x gm vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=240 ad=47.52 as=47.52 pd=367.2 ps=367.2
X2 rfout gc xstage_x vss sky130_fd_pr__nfet_01v8 w=864 l=0.15 nf=720 ad=142.56 as=145.344 pd=1101.6 ps=1125.44
X16 xstage_x ga vss vss sky130_fd_pr__nfet_01v8 w=374.4 l=0.15 nf=312 ad=61.776 as=61.776 pd=477.36 ps=477.36
X25 vss vss vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=12 ad=3.42 as=116.136 pd=27.3 ps=899.16
X174 gm rfin_inner sky130_fd_pr__cap_mim_m3_1 l=26.31 w=26.31
X235 gc bypass sky130_fd_pr__cap_mim_m3_1 l=29 w=16.7
X247 ga rfin_inner sky130_fd_pr__cap_mim_m3_1 l=27.9 w=27.9
Cw17 gc rfout 6.53265e-14
Cw19 gc xstage_x 5.60838e-14
Cw33 rfout xstage_x 2.2427e-13
Cw35 vss xstage_x 2.3301e-13
.ends wralin_core

.subckt wralin rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd vss strap=1
xcore rfin rfout nbm nba nbc bypass core_vss wralin_core
rstrips core_vss source 0.26
lreturn source return_r {strap*100p}
rreturn return_r vss 0.3
.ends wralin
