Wralin gate switches: on resistance of the three bias paths, and their leakage in power-down

.include ../cells/wralin_gatesw.spice

* The same test current is drawn from every n-side port through current-controlled sources, so
* one DC sweep gives every path's slope. The tolerances are tight because 1 uA leaves drops of
* well under 1 mV.
.options reltol=1e-7 vntol=1e-12 abstol=1e-16

vdd vdd 0 {vdd}
itest 0 test dc 0
vsense test 0 dc 0

* ENABLED, LOW BIAS LEVELS
xlow vbm_low vba_low vbc_low nbm_low nba_low nbc_low vdd vdd vdd vdd 0 wralin_gatesw
vbm_low vbm_low 0 dc 0.85
vba_low vba_low 0 dc 0.55
vbc_low vbc_low 0 dc 1.2
fbm_low nbm_low 0 vsense 1
fba_low nba_low 0 vsense 1
fbc_low nbc_low 0 vsense 1

* ENABLED, HIGH BIAS LEVELS
xhigh vbm_high vba_high vbc_high nbm_high nba_high nbc_high vdd vdd vdd vdd 0 wralin_gatesw
vbm_high vbm_high 0 dc 0.85
vba_high vba_high 0 dc 0.85
vbc_high vbc_high 0 dc 1.4
fbm_high nbm_high 0 vsense 1
fba_high nba_high 0 vsense 1
fbc_high nbc_high 0 vsense 1

* POWER-DOWN
* enables and bias inputs at vss, as the bias block leaves them, on a supply of its own
xoff 0 0 0 nbm_off nba_off nbc_off 0 0 0 vdd_off 0 wralin_gatesw
vdd_off vdd_off 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc itest 0 1u 0.25u
let supply_off = -vdd_off#branch
let leak_low = -(vbm_low#branch + vba_low#branch + vbc_low#branch)
let leak_high = -(vbm_high#branch + vba_high#branch + vbc_high#branch)
wrdata gatesw_ron.dat vbm_low nbm_low vba_low nba_low vbc_low nbc_low vbm_high nbm_high vba_high nba_high vbc_high nbc_high supply_off leak_low leak_high
.endc
.end
