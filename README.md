# Wralin

Wralin is a 900 MHz linear driver amplifier, a hard macro on SKY130 for a sub-GHz transceiver.
Its common-source stage is linearised by derivative superposition: a main nfet_01v8 device is
biased at its negative gm'' peak, and an auxiliary device in parallel sits dVGS lower, where its
positive gm'' peak cancels the main device's third-order term. A cascode isolates the pair from
the output. A 5-bit res_high_po ladder trims dVGS, a replica of the main device sets Iq from
IBIAS, the gates take their bias through switched RC networks that pull them to VSS in
power-down, and a SystemVerilog sequencer wakes the stage in order.

## Block diagram

```
          board                          wralin                                  board
                                                                          VDD
                                                                           |
 50 ohm --Lin 8 nH--+-- RFIN ---+-- wralin_core (drawn) -------------+    Lout 12 nH
                                |  100 ohm input load, DC blocks,    |     |
                                |  4 kohm gate resistors, bypass,    |-- RFOUT --12 pF-- 50 ohm
                                |  M1 main || M2 aux, M3 cascode,    |
                                |  output damping                    |
                                +----^--------^--------^-------------+
                                    NBM      NBA      NBC
                  wralin_gatesw: series switches and pull-downs
                                    VBM      VBA      VBC
 IBIAS 50 uA --> wralin_bias -------+        |        |
                 2-finger replica --ITRIM--> wralin_trim (res_high_po, TRIM[4:0])

 EN, CLK, RST_N, LIN_EN --> wralin_seq (SystemVerilog) --> BIAS_EN, CAS_EN, AUX_EN, READY
```

| Block | File | Contents |
|---|---|---|
| wralin_mgtr | cells/wralin_mgtr.spice | M1 240 fingers, M2 312 fingers, M3 720 fingers, all 1.2/0.15 nfet_01v8, and a drain damping network |
| wralin_gaterc | cells/wralin_gaterc.spice | 8.5 ohm input series resistor, 100 ohm input load, 16.9 and 18.9 pF DC blocks, 4 kohm gate resistors, 3.9 pF cascode bypass in four cells beside the cascode rows |
| wralin_core | cells/wralin_core.spice, layout/wralin_core.py | the two blocks above, drawn; ports rfin, rfout, nbm, nba, nbc, bypass, vss |
| wralin_gatesw | cells/wralin_gatesw.spice, layout/wralin_gatesw.py | transmission-gate series switches to the gate resistors (24 um nfet and 48 um pfet, 24 um pfet for the cascode), their pull-downs and enable inverters, drawn |
| wralin_bias | cells/wralin_bias.spice, layout/wralin_bias.py | IBIAS mirrors (pin near 1.05 V), two-finger replica of M1 under six cascode fingers with the stage's source strip geometry, its sources as ports, ITRIM copy, cascode-gate stacks, charge path for the bias step, drawn |
| wralin_trim | cells/wralin_trim.spice, layout/wralin_trim.py | offset of 24 unit legs (3.47 kohm at tt) and 31 steps of one unit leg (144.7 ohm at tt), 32-way transmission-gate tap tree, drawn |
| wralin | cells/wralin.spice | analog top, with the strap estimates, the source-strip estimates of the stage and both replicas printed by the scripts that draw them, the replicas' strips Kelvin-tied to the stage's source bar, the 1 ohm metal 4 resistor that closes the cascode's bypass loop, and estimates for the routes between the blocks until the macro is assembled |
| wralin_seq | rtl/wralin_seq.sv, flow/wralin_seq | wake-up sequencer, and its stock OpenROAD flow on sky130hd |
| wralin_stage | model/wralin_stage.va | Verilog-A model of the stage, a1 v + a2 v^2 + a3 v^3 referred to RFIN |

## Layout

![wralin_core](doc/layout.png)

Every analog block is drawn by its own short klayout.db script under `layout/`, from the drawing
primitives that `layout/primitives.py` holds for all four. `make layout` writes each GDS under
`build/gds/` and each picture under `doc/`, and `make extracted` extracts each block through
signoff and merges its fingers back into nf devices. Each block has its own configuration, in which
KLayout and Magic DRC, LVS and one row on the extracted block alone pass at tt, ss_cold and
ff_hot (the CI run below).

| Block | Size (um) | Area (um2) | Matching | Own row, tt / ss_cold / ff_hot | Note |
|---|---|---|---|---|---|
| wralin_core | 294.32 x 143.88 | 42,347 | main and auxiliary fingers in six common-centroid rows with dummies, DC blocks mirrored | main against auxiliary gate division, worst 0.216 / 0.274 / 0.276 % (at most 0.5) | doc/layout.rst |
| wralin_bias | 145.30 x 41.45 | 6,022 | replicas in the stage's own 1.2/0.15 um fingers with dummies, every mirror unit interleaved with its reference | ITRIM against IBIAS, 1.353 / 1.582 / 1.169 % (at most 2) | doc/layout_bias.rst |
| wralin_trim | 403.43 x 57.43 | 23,169 | offset (24 legs) and 31 steps from one unit leg in one row with a dummy at each end, tap tree under the taps | worst ladder step against the mean, 0.0008 / 0.035 / 0.001 % (at most 3), step 7.235 / 8.042 / 6.368 mV at 50 uA | doc/layout_trim.rst |
| wralin_gatesw | 27.40 x 18.40 | 504 | three paths drawn alike in columns | worst on path, 301.1 / 511.7 / 290.1 ohm (at most 800) | doc/layout_gatesw.rst |

| wralin_bias | wralin_gatesw |
|---|---|
| ![wralin_bias](doc/layout_bias.png) | ![wralin_gatesw](doc/layout_gatesw.png) |

![wralin_trim](doc/layout_trim.png)

The core script prints a bypass loop of 28.2 um and 0.23 ohm and 0.264 ohm for the stage's
source strips, and the bias script 35.0 ohm for the two strips of each replica. The
capacitance-only extraction drops these, so `cells/wralin.spice` carries them. The routes between
the blocks are not drawn until the macro is assembled, and `cells/wralin.spice` carries estimates
for them. The bias, trim and switch blocks take VDD through 33 ohm of metal 1, which damps their
0.87 pF of well capacitance against the VDD bond (doc/failures/bias_supply_package_k.rst).

## Results

Each cell gives the figure with every analog block drawn and extracted, from `signoff run
signoff/wralin.toml` at commit 38ff0e0, and in brackets the core-only figure of the CI run at
commit 576c5e3, where the gate switches, bias and trim were schematics with estimated wire loads.
In both the four blocks' fingers are merged back into nf devices, and the wake bench runs the
sequencer as the stock flow routes it. Rows marked at tt are held at tt only. The mismatch samples
ran at tt only, and the schematics were not run again.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Power gain at 900 MHz (dB) | at least 10 | 12.75 (12.75) | 13.52 (13.44) | 13.12 (14.13) | twotone |
| IMD3 at the best code (dBc) | -40 or better | -67.53, code 17 (-67.34, code 17) | -66.56, code 10 (-65.19, code 10) | -65.32, code 15 (-64.08, code 7) | twotone |
| IMD3 improvement over bypass (dB) | at least 10, at tt | 16.21 (15.99) | 17.50 (16.31) | 14.10 (12.74) | twotone |
| Least Rollett K, 0.1 to 5 GHz | above 1 | 1.875 (1.878) | 2.027 (2.048) | 1.665 (1.657) | sparam |
| Iq within 2 % after EN, codes 0 and 31 (us) | at most 2 | 1.187, 1.163 (1.196, 1.174) | 1.457, 1.320 (1.459, 1.346) | 1.046, 1.062 (1.058, 1.071) | wake |
| Power-down current, codes 0 and 31 (uA) | at most 5, at ff_hot | 1.46, 1.46 (1.47, 1.47) | 1.21, 1.21 (1.24, 1.23) | 2.46, 2.72 (2.47, 2.73) | wake |
| Active power with two tones (mW) | at most 45, at tt | 23.95 (23.95) | 21.66 (21.12) | 27.79 (30.52) | twotone |
| IMD3 over 8 mismatch samples, worst (dBc) | -40 or better | -66.39 (-64.52) | not run | not run | twotone |
| Whole circuit, gain after READY at code 19 (dB) | at least 10 | 12.61 (12.61) | 13.02 (12.94) | 12.77 (12.87) | whole |
| Model against transistors (dB) | at most 3, at tt | 0.52 (0.59) | | | model |
| Sequencer bench, reset test (RTL in Icarus) | zero failures, zero unknown bits | 0, 0 (0, 0) | | | logic_sim |
| Sequencer routed by the stock flow, slack slow and fast (ns) | no violation, no negative slack | 0, 0.716, 0.228 (the same) | | | logic_flow |
| Stretch: IMD3 at tt (dBc) | -50 or better | -67.53 (-67.34) | | | twotone |
| Stretch: IMD3 at fixed code 12 (dBc) | -40 or better | -73.64 (-73.50) | -60.75 (-59.80) | -66.35 (-66.61) | twotone |
| Own row: packaged gain (dB) | at least 10, at tt | 12.91 (12.92) | | | twotone_package |
| Own row: packaged IMD3 at the best code (dBc) | -40 or better, at tt | -67.03 (-66.71) | | | twotone_package |
| Own row: packaged improvement (dB) | at least 10, at tt | 15.30 (14.96) | | | twotone_package |
| Own row: packaged least K, paddle at twice its stated inductance | above 1 | 1.397 (1.232) | 1.473 (1.298) | 1.281 (1.132) | sparam_package |
| Own row: packaged least mu | above 1 | 1.010 (1.010) | 1.010 (1.010) | 1.010 (1.010) | sparam_package |
| Own row: IMD3 lost at the DC pick against the two-tone optimum (dB) | at most 1, at tt | 6.83, code 17 against 13 (6.92, 17 against 13) | | | retrim |

With every block drawn the least swept a3 at ff_hot lies on the upper null (code 15), where the
core-only run had taken the steep lower null (code 7). That moves ff_hot's gain, improvement and
power, because less auxiliary current flows at code 15. Every other row moved by under 0.2 dB or
2 %, except the packaged K. Its first run with the blocks drawn failed at every corner (0.925 at tt,
3.02 GHz), because the blocks' 0.87 pF of n-well sat straight on VDD. With the blocks' supply taken
through 33 ohm the least K now sits near 7.6 GHz, where U approaches 1, and the paddle may reach
0.65, 0.80 and 0.50 nH at tt, ss_cold and ff_hot, against 0.35, 0.375 and 0.30 nH before
(doc/failures/bias_supply_package_k.rst). signoff's verdict on that run is SIGNOFF OPEN, with
dc_pick_loss as the one open row, and its three faults are caught.

Iq after wake-up is 15.39 and 12.83 mA at codes 0 and 31 at tt (wake), against 15.38 and 12.83 mA
with the schematic bias.

### Iq against IBIAS and supply on the drawn bias

The replica's ratio is judged on the macro with every block extracted. Against the supply at tt
(`make sim BENCH=wake CORNER=tt AT=vdd=1.62,1.8,1.98` at commit 38ff0e0), with the schematic
bias's figures of the core-only runs (Bias side of the macro) in brackets:

| Supply (V) | Iq at code 0 (mA) | Iq at code 31 (mA) |
|---|---|---|
| 1.62 | 15.08, -2.0 % (15.01, -2.4 %) | 12.56, -2.1 % (12.52, -2.4 %) |
| 1.80 | 15.39 (15.38) | 12.83 (12.83) |
| 1.98 | 15.65, +1.7 % (15.69, +2.0 %) | 13.05, +1.7 % (13.10, +2.1 %) |

Against IBIAS at tt and code 16 (`signoff sim benches/interface.toml ibias --corner tt` at the same
commit), the stage current is 13.05 mA at 50 uA (13.04) and moves as IBIAS to the power 0.911
(0.920), and dVGS is 291.4 mV (292.5) with a power of 0.976 (0.975). The bias, ladder and IBIAS
draw 0.291 mA (0.291).

### Trim step from the drawn ladder

The trim block's own row (`signoff run signoff/wralin_trim.toml`, extracted block alone, VBM at
0.95 V and 50 uA at the ladder's foot) measures:

| Corner | Mean step (ohm) | dVGS step at 50 uA (mV) | Offset, code 0 (ohm) | Worst step against the mean (%) |
|---|---|---|---|---|
| tt | 144.69 | 7.235 | 3472.6 | 0.0008 |
| ss_cold | 160.84 | 8.042 | 3860.2 | 0.035 |
| ff_hot | 127.36 | 6.368 | 3056.5 | 0.001 |

The offset is 24.00 steps at every corner, since it is drawn from the steps' own unit leg. In the
macro the step follows ITRIM, which the bias block's row holds within 1.6 % of IBIAS.

Every two-tone figure now comes from a 300 ns record after 40 ns of settling, read through a
Blackman window, at a 4 ps step and reltol 1e-5 held in the deck's own text. The plain 100 ns
record of the earlier runs read the bias networks' settling into the IM3 bins, and the runs after
the first solved at reltol 1e-3. At tt the fixed-code figure moved from -70.12 to -73.50 dBc, the
best-code figure from -67.15 to -67.34 dBc and the improvement from 15.80 to 15.99 dB, with the
replica's own strips and the bypass damping in the same step. The convergence study behind the
settings and its residual error of 0.05 dB are in doc/twotone.rst.

READY rises 1.561 us after EN at every corner (whole).

Other figures from the same runs, with the core-only run's in brackets:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gate amplitude a tone (mV) | 38.5 (38.5) | 40.3 (40.3) | 36.4 (36.5) |
| Main drain x with two tones (V) | 0.626 (0.637) | 0.530 (0.539) | 0.616 (0.626) |
| Least Vds - Vdsat of the cascode with two tones (V) | 0.74 (0.73) | 0.64 (0.64) | 0.92 (0.86) |
| IMD3 with the auxiliary gates pulled down (dBc) | -51.3 (-51.3) | -49.1 (-48.9) | -51.2 (-51.3) |
| Trim codes where the swept a3 changes sign | 1.62 and 17.16 (1.51 and 17.01) | 10.38 (9.92) | 6.97 and 15.01 (6.98 and 15.16) |
| Upper a3 null over 8 mismatch samples (code) | 13.9 to 18.2 (15.6 to 20.2) | not run | not run |
| Best code over 8 mismatch samples | 14 to 18 (1 to 20) | not run | not run |

The two-tone optimum at tt lies at code 13 (-74.37 dBc), four codes below the least swept a3 at
code 17 (-67.53 dBc). The retrim bench finds it in CI and the row `dc_pick_loss` holds the loss at
1 dB at most, which is not met and stands in `signoff/pending`. Its ss_cold and ff_hot figures come
from `signoff sim signoff/wralin.toml retrim` outside CI. No single second-order term sets the gap:
made ideal one at a time, the 10 MHz terms move the optimum by two codes and the 2f terms by one
each, and all of them together bring it within one code of the DC pick (doc/second_order.rst). The
trim as a board runs it, and what one trim at 27 C gives from -40 to 85 C (-61.7 dBc or better at
the three process corners), are in doc/trim.rst and the datasheet.

A second, steep a3 null lies below the auxiliary device's gm'' peak. With every block drawn it
changes sign at code 1.62 at tt, 6.97 at ff_hot and 0.32 to 2.34 in six of the eight tt samples.
The search no longer picks it anywhere in that run, but the core-only run picked it at ff_hot
(code 7, -64.08 dBc) and in one sample (code 1, -64.52 dBc), so which null wins rests on a
fraction of a code. No offset and step of the linear ladder keep both nulls inside codes 4 to 27,
so this stays in signoff/pending (doc/design_review.rst, RV-8). The
crossings of the specification's ranges are recorded in doc/crossings.rst and were not run again.

![Two-tone spectrum at tt](doc/twotone_tt.png)

The spectrum is written by `benches/twotone.py` in `make twotone` (tt, extracted, best code).

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with libngspice, Icarus Verilog 13, Yosys, Magic, netgen, KLayout, OpenROAD and
  OpenVAF, on the PATH.
- OpenROAD-flow-scripts in `$FLOW_HOME` (the Makefile takes /opt/orfs/flow when it is unset).
- A Python in `$PYTHON_EXE` with the klayout module, for the layout script (the Makefile takes
  /opt/eda/bin/python3 when it is unset).
- The sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib,
  pytest). The Makefile installs them in `build/venv` before any target that runs Python.

## Use

```
make twotone    # two-tone test at tt on the extracted blocks: prints the figures, writes build/twotone_tt.png
make check      # unit tests, then signoff run on the four block configurations and the macro's
make sim BENCH=sparam CORNER=ss_cold    # one bench at one corner, into build/sim/sparam.ss_cold
```

`make sim` takes `AT=vdd=1.62` to move the corner's supply (or `AT=temp=85`) and `SAMPLES=8` for
the mismatch samples, and builds what the bench needs first. The Makefile puts build/venv at the
head of the PATH for the benches that signoff starts, so a bare `signoff sim` works only with
`build/venv/bin` on the PATH.

`make` alone builds the sequencer for d_cosim and through the stock flow, whose routed netlist
the wake bench runs. `make layout` draws the four analog blocks, `make extracted` extracts them and
merges their fingers, and `make model` compiles the Verilog-A stage. Outside CI, `make gm3` repeats the gm''
analysis of the unit finger, `make crossings` runs sparam, wake and twotone at the four crossings
of the specification's ranges, `make sweep` runs IMD3 against input power and code on the model at
three corners with transistor points at tt (doc/sweep.rst), `make datasheet` writes the
datasheet's curves (doc/datasheet.rst), `make trimdrift` trims at 27 C at each process corner and
holds the code at -40 and 85 C (doc/trim.rst), and `make largesignal` runs the large-signal benches of
`benches/largesignal.toml` (single-tone compression, supply current under drive, harmonics and the
RF ports at three corners, IM3 against power at codes 17 and 13 at tt) into build/largesignal/.
`make interface` runs the benches of `benches/interface.toml` one at a time (supply current in
every mode, the IBIAS pin, TRIM changes, and the logic pins' rules and capacitance) and writes their
figures to `build/interface/record.txt`. `make second_order` makes the stage's second-order terms
ideal one at a time and finds the two-tone optimum again at tt (doc/second_order.rst).

## Package

The specification's rows keep the bare board. The stated package is `benches/package.spice`, a
3 x 3 mm QFN-16 whose exposed paddle is VSS:

| Side | Pins |
|---|---|
| left | 1 LIN_EN, 2 IBIAS, 3 RFIN, 4 VSS |
| bottom | 5 TRIM0, 6 TRIM1, 7 TRIM2, 8 TRIM3 |
| right | 9 VSS, 10 RFOUT, 11 VDD, 12 TRIM4 |
| top | 13 READY, 14 RST_N, 15 EN, 16 CLK |

Every signal pin is on a 1 nH, 0.1 ohm bond with a 150 fF pad, coupled at k = 0.3 to its
neighbours on the same side. The macro's VSS pads go to the paddle on four down-bonds of 0.2 nH,
coupled at k = 0.5 to their neighbours, and to pins 4 and 9 on bonds like the signal bonds. The
stated board has four layers, with a via array of 0.1 nH from the paddle to the ground plane and
a via of its own at each VSS pin. The board coils resonate at 5 GHz, and their Q at 900 MHz is a
parameter of the package, 10 as the specification states it. The input coil is 7 nH because the
bond adds the rest. There is no decoupling on the die, since VDD carries only the bias current.
The board's requirements and the study behind the pin order are in doc/stability.rst.

Rows of the project's own hold the package: `package_k` and `package_mu` (least K and mu above 1 at
every corner, where Mason's U exceeds 1, from 0.1 GHz to past the frequency where U falls to 1,
with coils of Q = 10 and 40 and twice the stated paddle inductance) and, at tt, `package_gain`,
`package_imd3` and `package_improvement` at the specification's limits.

| Figure | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Least K where U exceeds 1 | above 1 | 1.232 | 1.298 | 1.132 |
| Least mu where U exceeds 1 | above 1 | 1.010 | 1.010 | 1.010 |
| U at most 1 above (GHz) | none | 8.61 | 8.22 | 9.55 |
| Largest paddle-to-board inductance for K and mu above 1, set at coil Q = 40 (nH) | none | 0.35 | 0.375 | 0.30 |
| Power gain at 900 MHz (dB) | at least 10, at tt | 12.92 | 13.57 | 14.27 |
| IMD3 at the best code (dBc) | -40 or better, at tt | -66.71 (code 17) | -64.62 (code 10) | -63.21 (code 7) |
| IMD3 with the auxiliary gates pulled down (dBc) | none | -51.7 | -49.3 | -51.8 |
| IMD3 improvement (dB) | at least 10, at tt | 14.96 | 15.32 | 11.42 |

All are extracted. The stability figures at every corner and the two-tone figures at tt come from
the CI run below. The two-tone figures at ss_cold and ff_hot come from `signoff sim
signoff/wralin.toml twotone_package --corner ss_cold,ff_hot -j 2`, run once outside CI on the same
circuits. With Q = 40 coils the packaged two-tone run at tt gives 13.58 dB of gain, -66.54 dBc at
code 17 and 15.23 dB of improvement, in a copy of the project whose package default was set to
Q = 40, outside CI. The cascode's bypass loop closes through a 1 ohm metal 4 resistor at the seam
that the level above the core draws, which removes a band near 20 GHz where the stage could still
give power gain (doc/stability.rst).

## Verification

Every figure is printed by a bench under `benches/` and held to the specification's limits by
signoff, in two configurations:

- `signoff/wralin_core.toml`, `signoff/wralin_bias.toml`, `signoff/wralin_trim.toml` and
  `signoff/wralin_gatesw.toml` (kind analog) hold each drawn block's KLayout and Magic DRC, LVS,
  one row on the extracted block alone at the three corners, and a layout fault.
- `signoff/wralin.toml` (kind models) holds every row of the specification at tt, ss_cold and
  ff_hot, and over eight mismatch samples at each corner for the trimmed IMD3. The four analog
  blocks are simulated from their extractions, with their fingers merged back into nf devices,
  and the sequencer as the stock flow routes it.

| Bench | What it runs |
|---|---|
| twotone | trim search by DC sweeps of the whole stage, then 900 and 910 MHz at -20 dBm a tone on the macro as `cells/wralin.spice` wires it, at the best code, at the fixed code and with the auxiliary gates pulled down, each a 340 ns transient at a 4 ps step whose last 300 ns are read through a Blackman window (doc/twotone.rst) |
| sparam | S-parameters from 0.1 to 5 GHz at codes 0, 16 and 31 and in bypass, straps at twice their estimate |
| sparam_package | the same four cases with board coils of Q = 10 and 40, from 0.1 to 30 GHz with the macro in its QFN-16 package on the board (`benches/package.spice`), K and mu where Mason's U exceeds 1, then the largest paddle-to-board inductance that keeps both above 1, by six halvings of 0 to 1.6 nH, printed only where they cross 1 inside that range |
| wake | enable toggled with CLK running at codes 0 and 31, the sequencer as the stock flow routes it, in sky130_fd_sc_hd cells at transistor level with its SPEF wire loads |
| whole | the macro with its sequencer RTL in d_cosim, 900 MHz gain after READY |
| model | trim search and two-tone runs on the transistors at three codes worse than -45 dBc, then the Verilog-A stage with the macro's networks at the same power and codes |
| logic_sim | self-checking Icarus testbench of the sequencer around a reference model, with its reset test |
| logic_flow | the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast corners with a 5 % derate |
| retrim | the trim search's DC pick, then two-tone runs in rounds of four codes, one ngspice session each, until the best code has worse codes on both sides (doc/trim.rst) |
| twotone_package | the twotone bench with the macro in its package (`benches/package.spice`), at the best code and with the auxiliary gates pulled down |
| division | the core with the macro's bias, main and auxiliary gate divisions at 900 MHz over the 32 codes |
| bias_itrim | the bias block alone with IBIAS at 50 uA and the ladder at mid-code, ITRIM at its port against IBIAS |
| ladder_steps | the trim block alone with VBM at 0.95 V and 50 uA sunk at its foot, (V(VBM) - V(VBA))/I(ITRIM) at the 32 codes |
| gatesw_ron | the gate switches alone with every enable high, each path's on resistance at the ends of its bias range |

The measurements are in the `wralin` package and have their own tests under `tests/`. Eight
planted faults must be caught:

| Fault | Configuration | Caught by |
|---|---|---|
| `tests/faults/no_output_damping.patch` | wralin | sparam |
| `tests/faults/model_cubic_term.patch` | wralin | model against transistors |
| `tests/faults/seq_dip_keeps_count.patch` | wralin | logic_sim |
| `tests/faults/main_block_row_missing.patch` | wralin_core | LVS |
| `tests/faults/bias_boost_drain_on_vbm.patch` | wralin_bias | LVS |
| `tests/faults/replica_finger_width.patch` | wralin_bias | LVS |
| `tests/faults/wralin_trim_long_leg.patch` | wralin_trim | LVS |
| `tests/faults/gatesw_nb_via_missing.patch` | wralin_gatesw | LVS |

`.ci/run` (build, then `make twotone` beside `make check`) took 39 min 22 s of wall time on a clean
clone with an empty HOME and only PDK_ROOT set, on an 8-core machine with nothing else running, at
commit 56ca2b3. The four block configurations took under a minute together and each gave SIGNOFF
PASS with its faults caught. signoff's rows of `signoff/wralin.toml` took 25 min of that, 6 min
more than with the core alone drawn, because the extracted trim and bias add about 1,300
capacitors to every transient, and its three faults 12 min. `signoff/wralin.toml` gave SIGNOFF
OPEN, with `dc_pick_loss` (6.833 dB) as the one open row, which `signoff/pending` lists. Every
figure equals that of the run at commit 38ff0e0, which the tables above quote.

What is not met yet is listed in `signoff/pending`, which CI prints. The datasheet is
doc/datasheet.rst. The model and its bench are described in doc/model.rst and its sweep in
doc/sweep.rst, the sequencer and its flow in doc/sequencer.rst, and the other design notes and the
design review are in `doc/`.
