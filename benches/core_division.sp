Wralin core division: main and auxiliary gate divisions of RFIN at 900 MHz over the 32 trim codes

.include ../cells/wralin.spice
.include board.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* SUPPLY, BIAS AND STATIC PINS
vdd vdd 0 {vdd}
xibias ibias vdd wralin_ibias
venable enable 0 {vdd}
rbias_en enable bias_en 1k
rcas_en enable cas_en 1k
raux_en enable aux_en 1k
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

* MACRO ON ITS BOARD, 50 OHM SOURCE AND LOAD
xdut rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd 0 wralin
vsrc src 0 dc 0 ac 1
rsrc src source 50
xboard source rfin rfout load vdd wralin_board
rload load 0 50

.control
set num_threads=1
save rfin xdut.xcore.rfin_inner xdut.xcore.gm xdut.xcore.ga xdut.nbm xdut.nba

* CODE SWEEP
* The bias vectors are made before the first analysis, so that they live in the const plot and
* keep their values across the op and ac plots of every code.
let worst_error = 0
let worst_code = 0
let worst_vbm = 0
let worst_vba = 0
let worst_k_main = 0
let worst_k_aux = 0
let least_ratio_main = 1e6
let least_ratio_aux = 1e6
let vbm = 0
let vba = 0
let code = 0
while code < 32
  let bit = code - 2 * floor(code / 2)
  alterparam bit0 = $&bit
  let bit = floor(code / 2) - 2 * floor(code / 4)
  alterparam bit1 = $&bit
  let bit = floor(code / 4) - 2 * floor(code / 8)
  alterparam bit2 = $&bit
  let bit = floor(code / 8) - 2 * floor(code / 16)
  alterparam bit3 = $&bit
  let bit = floor(code / 16)
  alterparam bit4 = $&bit
  reset
  op
  let vbm = v(xdut.nbm)
  let vba = v(xdut.nba)
  ac lin 1 900meg 900meg
  let k_main = mag(v(xdut.xcore.gm) / v(rfin))
  let k_aux = mag(v(xdut.xcore.ga) / v(rfin))
  let error = abs(k_main / k_aux - 1) * 100
  let inner_main = mag(v(xdut.xcore.gm) / v(xdut.xcore.rfin_inner))
  let inner_aux = mag(v(xdut.xcore.ga) / v(xdut.xcore.rfin_inner))
  let ratio_main = inner_main / (1 - inner_main)
  let ratio_aux = inner_aux / (1 - inner_aux)
  echo "code $&code: k_main $&k_main k_aux $&k_aux error $&error % ratio $&ratio_main $&ratio_aux nbm $&vbm nba $&vba"
  if ratio_main < least_ratio_main
    let least_ratio_main = ratio_main
  end
  if ratio_aux < least_ratio_aux
    let least_ratio_aux = ratio_aux
  end
  if error > worst_error
    let worst_error = error
    let worst_code = code
    let worst_vbm = vbm
    let worst_vba = vba
    let worst_k_main = k_main
    let worst_k_aux = k_aux
  end
  let code = code + 1
end

* FIGURES
let division_error_pct = worst_error
let division_worst_code = worst_code
let division_worst_vbm = worst_vbm
let division_worst_vba = worst_vba
print division_error_pct
print division_worst_code
print division_worst_vbm
print division_worst_vba
print worst_k_main
print worst_k_aux
print least_ratio_main
print least_ratio_aux
.endc
.end
