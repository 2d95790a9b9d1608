* Trim ladder: VBA = VBM less ITRIM times the resistance above the selected tap

.subckt wralin_trim vbm vba itrim t0 t1 t2 t3 t4 bias_en vdd vss

* LADDER
* The a3 null moves up the codes with temperature and down with the resistor corner, from near
* code 7 (ff, 85 C, high resistors) to near code 24 (ss, 85 C, 1.62 V), and mismatch adds about
* 3.5 codes either way. 3.4 kohm and 143 ohm steps keep all of it inside codes 4 to 27. At ff_hot
* a second, steep null below the auxiliary device's gm'' peak lies near code 3.
* The offset is 24 legs of the step's own unit in series (3.47 kohm at tt), so that it tracks
* the steps over process and temperature.
xroffset0 vbm offset1 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset1 offset1 offset2 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset2 offset2 offset3 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset3 offset3 offset4 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset4 offset4 offset5 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset5 offset5 offset6 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset6 offset6 offset7 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset7 offset7 offset8 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset8 offset8 offset9 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset9 offset9 offset10 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset10 offset10 offset11 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset11 offset11 offset12 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset12 offset12 offset13 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset13 offset13 offset14 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset14 offset14 offset15 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset15 offset15 offset16 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset16 offset16 offset17 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset17 offset17 offset18 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset18 offset18 offset19 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset19 offset19 offset20 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset20 offset20 offset21 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset21 offset21 offset22 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset22 offset22 offset23 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xroffset23 offset23 tap0 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
* 143 ohm steps give 7.1 mV at 50 uA, 0.39 V at code 31
xrstep0 tap0 tap1 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep1 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep2 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep3 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep4 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep5 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep6 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep7 tap7 tap8 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep8 tap8 tap9 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep9 tap9 tap10 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep10 tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep11 tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep12 tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep13 tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep14 tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep15 tap15 tap16 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep16 tap16 tap17 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep17 tap17 tap18 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep18 tap18 tap19 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep19 tap19 tap20 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep20 tap20 tap21 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep21 tap21 tap22 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep22 tap22 tap23 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep23 tap23 tap24 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep24 tap24 tap25 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep25 tap25 tap26 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep26 tap26 tap27 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep27 tap27 tap28 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep28 tap28 tap29 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep29 tap29 tap30 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
xrstep30 tap30 itrim vss sky130_fd_pr__res_high_po w=5.73 l=1.27

* SELECT DECODE
* Both selects of every bit stay low while bias_en is low. Every nfet of the tree is then open,
* and the pfets, with low gates, sit between nodes that are at VSS in power-down.
xenp bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel0p1 sel0m t0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel0p2 sel0 bias_enb sel0m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel0n1 sel0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel0n2 sel0 bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel0bp1 sel0bm t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel0bp2 sel0b bias_enb sel0bm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel0bn1 sel0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel0bn2 sel0b bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel1p1 sel1m t1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel1p2 sel1 bias_enb sel1m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel1n1 sel1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel1n2 sel1 bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel1bp1 sel1bm t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel1bp2 sel1b bias_enb sel1bm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel1bn1 sel1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel1bn2 sel1b bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel2p1 sel2m t2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel2p2 sel2 bias_enb sel2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel2n1 sel2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel2n2 sel2 bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel2bp1 sel2bm t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel2bp2 sel2b bias_enb sel2bm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel2bn1 sel2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel2bn2 sel2b bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel3p1 sel3m t3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3p2 sel3 bias_enb sel3m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3n1 sel3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel3n2 sel3 bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel3bp1 sel3bm t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3bp2 sel3b bias_enb sel3bm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3bn1 sel3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel3bn2 sel3b bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel4p1 sel4m t4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel4p2 sel4 bias_enb sel4m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel4n1 sel4 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel4n2 sel4 bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel4bp1 sel4bm t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel4bp2 sel4b bias_enb sel4bm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel4bn1 sel4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel4bn2 sel4b bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAP TREE
* Five low-threshold transmission gates in series pass VBA anywhere from 0.55 to 0.85 V at every
* corner. The nfet carries the low taps and the pfet the high ones. At 20 and 60 um the path stays
* under 2.4 kohm at 1.62 V and -40 C with VBA at 0.85 V, where both devices are weakest.
* The nfets are drawn as 4 fingers of 5 um and the pfets as 8 fingers of 7.5 um, so that each
* switch fits the 7 um pitch of the ladder's legs. The drain strips sit between gates and the
* source strips take both ends.
xs0_0n tap0 sel0b level1_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_0p tap0 sel0 level1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_1n tap1 sel0 level1_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_1p tap1 sel0b level1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_2n tap2 sel0b level1_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_2p tap2 sel0 level1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_3n tap3 sel0 level1_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_3p tap3 sel0b level1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_4n tap4 sel0b level1_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_4p tap4 sel0 level1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_5n tap5 sel0 level1_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_5p tap5 sel0b level1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_6n tap6 sel0b level1_3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_6p tap6 sel0 level1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_7n tap7 sel0 level1_3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_7p tap7 sel0b level1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_8n tap8 sel0b level1_4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_8p tap8 sel0 level1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_9n tap9 sel0 level1_4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_9p tap9 sel0b level1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_10n tap10 sel0b level1_5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_10p tap10 sel0 level1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_11n tap11 sel0 level1_5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_11p tap11 sel0b level1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_12n tap12 sel0b level1_6 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_12p tap12 sel0 level1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_13n tap13 sel0 level1_6 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_13p tap13 sel0b level1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_14n tap14 sel0b level1_7 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_14p tap14 sel0 level1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_15n tap15 sel0 level1_7 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_15p tap15 sel0b level1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_16n tap16 sel0b level1_8 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_16p tap16 sel0 level1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_17n tap17 sel0 level1_8 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_17p tap17 sel0b level1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_18n tap18 sel0b level1_9 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_18p tap18 sel0 level1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_19n tap19 sel0 level1_9 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_19p tap19 sel0b level1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_20n tap20 sel0b level1_10 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_20p tap20 sel0 level1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_21n tap21 sel0 level1_10 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_21p tap21 sel0b level1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_22n tap22 sel0b level1_11 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_22p tap22 sel0 level1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_23n tap23 sel0 level1_11 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_23p tap23 sel0b level1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_24n tap24 sel0b level1_12 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_24p tap24 sel0 level1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_25n tap25 sel0 level1_12 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_25p tap25 sel0b level1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_26n tap26 sel0b level1_13 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_26p tap26 sel0 level1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_27n tap27 sel0 level1_13 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_27p tap27 sel0b level1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_28n tap28 sel0b level1_14 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_28p tap28 sel0 level1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_29n tap29 sel0 level1_14 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_29p tap29 sel0b level1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_30n tap30 sel0b level1_15 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_30p tap30 sel0 level1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs0_31n itrim sel0 level1_15 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs0_31p itrim sel0b level1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_0n level1_0 sel1b level2_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_0p level1_0 sel1 level2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_1n level1_1 sel1 level2_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_1p level1_1 sel1b level2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_2n level1_2 sel1b level2_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_2p level1_2 sel1 level2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_3n level1_3 sel1 level2_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_3p level1_3 sel1b level2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_4n level1_4 sel1b level2_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_4p level1_4 sel1 level2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_5n level1_5 sel1 level2_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_5p level1_5 sel1b level2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_6n level1_6 sel1b level2_3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_6p level1_6 sel1 level2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_7n level1_7 sel1 level2_3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_7p level1_7 sel1b level2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_8n level1_8 sel1b level2_4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_8p level1_8 sel1 level2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_9n level1_9 sel1 level2_4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_9p level1_9 sel1b level2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_10n level1_10 sel1b level2_5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_10p level1_10 sel1 level2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_11n level1_11 sel1 level2_5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_11p level1_11 sel1b level2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_12n level1_12 sel1b level2_6 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_12p level1_12 sel1 level2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_13n level1_13 sel1 level2_6 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_13p level1_13 sel1b level2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_14n level1_14 sel1b level2_7 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_14p level1_14 sel1 level2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs1_15n level1_15 sel1 level2_7 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs1_15p level1_15 sel1b level2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs2_0n level2_0 sel2b level3_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs2_0p level2_0 sel2 level3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs2_1n level2_1 sel2 level3_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs2_1p level2_1 sel2b level3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs2_2n level2_2 sel2b level3_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs2_2p level2_2 sel2 level3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs2_3n level2_3 sel2 level3_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs2_3p level2_3 sel2b level3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs2_4n level2_4 sel2b level3_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs2_4p level2_4 sel2 level3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs2_5n level2_5 sel2 level3_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs2_5p level2_5 sel2b level3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs2_6n level2_6 sel2b level3_3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs2_6p level2_6 sel2 level3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs2_7n level2_7 sel2 level3_3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs2_7p level2_7 sel2b level3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs3_0n level3_0 sel3b level4_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs3_0p level3_0 sel3 level4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs3_1n level3_1 sel3 level4_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs3_1p level3_1 sel3b level4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs3_2n level3_2 sel3b level4_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs3_2p level3_2 sel3 level4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs3_3n level3_3 sel3 level4_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs3_3p level3_3 sel3b level4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs4_0n level4_0 sel4b vba vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs4_0p level4_0 sel4 vba vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22
xs4_1n level4_1 sel4 vba vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xs4_1p level4_1 sel4b vba vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=9.9 as=12.075 pd=62.64 ps=78.22

.ends wralin_trim
