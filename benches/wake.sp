Wralin wake: sequencer as kit cells and the analog macro, enable toggled with CLK running and no RF, at trim codes 0 and 31

.include ../cells/wralin.spice
.include ../build/seq/wralin_seq_hd.spice
.include board.spice

* SUPPLIES
* IBIAS gets its own supply, so the bench's reference diode stays out of the macro's current
vdd vdd 0 {vdd}
vbench bench_supply 0 {vdd}
xibias ibias_source bench_supply wralin_ibias
vibias ibias_source ibias 0

* LOGIC PINS THROUGH 1 KOHM, 100 PS EDGES
* EN stays high for 4 us, so the last microsecond before it falls shows a final Iq
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
ven en_s 0 pwl(0 0 200n 0 200.1n {vdd} 4.2u {vdd} 4.2001u 0)
vlin lin_s 0 {vdd}
rclk clk_s clk 1k
rrst rst_s rst_n 1k
ren en_s en 1k
rlin lin_s lin_en 1k

* TRIM PINS
* all low for code 0, all high for code 31
.param trim_level=0
vtrim trim_s 0 {trim_level*vdd}
rt0 trim_s t0 1k
rt1 trim_s t1 1k
rt2 trim_s t2 1k
rt3 trim_s t3 1k
rt4 trim_s t4 1k

* MACRO
xseq clk rst_n en lin_en bias_en cas_en aux_en ready vdd 0 wralin_seq_hd
xdut rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd 0 wralin
cwready ready 0 20f

* BOARD WITHOUT RF
xboard source rfin rfout load vdd wralin_board
rsource source 0 50
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
save en ready vdd#branch vibias#branch
tran 1n 6.2u
let supply = -vdd#branch + vibias#branch
wrdata wake_code0.dat en ready supply
alterparam trim_level=1
reset
save en ready vdd#branch vibias#branch
tran 1n 6.2u
let supply = -vdd#branch + vibias#branch
wrdata wake_code31.dat en ready supply
.endc
.end
