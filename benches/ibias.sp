Wralin ibias: pin voltage at 50 uA, Iq and dVGS against IBIAS at code 16, and the pin's admittance

.include ../cells/wralin.spice
.include board.spice

* SUPPLY AND BIAS CURRENT
* The current source is referred to VDD, so the pin current is counted in the supply current.
vdd vdd 0 {vdd}
iibias vdd ibias dc 50u ac 0

* ENABLES HIGH THROUGH 1 KOHM
renables vdd bias_en 1k
rcas_en vdd cas_en 1k
raux_en vdd aux_en 1k

* TRIM PINS AT CODE 16
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 vdd t4 1k

* MACRO
* The output coil takes its supply through a zero-volt source, which reads the stage current.
xdut rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd 0 wralin
xboard source rfin rfout load coil_supply wralin_board
vcoil vdd coil_supply 0
rsource source 0 50
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
save ibias xdut.vbm xdut.vba vcoil#branch vdd#branch
dc iibias 40u 60u 2.5u
let dvgs = v(xdut.vbm) - v(xdut.vba)
let stage = vcoil#branch
let supply = -vdd#branch
wrdata ibias_sweep.dat ibias stage dvgs supply
alter iibias acmag=1
ac dec 10 100k 1g
wrdata ibias_ac.dat ibias
.endc
.end
