* Replica bias: IBIAS mirrored into a two-finger replica of the main device and cascode, its own
* copy of IBIAS for the trim ladder, and the cascode gate bias

.subckt wralin_bias ibias vbm vbc itrim bias_en cas_en reps boosts vdd vss

* ENABLE LOGIC
xbiasp bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.165 pd=2.62 ps=1.33
xbiasn bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.155 as=0.155 pd=1.62 ps=1.62
xcasp cas_enb cas_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xcasn cas_enb cas_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.155 as=0.155 pd=1.62 ps=1.62
* boost_b is low only in the bias step, between BIAS_EN and CAS_EN
xboostp1 boost_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.165 pd=2.62 ps=1.33
xboostp2 boost_b cas_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xboostn1 boost_b bias_en boostn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xboostn2 boostn cas_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

* MIRROR INPUT
* IBIAS crosses 4 kohm onto a long-channel diode at about 0.85 V, so the pin sits near 1.05 V,
* well inside the board source's headroom. Each nfet of the mirror opens at its source in
* power-down, with switches scaled to its current so that their drops match. The pin then rises
* to the board's supply and no pull-down fights the bench source.
* Every mirror nfet is drawn in 2.5 um fingers at l = 2, the kit's 2 to 3 um bin, interleaved in
* one row with the diode, and each source switch has one 1 um finger for each of its fingers.
xrin ibias nref vss sky130_fd_pr__res_high_po w=0.69 l=8
xnref nref nref nrefs vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=1.65 as=3.1 pd=11.32 ps=22.48
xsnref nrefs bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.66 as=0.66 pd=5.32 ps=5.32

* PFET REFERENCE
* Half of IBIAS sets the pfet unit of 25 uA. The cascode, gated from the pin, holds the mirror's
* drain near 0.4 V whatever VDD is. The nfet is wider than half the diode to get back the 8% that
* a drain 0.45 V below the diode's costs it. Drawn as two 2.61 um fingers, 5.22 um gives the
* replica 102.4 uA at tt as one 5.4 um finger did, and 100 to 105 uA over the corners (98 to
* 107 uA before).
* Every pfet unit is two 8 um fingers, interleaved with the reference in one row, and every
* cascode alike in a second row.
xcpref vbpc ibias nprefd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.65 as=2.375 pd=11.32 ps=16.9
xnpref nprefd nref nprefs vss sky130_fd_pr__nfet_01v8 w=5.22 l=2 nf=2 ad=0.8613 as=1.6182 pd=5.88 ps=11.68
xsnpref nprefs bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.33 as=0.33 pd=2.66 ps=2.66
xpref vbpm vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.64 as=4.96 pd=16.66 ps=33.24
xprefc vbpc vcp vbpm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.64 as=4.96 pd=16.66 ps=33.24
xvbpup vbpc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

* PFET CASCODE GATE
* A quarter-size diode at half the unit current sets vcp one overdrive below the cascodes'
* gates, so every mirror pfet keeps about 0.15 V and the VBM feed stays saturated at 1.62 V.
xncp vcp nref ncps vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.775 as=0.775 pd=5.62 ps=5.62
xsncp ncps bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.165 pd=2.62 ps=1.33
xpcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.62 as=0.62 pd=4.62 ps=4.62

* VBM FEED AND LADDER SINK
* six cascoded units source 150 uA into VBM: 100 uA for the replica and ITRIM for the ladder,
* which a unit of the nfet input mirror sinks again at the foot, so the replica carries 2 x IBIAS
xpvbm vbmm vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=12 ad=15.84 as=29.76 pd=99.96 ps=199.44
xpvbmc vbm vcp vbmm vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.84 as=29.76 pd=99.96 ps=199.44
* The foot sits between 0.51 V (whole ladder, ff_hot) and 0.72 V (mid-code, ss_cold). Drawn in
* 2.5 um fingers, 10.3 um read 2.2% high at mid-code at ss_cold. 10.24 um reads 1.6% high there
* and keeps ITRIM with the whole ladder within 0.5% of the single 10.3 um finger's, so the trim
* codes stay where the ladder was set.
xntrim itrim nref ntrims vss sky130_fd_pr__nfet_01v8 w=10.24 l=2 nf=4 ad=1.69 as=3.174 pd=11.56 ps=22.96
xsntrim ntrims bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.66 as=0.805 pd=5.32 ps=6.61

* REPLICA STACK
* two unit fingers of the main device under six of the cascode, the density of M3 at 50 uA a
* main finger, so the main device carries 120 x the replica current
xrepcas vbm vbcr repx vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=6 ad=1.188 as=1.188 pd=9.18 ps=9.18
xrepmain repx vbm reps vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.396 as=0.396 pd=3.06 ps=3.06
* The replica's source strips are drawn like the stage's. The capacitance-only extraction drops
* their resistance, so the level above carries it and ties reps to the main device's source bar.
xvbmpd vbm bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.165 pd=2.62 ps=1.33

* CASCODE GATES
* Each stack is a diode at the cascode's density over a resistor, so a cascode gate sits at VGS3
* plus the resistor's drop and the main drain x is that drop, 0.64 V at tt. The feed pfets leave
* saturation at 1.62 V, so x then follows VDD down (0.54 V at ss_cold); the replica's drain follows
* alike. With x at 0.44 V the stage lost 4.9 dB of IMD3 at tt. The replica's own stack keeps VBM
* still while the main stack charges the cascode's bypass when CAS_EN rises.
xpvbcr vbcr vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.48 as=2.48 pd=16.62 ps=16.62
xcasdr vbcr vbcr vbcrs vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.372 as=0.372 pd=3.02 ps=3.02
xrvbcr1 vbcrs vbcr2 vss sky130_fd_pr__res_high_po w=0.69 l=35
xrvbcr2 vbcr2 vbcr3 vss sky130_fd_pr__res_high_po w=0.69 l=35
xrvbcr3 vbcr3 vss vss sky130_fd_pr__res_high_po w=0.69 l=35
xvbcrpd vbcr bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.165 pd=2.62 ps=1.33
* 37.5 uA delivers the bypass's 7 pC in 0.2 us
xpvbc vbc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=7.44 as=7.44 pd=49.86 ps=49.86
xcasd vbc vbc vbcs vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=3 ad=0.768 as=0.768 pd=6.08 ps=6.08
xrvbc vbcs vss vss sky130_fd_pr__res_high_po w=0.69 l=35
xvbcpd vbc bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

* CHARGE PATH
* In the bias step four more units and a second replica of the same cells are switched onto
* VBM. The charge for the DC blocks then comes at 250 uA, and VBM keeps its level because the
* added current and fingers stay in the replica's ratio.
xpboost boostm vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=10.56 as=19.84 pd=66.64 ps=132.96
xpboostc boostd vcp boostm vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=10.56 as=19.84 pd=66.64 ps=132.96
xsboost boostd boost_b vbm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.48 as=2.48 pd=16.62 ps=16.62
xsboostrep vbm boost_b boostrd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=3 ad=5.12 as=5.12 pd=33.28 ps=33.28
xboostcas boostrd vbcr boostx vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=6 ad=1.188 as=1.188 pd=9.18 ps=9.18
xboostmain boostx vbm boosts vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.396 as=0.396 pd=3.06 ps=3.06

.ends wralin_bias
