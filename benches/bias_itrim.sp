Wralin bias ITRIM: the ladder current at the itrim port against IBIAS

.include ../cells/wralin_bias.spice

* SUPPLY AND ENABLES
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vcas_en cas_en 0 {vdd}

* IBIAS FROM THE BOARD
iibias vdd ibias_feed 50u
vibias ibias_feed ibias 0

* REPLICA STRIPS
* the layout script's replica_source_ohm and boost_source_ohm
rreps reps reps_return 35.0
vreps reps_return 0 0
rboosts boosts 0 35.0

* LADDER AT MID-CODE
* 3.4 kohm offset and 16 steps of 143 ohm, with the port current read in series
rladder vbm foot 5688
vitrim foot itrim 0

xdut ibias vbm vbc itrim bias_en cas_en reps boosts vdd 0 wralin_bias

.control
set num_threads=1
op
let itrim_ua = i(vitrim) * 1e6
let ibias_ua = i(vibias) * 1e6
let itrim_error_pct = 100 * abs(itrim_ua / ibias_ua - 1)
let vbm_v = v(vbm)
let vbc_v = v(vbc)
let itrim_v = v(itrim)
echo "itrim_ua = $&itrim_ua"
echo "ibias_ua = $&ibias_ua"
echo "itrim_error_pct = $&itrim_error_pct"
echo "vbm_v = $&vbm_v"
echo "vbc_v = $&vbc_v"
echo "itrim_v = $&itrim_v"
let irep_ua = i(vreps) * 1e6
echo "irep_ua = $&irep_ua"
.endc

.end
