* Replica bias: IBIAS mirrored into a two-finger replica of the main device and cascode, its own
* copy of IBIAS for the trim ladder, and the cascode gate bias

.subckt wralin_bias ibias vbm vbc itrim bias_en cas_en reps boosts vdd vss

* ENABLE LOGIC
xbiasp bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasn bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcasp cas_enb cas_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasn cas_enb cas_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* boost_b is low only in the bias step, between BIAS_EN and CAS_EN
xboostp1 boost_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboostp2 boost_b cas_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboostn1 boost_b bias_en boostn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboostn2 boostn cas_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR INPUT
* IBIAS crosses 4 kohm onto a long-channel diode at about 0.85 V, so the pin sits near 1.05 V,
* well inside the board source's headroom. Each nfet of the mirror opens at its source in
* power-down, with switches scaled to its current so that their drops match. The pin then rises
* to the board's supply and no pull-down fights the bench source.
xrin ibias nref vss sky130_fd_pr__res_high_po w=0.69 l=8
xnref nref nref nrefs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsnref nrefs bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PFET REFERENCE
* Half of IBIAS sets the pfet unit of 25 uA. The cascode, gated from the pin, holds the mirror's
* drain near 0.4 V whatever VDD is. At 5.4 um the mirror gets back the 8% that a drain 0.45 V
* below the diode's costs it.
xcpref vbpc ibias nprefd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnpref nprefd nref nprefs vss sky130_fd_pr__nfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
xsnpref nprefs bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref vbpm vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprefc vbpc vcp vbpm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvbpup vbpc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PFET CASCODE GATE
* A quarter-size diode at half the unit current sets vcp one overdrive below the cascodes'
* gates, so every mirror pfet keeps about 0.15 V and the VBM feed stays saturated at 1.62 V.
xncp vcp nref ncps vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsncp ncps bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBM FEED AND LADDER SINK
* six cascoded units source 150 uA into VBM: 100 uA for the replica and ITRIM for the ladder,
* which a unit of the nfet input mirror sinks again at the foot, so the replica carries 2 x IBIAS
xpvbm vbmm vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=13.92 as=16.24 pd=110.32 ps=128.9
xpvbmc vbm vcp vbmm vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=6 ad=13.92 as=16.24 pd=110.32 ps=128.9
* 10.3 um for the same reason at the ladder foot's 0.55 V
xntrim itrim nref ntrims vss sky130_fd_pr__nfet_01v8 w=10.3 l=2 ad=2.987 as=2.987 pd=21.18 ps=21.18
xsntrim ntrims bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REPLICA STACK
* two unit fingers of the main device under six of the cascode, the density of M3 at 50 uA a
* main finger, so the main device carries 120 x the replica current
xrepcas vbm vbcr repx vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=6 ad=1.044 as=1.218 pd=10.08 ps=12.18
xrepmain repx vbm reps vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=3.58 ps=6.56
* The replica's source strips are drawn like the stage's, so they are left to the level above
* with the stage's own, which carries both and ties them to the main device's source bar.
xvbmpd vbm bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE GATES
* Each stack is a diode at the cascode's density over a resistor, so a cascode gate sits at VGS3
* plus the resistor's drop and the main drain x is that drop, 0.64 V at tt. The feed pfets leave
* saturation at 1.62 V, so x then follows VDD down (0.54 V at ss_cold); the replica's drain follows
* alike. With x at 0.44 V the stage lost 4.9 dB of IMD3 at tt. The replica's own stack keeps VBM
* still while the main stack charges the cascode's bypass when CAS_EN rises.
xpvbcr vbcr vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasdr vbcr vbcr vbcrs vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrvbcr1 vbcrs vbcr2 vss sky130_fd_pr__res_high_po w=0.69 l=35
xrvbcr2 vbcr2 vbcr3 vss sky130_fd_pr__res_high_po w=0.69 l=35
xrvbcr3 vbcr3 vss vss sky130_fd_pr__res_high_po w=0.69 l=35
xvbcrpd vbcr bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 37.5 uA delivers the bypass's 7 pC in 0.2 us
xpvbc vbc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=6.96 pd=25.58 ps=51.16
xcasd vbc vbc vbcs vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=3 ad=0.522 as=0.696 pd=5.38 ps=7.16
xrvbc vbcs vss vss sky130_fd_pr__res_high_po w=0.69 l=35
xvbcpd vbc bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHARGE PATH
* In the bias step four more units and a second replica of the same cells are switched onto
* VBM. The charge for the DC blocks then comes at 250 uA, and VBM keeps its level because the
* added current and fingers stay in the replica's ratio.
xpboost boostm vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=4 ad=9.28 as=13.92 pd=73.16 ps=110.32
xpboostc boostd vcp boostm vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=73.16 ps=110.32
xsboost boostd boost_b vbm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsboostrep vbm boost_b boostrd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xboostcas boostrd vbcr boostx vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=6 ad=1.044 as=1.218 pd=10.08 ps=12.18
xboostmain boostx vbm boosts vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=3.58 ps=6.56

* ESTIMATED WIRE LOADS
cwbm vbm vss 30f
cwbc vbc vss 30f
cwbcr vbcr vss 10f

.ends wralin_bias
