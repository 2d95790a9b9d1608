* four fingers of one device, two flipped, a second gate, a dummy and the parasitics
.subckt pair d g1 g2 s b
X0 d g1 s b sky130_fd_pr__nfet_01v8 ad=0.198 pd=1.53 as=0.372 ps=3.02 w=1.2 l=0.15
X1 s g1 d b sky130_fd_pr__nfet_01v8 ad=0.198 pd=1.53 as=0.198 ps=1.53 w=1.2 l=0.15
X2 d g1 s b sky130_fd_pr__nfet_01v8 ad=0.198 pd=1.53 as=0.198 ps=1.53 w=1.2 l=0.15
X3 s g1 d b sky130_fd_pr__nfet_01v8 ad=0.198 pd=1.53
+ as=0.198 ps=1.53 w=1.2 l=0.15
X4 d g2 s b sky130_fd_pr__nfet_01v8 ad=0.198 pd=1.53 as=0.198 ps=1.53 w=1.2 l=0.15
X5 b b b b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1.2 l=0.15
X6 g1 d b sky130_fd_pr__res_high_po_0p69 l=16
X7 g2 s sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw0 d s 1.5e-15
Cw1 g1 b 2e-16
.ends pair
