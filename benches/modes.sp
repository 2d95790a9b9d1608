Wralin modes: supply current in power-down with CLK running and stopped, in the bias step, active with LIN_EN high and low, and active with CLK stopped

.include ../cells/wralin.spice
.include ../build/seq/wralin_seq_hd.spice
.include board.spice

* SUPPLIES
* IBIAS comes from its own supply as in the wake bench, and its pin current is counted
vdd vdd 0 {vdd}
vbench bench_supply 0 {vdd}
xibias ibias_source bench_supply wralin_ibias
vibias ibias_source ibias 0

* CLK
* Runs to 2 us, stops until 4 us, and runs again to 9.5 us. Every stop and start falls in the low
* phase, so the gated clock keeps its 100 ps edges.
vclkraw clk_raw 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
bclk clk_s 0 v=((time < 2u) || (time >= 4u && time < 9.5u)) ? v(clk_raw) : 0
rclk clk_s clk 1k

* LOGIC PINS THROUGH 1 KOHM, 100 PS EDGES
* EN rises at 3.6 us with CLK stopped and falls at 11 us with CLK stopped; LIN_EN falls at 7.5 us
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
ven en_s 0 pwl(0 0 3.6u 0 3.6001u {vdd} 11u {vdd} 11.0001u 0)
vlin lin_s 0 pwl(0 {vdd} 7.5u {vdd} 7.5001u 0)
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
save clk en lin_en bias_en cas_en aux_en ready vdd#branch vibias#branch
tran 1n 11.5u
let supply = -vdd#branch + vibias#branch
wrdata modes_code0.dat clk en lin_en bias_en cas_en aux_en ready supply
alterparam trim_level=1
reset
save clk en lin_en bias_en cas_en aux_en ready vdd#branch vibias#branch
tran 1n 11.5u
let supply = -vdd#branch + vibias#branch
wrdata modes_code31.dat clk en lin_en bias_en cas_en aux_en ready supply
.endc
.end
