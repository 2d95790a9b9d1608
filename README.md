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
| wralin_gatesw | cells/wralin_gatesw.spice | transmission-gate series switches to the gate resistors, their pull-downs and enable inverters |
| wralin_bias | cells/wralin_bias.spice | IBIAS mirrors (pin near 1.05 V), two-finger replica of M1 under six cascode fingers, degenerated like the stage's source strips and Kelvin-tied to its source bar, ITRIM copy, cascode-gate stacks, charge path for the bias step |
| wralin_trim | cells/wralin_trim.spice | 3.4 kohm offset and 31 steps of 143 ohm (tt), 32-way transmission-gate tap tree |
| wralin | cells/wralin.spice | analog top, with the strap and source-strip estimates from the drawn core |
| wralin_seq | rtl/wralin_seq.sv, flow/wralin_seq | wake-up sequencer, and its stock OpenROAD flow on sky130hd |
| wralin_stage | model/wralin_stage.va | Verilog-A model of the stage, a1 v + a2 v^2 + a3 v^3 referred to RFIN |

## Layout

![wralin_core](doc/layout.png)

The core is 167.80 by 146.78 um (24,630 um2), drawn by `layout/wralin_core.py` with klayout.db.
Main and auxiliary fingers share six rows in a common-centroid order with dummies at the row
ends, and the two DC blocks are mirrored about the stage. `signoff run signoff/wralin_core.toml`
passes KLayout and Magic DRC, LVS, and the core's own row (main and auxiliary gate divisions within
0.5 % at 900 MHz, extracted: 0.159 % at tt, 0.393 % at ss_cold, 0.0003 % at ff_hot). The notes are
in doc/layout.rst.

## Results

The extracted figures come from `signoff run signoff/wralin.toml` in the last CI run below, which
uses the merged extraction of the drawn core, and the schematic figures from `signoff sim
signoff/wralin.toml BENCH --corner tt,ss_cold,ff_hot --schematic`. The gate switches, bias and trim
are schematics in both, and the wake bench runs the sequencer as the stock flow routes it. The
mismatch row holds at tt alone, so its ss_cold and ff_hot figures come from `signoff sim ... twotone
--samples 8` at those corners, on the same circuits. Rows marked at tt are held at tt only; the
other corners' figures come from the same runs.

| Row | Limit | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | ff_hot extracted | ff_hot schematic | Bench |
|---|---|---|---|---|---|---|---|---|
| Power gain at 900 MHz (dB) | at least 10 | 13.16 | 13.26 | 13.92 | 14.02 | 13.35 | 13.45 | twotone |
| IMD3 at the best code (dBc) | -40 or better | -65.4 (code 17) | -66.3 (code 17) | -62.5 (code 10) | -63.5 (code 10) | -63.7 (code 17) | -64.4 (code 17) | twotone |
| IMD3 improvement over bypass (dB) | at least 10, at tt | 15.2 | 16.0 | 14.9 | 15.8 | 13.2 | 13.9 | twotone |
| Least Rollett K, 0.1 to 5 GHz | above 1 | 1.338 | 1.625 | 1.374 | 1.658 | 1.266 | 1.547 | sparam |
| Iq within 2 % after EN, codes 0 and 31 (us) | at most 2 | 1.047, 1.040 | 1.010, 1.004 | 1.116, 1.047 | 1.075, 1.015 | 0.985, 0.992 | 0.947, 0.953 | wake |
| Power-down current, codes 0 and 31 (uA) | at most 5, at ff_hot | 1.47, 1.47 | 1.47, 1.47 | 1.24, 1.23 | 1.24, 1.23 | 2.47, 2.73 | 2.47, 2.73 | wake |
| Active power with two tones (mW) | at most 45, at tt | 23.2 | 23.2 | 20.4 | 20.4 | 27.0 | 27.0 | twotone |
| IMD3 over 8 mismatch samples, worst (dBc) | -40 or better | -60.6 | not run | -62.0 | not run | -60.7 | not run | twotone |
| Whole circuit, gain after READY at code 19 (dB) | at least 10 | 13.03 | 13.13 | 13.45 | 13.54 | 13.19 | 13.29 | whole |
| Model against transistors (dB) | at most 3, at tt | 1.08 (-14 dBm, codes 29 to 31) | 1.34 | | | | | model |
| Sequencer bench, reset test (RTL in Icarus) | zero failures, zero unknown bits | 0 of 20404, 0 | | | | | | logic_sim |
| Sequencer routed by the stock flow, slack slow and fast (ns) | no violation, no negative slack | 0, 0.716, 0.228 | | | | | | logic_flow |
| Stretch: IMD3 at tt (dBc) | -50 or better | -65.4 | -66.3 | | | | | twotone |
| Stretch: IMD3 at fixed code 12 (dBc) | -40 or better | -70.3 | -68.4 | -57.8 | -58.5 | -67.0 | -67.8 | twotone |

The extraction costs 0.7 to 1.0 dB of IMD3, 0.1 dB of gain and about 0.28 of K at every corner.
The IBIAS mirror holds Iq within -2.4 % and +2.0 % of its 1.8 V value from 1.62 to 1.98 V at tt
(`wake --corner tt --at vdd=1.62,1.8,1.98`, extracted). READY rises 1.561 us after EN at every
corner (whole).

Other figures from the extracted runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gate amplitude a tone (mV) | 40.1 | 42.3 | 37.5 |
| Main drain x with two tones (V) | 0.639 | 0.541 | 0.636 |
| Least Vds - Vdsat of the cascode with two tones (V) | 0.72 | 0.62 | 0.89 |
| IMD3 with the auxiliary gates pulled down (dBc) | -50.2 | -47.6 | -50.5 |
| Trim codes where the swept a3 changes sign | 17.3 | 9.7 | 2.9 and 17.1 |
| Upper a3 null over 8 mismatch samples (code) | 14.6 to 20.4 | 7.1 to 13.1 | 15.1 to 20.0 |
| Best code over 8 mismatch samples | 0 to 20 | 7 to 13 | 1 to 20 |

A second, steep a3 null lies below the auxiliary device's gm'' peak. It changes sign below code 4
at ff_hot, in seven ff_hot samples and two tt samples, and the search picked it in five of the 24
samples, where IMD3 is -60.6 to -61.1 dBc. No offset and step of the linear ladder keep both
nulls inside codes 4 to 27, so this stays in signoff/pending (doc/design_review.rst, RV-8). The
crossings of the specification's ranges are recorded in doc/crossings.rst.

![Two-tone spectrum at tt](doc/twotone_tt.png)

The spectrum is written by `benches/twotone.py` in `make twotone` (tt, extracted, best code).

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with libngspice, Icarus Verilog 13, Yosys, Magic, netgen, KLayout, OpenROAD and
  OpenVAF, on the PATH.
- OpenROAD-flow-scripts in `$FLOW_HOME` (`.ci/run` takes /opt/orfs/flow when it is unset).
- A Python in `$PYTHON_EXE` with the klayout module, for the layout script (`.ci/run` takes
  /opt/eda/bin/python3 when it is unset).
- The sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib,
  pytest). The Makefile installs them in `build/venv` before any target that runs Python.

## Use

```
make twotone    # two-tone test at tt on the extracted core: prints the figures, writes build/twotone_tt.png
make check      # unit tests, then signoff run on both configurations
```

`make` alone builds the sequencer for d_cosim and through the stock flow, whose routed netlist
the wake bench runs. `make layout` draws the core, `make extracted` extracts it and merges its
fingers, and `make model` compiles the Verilog-A stage. Outside CI, `make gm3` repeats the gm''
analysis of the unit finger, `make crossings` runs sparam, wake and twotone at the four crossings
of the specification's ranges, `make sweep` runs IMD3 against input power and code on the model at
three corners with transistor points at tt (doc/sweep.rst), and `make datasheet` writes the
datasheet's curves (doc/datasheet.rst).

## Verification

Every figure is printed by a bench under `benches/` and held to the specification's limits by
signoff, in two configurations:

- `signoff/wralin_core.toml` (kind analog) holds the drawn core's DRC, LVS and its division row.
- `signoff/wralin.toml` (kind models) holds every row of the specification at tt, ss_cold and
  ff_hot, and over eight mismatch samples at each corner for the trimmed IMD3. The core is
  simulated from its extraction, with its fingers merged back into nf devices, and the other
  blocks from their schematics with estimated wire loads.

| Bench | What it runs |
|---|---|
| twotone | trim search by DC sweeps of the whole stage, then 900 and 910 MHz at -20 dBm a tone on the macro as `cells/wralin.spice` wires it, at the best code, at the fixed code and with the auxiliary gates pulled down |
| sparam | S-parameters from 0.1 to 5 GHz at codes 0, 16 and 31 and in bypass, straps at twice their estimate |
| sparam_package | the same four cases from 0.1 to 10 GHz with the macro in its QFN-16 package on the board (`benches/package.spice`), then the largest ground down-bond inductance that keeps K above 1, by seven halvings of 0 to 2 nH, printed only where K crosses 1 inside that range |
| wake | enable toggled with CLK running at codes 0 and 31, the sequencer as the stock flow routes it, in sky130_fd_sc_hd cells at transistor level with its SPEF wire loads |
| whole | the macro with its sequencer RTL in d_cosim, 900 MHz gain after READY |
| model | trim search and two-tone runs on the transistors at three codes worse than -45 dBc, then the Verilog-A stage with the macro's networks at the same power and codes |
| logic_sim | self-checking Icarus testbench of the sequencer around a reference model, with its reset test |
| logic_flow | the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast corners with a 5 % derate |
| division | the core alone, main and auxiliary gate divisions at 900 MHz |

The measurements are in the `wralin` package and have their own tests under `tests/`. Four
planted faults must be caught: `tests/faults/no_output_damping.patch` (sparam),
`tests/faults/replica_finger_width.patch` (model against transistors),
`tests/faults/seq_dip_keeps_count.patch` (logic_sim) and `tests/faults/main_block_row_missing.patch`
(LVS of the core).

`.ci/run` (build, `make twotone`, `make check`) took 22 min 3 s of wall time on a clean clone
with an empty HOME on an 8-core machine, with nothing else running. signoff's rows of
`signoff/wralin.toml` took 10 min 46 s of that and its three faults 5 min 4 s.

What is not met yet is listed in `signoff/pending`, which CI prints. The datasheet is
doc/datasheet.rst. The model and its bench are described in doc/model.rst and its sweep in
doc/sweep.rst, the sequencer and its flow in doc/sequencer.rst, and the other design notes and the
design review are in `doc/`.
