Wralin pin rules: the sequencer as kit cells under LIN_EN changes, a CLK stop, RST_N with CLK stopped and EN dips

.include ../build/seq/wralin_seq_hd.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLK
* Runs to 4.5 us and again from 5.5 us. Both moves fall in the low phase, and both lie past the end
* of the dip runs.
vclkraw clk_raw 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
bclk clk_s 0 v=((time < 4.5u) || (time >= 5.5u)) ? v(clk_raw) : 0
rclk clk_s clk 1k

* EN
* High from 0.1 us, with a dip of dip_ps from 1998 ns when READY is high, 12 ns before a CLK edge.
* Edges are 20 ps, so the dip's width is taken at half supply. No dip in the first run.
.param dip_ps=0 dip_start=1998n dip_depth={vdd * (dip_ps > 0)} dip_flat={max(dip_ps - 20, 1) * 1p}
ven en_s 0 pwl(0 0 100n 0 100.1n {vdd} {dip_start} {vdd} {dip_start + 20p} {vdd - dip_depth}
+ {dip_start + 20p + dip_flat} {vdd - dip_depth} {dip_start + 40p + dip_flat} {vdd})
ren en_s en 1k

* RST_N
* a 10 ns low at 5 us, with CLK stopped
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd} 5u {vdd} 5.0001u 0 5.01u 0 5.0101u {vdd})
rrst rst_s rst_n 1k

* LIN_EN
* Falls at 2.5 us, 21 ns after a CLK edge, and rises at 2.8 us, 9 ns after one. It stays high in the
* dip runs, so that any move of an output there is the dip's.
.param lin_low={vdd * (dip_ps > 0)}
vlin lin_s 0 pwl(0 {vdd} 2.5u {vdd} 2.5001u {lin_low} 2.8u {lin_low} 2.8001u {vdd})
rlin lin_s lin_en 1k

* SEQUENCER
xseq clk rst_n en lin_en bias_en cas_en aux_en ready vdd 0 wralin_seq_hd
cwready ready 0 20f

.control
set wr_singlescale
set wr_vecnames

* RULES
save clk en rst_n lin_en bias_en cas_en aux_en ready
tran 1n 7.3u
wrdata rules.dat clk en rst_n lin_en bias_en cas_en aux_en ready

* EN DIPS
foreach width 50 100 150 200 300 500 1000 2000
alterparam dip_ps=$width
reset
save clk en bias_en cas_en aux_en ready
tran 1n 3.7u
set name = dip_{$width}.dat
wrdata $name clk en bias_en cas_en aux_en ready
end
.endc
.end
