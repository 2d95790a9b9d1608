Wralin core division: main and auxiliary gate divisions of RFIN at 900 MHz, biased as in the macro

.include ../cells/wralin_core.spice

* SUPPLY AND GATE BIAS
vdd vdd 0 {vdd}
vnbm nbm 0 0.93         $ main gate near its gm'' peak
vnba nba 0 0.63         $ auxiliary gate 0.3 V below the main gate
vnbc nbc 0 1.3          $ cascode gate

* STAGE
* the bypass port is strapped to the sources one level up
xdut rfin rfout nbm nba nbc 0 0 wralin_core
lfeed vdd rfout 100n    $ drain choke, far above the 900 MHz load
cout rfout out 100p
rload out 0 50

* 50 OHM SOURCE THROUGH ITS BOND COIL
vsrc src 0 dc 0 ac 1
rsrc src pad 50
lbond pad rfin 1n

.control
set num_threads=1
save rfin xdut.gm xdut.ga
op
ac lin 1 900meg 900meg
let k_main = mag(v(xdut.gm)/v(rfin))
let k_aux = mag(v(xdut.ga)/v(rfin))
let division_error_pct = abs(k_main/k_aux - 1) * 100
print k_main
print k_aux
print division_error_pct
.endc
.end
