Wralin sparam: S-parameters from 0.1 to 10 GHz at codes 0, 16 and 31 and in bypass, straps at twice their estimate

.include ../cells/wralin.spice
.include board.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 lin=1

* SUPPLY, BIAS AND STATIC PINS
vdd vdd 0 {vdd}
xibias ibias vdd wralin_ibias
venable enable 0 {vdd}
vlin lin_s 0 {vdd*lin}
rbias_en enable bias_en 1k
rcas_en enable cas_en 1k
raux_en lin_s aux_en 1k
vt0 t0_s 0 {vdd*bit0}
vt1 t1_s 0 {vdd*bit1}
vt2 t2_s 0 {vdd*bit2}
vt3 t3_s 0 {vdd*bit3}
vt4 t4_s 0 {vdd*bit4}
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
rt4 t4_s t4 1k

* MACRO BETWEEN TWO 50 OHM PORTS
xdut rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd 0 wralin strap=2
xboard port1 rfin rfout port2 vdd wralin_board
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50
sp lin 991 100meg 10g
wrs2p code0.s2p
alterparam bit4=1
reset
sp lin 991 100meg 10g
wrs2p code16.s2p
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
sp lin 991 100meg 10g
wrs2p code31.s2p
alterparam lin=0
reset
sp lin 991 100meg 10g
wrs2p bypass.s2p
.endc
.end
