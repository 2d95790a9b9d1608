Wralin trim ladder steps: (V(vbm) - V(vba))/I(itrim) over the 32 codes, the trim block alone

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
venable bias_en 0 {vdd}

* LADDER FEED
* VBM is held at 0.95 V, its level in the macro at tt (the replica's gate at 2 x IBIAS, in the
* two-tone deck's operating point), at every corner. ITRIM is the 50 uA copy of IBIAS that the
* bias block sinks at the ladder foot.
vvbm vbm 0 0.95
vitrim itrim itrim_sink 0
iitrim itrim_sink 0 50u

* TRIM PINS
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* BLOCK, VBA OPEN
xdut vbm vba itrim t0 t1 t2 t3 t4 bias_en vdd 0 wralin_trim

.control
set num_threads=1
set numdgt=10
* the loop's vectors are made before the first analysis, so that they live in the const plot
let supply = 0
let code = 0
op
let supply[0] = v(vdd)
echo "ladder resistance by code" > ladder_steps.txt

* CODE LOOP
while code < 32
  let level = supply * (code - 2 * floor(code / 2))
  alter vt0 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vt1 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vt2 dc = $&level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vt3 dc = $&level
  let level = supply * floor(code / 16)
  alter vt4 dc = $&level
  op
  let resistance = (v(vbm) - v(vba)) / i(vitrim)
  print code resistance >> ladder_steps.txt
  let code = code + 1
end
.endc

.end
