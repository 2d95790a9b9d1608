Wralin pin charge: the sequencer as kit cells with each logic pin ramped from 0 to VDD and back in 0.2 ns

.include ../build/seq/wralin_seq_hd.spice

* SUPPLY
vdd vdd 0 {vdd}

* RAMPS
* One pin at a time, up and down, through zero-volt sources that read the pin current. RST_N
* stays high and EN low between ramps, so no ramp moves any state but its own.
vclk clk_s 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
ven en_s 0 pwl(0 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
vrst rst_s 0 pwl(0 {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd})
vlin lin_s 0 pwl(0 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0)
vsclk clk_s clk 0
vsen en_s en 0
vsrst rst_s rst_n 0
vslin lin_s lin_en 0

* SEQUENCER
xseq clk rst_n en lin_en bias_en cas_en aux_en ready vdd 0 wralin_seq_hd
cwready ready 0 20f

.control
set wr_singlescale
set wr_vecnames
save clk en rst_n lin_en vsclk#branch vsen#branch vsrst#branch vslin#branch
tran 10p 170n
wrdata charge.dat clk en rst_n lin_en vsclk#branch vsen#branch vsrst#branch vslin#branch
.endc
.end
