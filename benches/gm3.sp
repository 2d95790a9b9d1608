Wralin gm3: unit finger of nfet_01v8 swept at the stage's drain voltage

.include corner.spice

.param wunit=1.2

vg g 0 0
vd d 0 {vds}
xunit d g 0 0 sky130_fd_pr__nfet_01v8 w={wunit} l=0.15 nf=1
+ ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58}

.control
set wr_singlescale
set wr_vecnames
dc vg 0.3 1.4 1m
let id = -i(vd)
wrdata gm3.dat id
.endc
.end
