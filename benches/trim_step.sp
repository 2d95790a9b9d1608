Wralin trim step: TRIM moves from one code to another and back while READY is high, codes 13 and 17, then 0 and 31

.include ../cells/wralin.spice
.include ../build/seq/wralin_seq_hd.spice
.include board.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench_supply 0 {vdd}
xibias ibias_source bench_supply wralin_ibias
vibias ibias_source ibias 0

* LOGIC PINS THROUGH 1 KOHM, 100 PS EDGES
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
ven en_s 0 pwl(0 0 200n 0 200.1n {vdd})
vlin lin_s 0 {vdd}
rclk clk_s clk 1k
rrst rst_s rst_n 1k
ren en_s en 1k
rlin lin_s lin_en 1k

* TRIM PINS THROUGH 1 KOHM
* Code code_from until 3 us, code_to until 6 us, then code_from again, with 100 ps edges. The
* zero-volt sources read each pin's current.
.param code_from=13 code_to=17
.func bit(code, index) {floor(code / 2**index) - 2 * floor(code / 2**(index + 1))}
vt0 t0_s 0 pwl(0 {bit(code_from, 0) * vdd} 3u {bit(code_from, 0) * vdd} 3.0001u {bit(code_to, 0) * vdd}
+ 6u {bit(code_to, 0) * vdd} 6.0001u {bit(code_from, 0) * vdd})
vt1 t1_s 0 pwl(0 {bit(code_from, 1) * vdd} 3u {bit(code_from, 1) * vdd} 3.0001u {bit(code_to, 1) * vdd}
+ 6u {bit(code_to, 1) * vdd} 6.0001u {bit(code_from, 1) * vdd})
vt2 t2_s 0 pwl(0 {bit(code_from, 2) * vdd} 3u {bit(code_from, 2) * vdd} 3.0001u {bit(code_to, 2) * vdd}
+ 6u {bit(code_to, 2) * vdd} 6.0001u {bit(code_from, 2) * vdd})
vt3 t3_s 0 pwl(0 {bit(code_from, 3) * vdd} 3u {bit(code_from, 3) * vdd} 3.0001u {bit(code_to, 3) * vdd}
+ 6u {bit(code_to, 3) * vdd} 6.0001u {bit(code_from, 3) * vdd})
vt4 t4_s 0 pwl(0 {bit(code_from, 4) * vdd} 3u {bit(code_from, 4) * vdd} 3.0001u {bit(code_to, 4) * vdd}
+ 6u {bit(code_to, 4) * vdd} 6.0001u {bit(code_from, 4) * vdd})
rt0 t0_s t0_r 1k
rt1 t1_s t1_r 1k
rt2 t2_s t2_r 1k
rt3 t3_s t3_r 1k
rt4 t4_s t4_r 1k
vst0 t0_r t0 0
vst1 t1_r t1 0
vst2 t2_r t2 0
vst3 t3_r t3 0
vst4 t4_r t4 0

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
save ready xdut.xcore.ga xdut.xcore.gm xdut.vbm xdut.vba t0 t1 t2 t3 t4 vst0#branch vst1#branch vst2#branch vst3#branch vst4#branch vdd#branch vibias#branch
tran 1n 9u
let supply = -vdd#branch + vibias#branch
wrdata trim_13_17.dat ready xdut.xcore.ga xdut.xcore.gm xdut.vbm xdut.vba t0 t1 t2 t3 t4 vst0#branch vst1#branch vst2#branch vst3#branch vst4#branch supply
alterparam code_from=0
alterparam code_to=31
reset
save ready xdut.xcore.ga xdut.xcore.gm xdut.vbm xdut.vba t0 t1 t2 t3 t4 vst0#branch vst1#branch vst2#branch vst3#branch vst4#branch vdd#branch vibias#branch
tran 1n 9u
let supply = -vdd#branch + vibias#branch
wrdata trim_0_31.dat ready xdut.xcore.ga xdut.xcore.gm xdut.vbm xdut.vba t0 t1 t2 t3 t4 vst0#branch vst1#branch vst2#branch vst3#branch vst4#branch supply
.endc
.end
