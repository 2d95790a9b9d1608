Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and the first
cut was reviewed again once every row was met on the schematic. The table keeps each finding
(DR for the plan, RV for the first cut, SR for the signed-off design and PR for the stage in its
package) with its fix and the bench or test that covers it. Unless a row says otherwise, its
figures come from ``signoff sim signoff/wralin.toml BENCH --corner CORNER``, on the schematic for
DR rows and on the extracted core for the others.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At -20 dBm a tone the gate sees 32 to 45 mV, not 0.1 V, so IMD3 budgets set at -10 dBm were off by 14 to 20 dB.
     - Blocks the improvement and model rows
     - 100 ohm of res_high_po at RFIN. IMD3 budgets restated from the gm3 Taylor fit at 45 mV.
     - ``make gm3``, and twotone prints ``gate_mv`` (40 mV at tt)
   * - DR-2
     - At ss_cold a 100 ohm drain load gives a 0.45 V envelope and M3 leaves saturation on peaks.
     - IMD3 and gain at ss_cold
     - Drain load near 55 ohm from the board match, cascode three times the main width.
     - twotone prints ``vds_margin_v`` at every corner
   * - DR-3
     - Unequal DC-block ratios leave a3 only 21 dB below plain at the least-``|a3|`` code.
     - IMD3 and model margin
     - Blocks of 9.2 and 11 pF hold both gates at 0.954 to 0.957 of RFIN at code 19, within 0.3 %. The trim search takes each division from an AC run and sweeps both gates together along those divisions.
     - twotone trim search (``trim.csv`` in the run folder)
   * - DR-4
     - With the plain stage near -50 dBc, no three codes are worse than -45 dBc and the model row cannot be measured.
     - Blocks model_agreement
     - The ladder starts on the over-cancelled side (a3 positive from code 0 to 17 at tt on the extracted core). The model bench raises the power in 2 dB steps until three codes qualify on the transistors, and prints the power and the codes. At tt three codes (29 to 31) first qualify at -14 dBm a tone (model bench, extracted core).
     - model bench (``model_pin_dbm``, ``model_code``)
   * - DR-5
     - A range centred on the gm'' peak spacing need not hold the a3 null, and res_high_po moves the step by +8 % and -10 % at the corners.
     - IMD3 margin
     - Span and step set from the gm3 sweep and the trim search. On the first cut the sign change was at codes 19 to 20 at tt, 10 to 11 at ss_cold and 18 to 19 at ff_hot. RV-8 re-centred the ladder on the extraction.
     - twotone prints ``best_code`` and ``a3_sign_change``
   * - DR-6
     - With LIN_EN low the auxiliary pull-down fights its bias and main Iq falls by 16 to 33 %.
     - Improvement row measures another circuit
     - Series switch from the bias node and a far-end pull-down on every gate resistor. The bypass run is set to equal delivered power and compared only with the main gate within 1 mV.
     - twotone ``imd3_improvement_db``
   * - DR-7
     - The sequencer in d_cosim drew no current, while nine flops clocked at 32 MHz draw about 8 uA at ff_hot.
     - Power-down current on silicon
     - Kit clock gate (sky130_fd_sc_hd__dlclkp_1) on the counter. wake runs the sequencer as kit cells with CLK running, now as the stock flow routes it, with its SPEF wire loads. The flow's own clock tree on CLK added ten toggling buffers and 5.6 uA at ff_hot, so the tree is built on the gated clock alone (doc/failures/routed_clock_tree.rst).
     - wake ``ipd_ua``
   * - DR-8
     - Capacitance-only extraction hides the bypass loop inductance, and 0.2 nH puts K below 1 above 4.7 GHz.
     - Stability on silicon
     - Strap inductance and resistance carried as parameters of the core, sparam at twice the estimate. The schematic still gave K of 0.61, so an output damping network (25 ohm, 1.5 pF) was added.
     - sparam ``k_min`` and the circuit fault ``no_output_damping``
   * - DR-9
     - A 20 ns EN dip between CLK edges left the counter at READY.
     - Wake-up order
     - EN low and RST_N low clear the synchroniser, counter and outputs asynchronously.
     - logic_sim on the RTL, with 10 ns EN dips between CLK edges in every step (0 failures in 20404 checks), and the logic fault ``seq_dip_keeps_count`` (2532 failures), both in the CI run
   * - DR-10
     - With CAS_EN stuck low, settle_us and ipd_ua both passed on a stage that never woke.
     - Verification credibility
     - wake prints ``iq_ma`` and withholds ``settle_us`` unless READY rose and Iq is within 30 % of 14 mA. The settling measure refuses a flat trace.
     - wake and ``tests/test_settling.py``
   * - RV-1
     - At ss_cold the nfet-only tap tree measured 1.07 Mohm at VBA at code 0 and 228 kohm at code 10, and Iq took 2.53 us after EN to settle at code 10.
     - Blocks iq_settling
     - Tap tree of low-threshold transmission gates (20 um nfet, 60 um pfet). At ss_cold the tap path is 1.44 kohm at code 0 and 0.39 kohm at code 31 (schematic, AC at 1 Hz).
     - wake at codes 0 and 31 at every corner, settle_us from 0.985 to 1.117 us (extracted core)
   * - RV-2
     - wake ran at code 19 only and took the final Iq from a trace that was still moving, so it read 1.56 us against a true 2.53 us.
     - Hides a row failure
     - wake runs codes 0 and 31 and prints settle_us for each. EN stays high for 4 us and a run is refused when its last microsecond drifts by more than 0.5 % of Iq.
     - wake; ``tests/test_settling.py`` (drift, final level, spike, backward time, unequal lengths, edge outside the data)
   * - RV-3
     - The replica's cascode sat in triode at the ladder foot, so Iq rose from 13.0 to 14.7 mA over the supply range at tt and the best code moved by three codes.
     - Loses margin
     - Replica and M1 drains both held by cascode-gate stacks referred to VSS. At tt, code 0, Iq is 14.38, 14.73 and 15.02 mA at 1.62, 1.80 and 1.98 V (-2.4 % and +2.0 %), and 12.09, 12.38 and 12.63 mA at code 31 (extracted core).
     - ``signoff sim signoff/wralin.toml wake --corner tt --at vdd=1.62,1.8,1.98``
   * - RV-4
     - The README and notes gave READY, the finger current, the stage drain, the gate load and the null voltages from older circuits.
     - Cosmetic
     - Every figure in the README and doc/ names its run and its source. The gm'' record now sweeps the unit finger at the main drain voltage that twotone prints at each corner.
     - ``make gm3``; the README's results table
   * - RV-5
     - 13 of 49 single-line changes to the measurement code survived the tests, among them best_code without abs().
     - Verification credibility
     - Tests with a positive least abs(a3) in both orders, the fit's upper coverage and window, gm'' of one sign, the no-wake guard, backward time, unequal lengths, edges outside the data, non-finite S-parameters, "Timestep too small", and the benches' arithmetic (gain, power less IBIAS, the improvement's limits, READY). best_code without abs() now fails four tests.
     - pytest (105 tests)
   * - RV-6
     - The transients ran through the DC search's sweep sources on a top rebuilt by the bench, so an edit of the analog top never reached twotone.
     - Compliance and upkeep
     - twotone instantiates the macro as ``cells/wralin.spice`` wires it. The DC search drives current around each gate resistor from two controlled sources held at 0 A in the transients, and mismatch samples skip the fixed-code and bypass transients.
     - twotone
   * - RV-7
     - Ideal strap L and R in the core would fail LVS, and two substrate-tapping grounds would be shorted by Magic.
     - Blocks LVS
     - Straps end on the core's bypass and vss ports, with their estimates in the analog top from the drawn lengths (bypass loop 47.1 um, source return 15.1 um, printed by ``make layout``). Every body and tap returns to vss, and the bypass port carries MIM bottom plates only. sparam keeps the straps at twice the estimate (least K 1.266, ff_hot).
     - ``signoff run signoff/wralin_core.toml`` (LVS); sparam
   * - RV-8
     - Mismatch and ff_hot put the a3 sign change at codes 0 to 1, 1 to 2 and 27 to 28, outside codes 4 to 27.
     - Loses IMD3 margin
     - Ladder offset from 4.1 to 3.39 kohm and steps from 120 to 143 ohm (tt), because the null also moves with temperature. Extracted, the upper null is at code 17.3 at tt, 9.7 at ss_cold and 17.1 at ff_hot, from 14.6 to 20.4 over eight samples at tt, 7.1 to 13.1 at ss_cold and 15.1 to 20.0 at ff_hot, and from 7.5 to 24.1 over the four crossings. Not met for the second, steep null below the auxiliary device's gm'' peak, which changes sign below code 4, at codes 0.02 to 3.9 (ff_hot and seven of its samples, two tt samples, two crossings). Read in ladder resistance, the steep nulls reach within 0.24 kohm of the lowest upper null, so no offset and step of a linear ladder hold both inside codes 4 to 27. The search picked the steep null in five of the 24 samples, at -60.6 to -61.1 dBc. Listed in signoff/pending.
     - twotone prints null_code at every corner and sample; crossings (doc/crossings.rst)
   * - RV-9
     - Magic's 1,272 single fingers made the trim search about 80 times slower, so twotone on the extraction could not finish in CI.
     - CI time beyond reach
     - ``scripts/merge_fingers.py`` merges the parallel fingers into nf devices and keeps every capacitor. signoff takes the merged netlist as the core's extraction. An extracted twotone run at tt took 4 min 6 s on one thread.
     - ``tests/test_merge_fingers.py``; CI wall time in the README
   * - RV-10
     - The least K in 0.1 to 5 GHz sat at 5.000 GHz in code 0 at every corner, so K was still falling at the band's end.
     - Margin unknown above the row's band
     - sparam now sweeps to 10 GHz, and k_min is still taken over 0.1 to 5 GHz. K keeps falling above 5 GHz and reaches 1.013, 1.002 and 1.004 at 10 GHz in code 0 at tt, ss_cold and ff_hot, with mu 1.011, 1.001 and 1.003 there (extracted). K stays above 1 to 10 GHz, but with almost no margin at the top, and the datasheet states it.
     - Datasheet curves of K and mu from 0.1 to 10 GHz (``make datasheet``)
   * - RV-11
     - ITRIM cannot come out of VBM once the replica is fed by IBIAS alone.
     - Blocks the Iq target
     - ITRIM is its own copy of IBIAS, sourced into VBM by pfet units and sunk at the ladder foot by an nfet copy, so the replica carries exactly 2 x IBIAS.
     - Supply sweep of Iq under RV-3; wake prints iq_ma
   * - RV-12
     - The whole auxiliary gate path had no budget. A 20 kohm tap budget gave a 0.46 us time constant and 1.85 to 2.2 us to settle at ss_cold, code 0.
     - Blocks iq_settling at ss_cold
     - Tap path under 3 kohm, and a charge path in the bias step that adds four pfet units and a second replica, so the DC blocks' charge comes at 250 uA. At ss_cold, code 0, Iq settles 1.117 us after EN (extracted core).
     - wake at ss_cold
   * - RV-13
     - At the -14 to -12 dBm a tone that the model bench needs, the first cut's cascode margin fell below zero and the cubic fitted at -20 dBm was used at twice its swing.
     - Blocks model_agreement
     - The model bench fits the coefficients over the swing at the power it uses, and prints the cascode's least Vds - Vdsat on the transistors there. With the mended bias, three codes qualify at -14 dBm at tt, the cascode keeps 0.48 V, and the model is within 1.08 dB of the transistors (extracted; 1.34 dB on the schematic). The model fault (``replica_finger_width``, Iq doubled) leaves the cascode 0.10 V and gives 4.71 dB.
     - model bench (``vds_margin_v``, ``imd3_error_db``) and the model fault
   * - RV-14
     - ``make twotone`` stopped with "No module named 'scipy'" on a machine without the packages.
     - Blocks a new user
     - The Makefile builds build/venv from requirements.txt for every target that runs Python and puts it first on the PATH. .ci/run calls ``make twotone`` and ``make check``.
     - .ci/run on a clean clone with an empty HOME
   * - SR-1
     - The least swept a3 is not the stage's best code. At tt the DC pick is code 17 while two-tone runs on the same netlists are best at code 13, the model misses by 9 to 19 dB near the null, and silicon cannot sweep a3.
     - Costs 5 to 7 dB of IMD3 at the specification's own trim, and no trim a user can run
     - Measurement half: the ``retrim`` bench runs two-tone transients around the DC pick until the best code is bracketed. At tt it finds code 13 at -74.25 dBc against -67.34 dBc at code 17, a loss of 6.92 dB, and 4.80 and 2.53 dB at ss_cold and ff_hot (doc/trim.rst). The row ``dc_pick_loss`` (at most 1 dB at tt) runs in CI and stands in signoff/pending. The datasheet gives the trim as a board runs it. The study of the second-order terms (doc/second_order.rst) finds no single term that dominates: each of the two 10 MHz terms moves the optimum by two codes, the three 2f terms by one each, the rfout-to-x coupling by none, and all six together bring it to code 16, within one code of the DC pick. doc/sweep.rst and the datasheet now explain the floor that way. Design half: open. No cheap change removes one dominant term, and the stage still loses 6.92 dB at its DC pick.
     - retrim in CI at tt with ``dc_pick_loss``; ``make second_order`` outside CI; ``tests/test_retrim.py`` and ``tests/test_second_order.py``
   * - SR-2
     - With 0.2 nH from VSS to board ground K fell to 0.94 to 0.98. In the stated package the least K from 0.1 to 10 GHz was 0.846 at 9.88 GHz in code 0 at tt (0.830 at ss_cold, 0.850 at ff_hot), and below 1 even with the down-bonds near zero (``sparam_package`` on the signed-off core).
     - A packaged part may oscillate
     - The bypass loop drawn short (SR-3) and an 8.5 ohm input series resistor that damps the input network above the coils' self-resonance, for 0.5 dB of gain (doc/failures/package_stability.rst). Least K in the package is now 1.242, 1.289 and 1.172 at tt, ss_cold and ff_hot, and ``ground_nh_max`` is 0.875, 0.938 and 0.766 nH a down-bond against the stated 0.2 nH (CI run, extracted).
     - ``sparam_package`` and the row ``package_k`` at every corner
   * - SR-3
     - The printed bypass loop (47 um) left out two 0.7 um metal 2 risers of about 49 um and 4.4 ohm up to a bank above the stage. With the loop counted whole K fell to 0.62 at 10 GHz in the package.
     - Stability above 5 GHz; an untrue comment
     - Four bypass cells beside the cascode rows, their top plates over the cascode gate ties, bottom plates on a metal 4 plane back to the source straps. The script prints the loop from the cascode gate buses through the plates to the sources, 28.2 um and 0.23 ohm (two sides of 56.5 um in parallel), and the top carries 28 pH and 0.23 ohm. The comment in ``cells/wralin_gaterc.spice`` says what is drawn.
     - ``make layout`` prints ``bypass_loop_um`` and ``bypass_loop_ohm``; sparam and ``sparam_package``
   * - SR-4
     - A capacitance-only extraction hid about 0.6 ohm of common source resistance in the strips, 4.8 % of Iq and 0.63 dB of gain in an RC extraction, and the replica did not see it.
     - Iq and gain lower on silicon than signed off
     - A second via1 on every source strip, more via2 under the straps and a metal 4 source plate. A 1.2 um finger holds three licons at most, which are 62 of the 67 ohm a strip. The script prints 0.264 ohm for the 282 source strips and their metal, which the top carries as a resistor in series with the core's vss port, and the replica takes 34 ohm in its source, the same drop at its 100 uA. The RC extraction was not repeated.
     - twotone, wake and whole with the estimate in ``cells/wralin.spice``
   * - SR-5
     - The division row passed on an 11.5 fF poly plate (without it 0.255 % at tt and 0.479 % at ss_cold) at fixed gate biases of 0.93 and 0.63 V. Judged over the 32 codes of the macro, the old layout gave 0.401 % at tt.
     - The drawn row passed on a tuning patch, at a bias the macro never uses
     - Plate removed. Both DC blocks enlarged by about 1.8 times (16.9 and 18.9 pF) and sized MIM to MIM from the extracted gate loads, and the gate resistors cut to 4 kohm so that Iq still settles in time (doc/failures/division_without_plate.rst). The row now runs the macro's own bias over all 32 codes and prints the worst, 0.212, 0.282 and 0.273 % at tt, ss_cold and ff_hot (``signoff run signoff/wralin_core.toml`` in CI, extracted).
     - division row at every corner
   * - SR-6
     - The datasheet gave no compression point, IM3 slope, harmonics, Iq under drive, IBIAS compliance or tracking, TRIM timing, pin rules, supply current by mode, pin capacitance, trim procedure or package.
     - A user cannot design the part in
     - Each added from a committed run, with its corner. ``make largesignal``: output 1 dB compression at +11.63, +10.77 and +11.95 dBm at tt, ss_cold and ff_hot, IMD3 slope 1.91 dB a dB at code 17 and 2.04 at code 13 from -26 to -12 dBm at tt, harmonics with the filter they call for, and supply current up 63 % at 0 dBm at tt. ``make interface``: the IBIAS pin at 1.01 to 1.10 V, Iq and dVGS against IBIAS, TRIM changes settled in 0.87 to 1.22 us with READY high, the pin rules, supply current in six modes and the logic pins' capacitance. The trim procedure and its drift come from retrim and ``make trimdrift``. All extracted, outside CI.
     - doc/datasheet.rst; ``tests/test_largesignal*.py`` and ``tests/test_interface*.py`` for the measurements
   * - SR-7
     - From the README, ``signoff sim`` stopped on a missing scipy unless build/venv led the PATH, and ``make twotone`` needed FLOW_HOME and PYTHON_EXE, which only .ci/run set.
     - Blocks a new user
     - The Makefile sets FLOW_HOME and PYTHON_EXE to this machine's flow and EDA Python unless the caller names others, and ``make sim BENCH=... CORNER=...`` runs one bench at one corner with build/venv first on the PATH. On a clean clone at commit 4f13e2c, with only PATH, an empty HOME and PDK_ROOT set, ``make twotone`` passed in 9 min 57 s including the build, and ``make sim BENCH=sparam CORNER=ss_cold`` in 8 s after it.
     - ``make twotone`` and ``make sim`` from a clean clone with an empty environment
   * - SR-8
     - The docs explained the floor near the null by terms above a3, the datasheet was said to swap the tt settling figures of codes 0 and 31, doc/sequencer.rst quoted 21.8 ns of setup slack, and the datasheet claimed K above 1 to 10 GHz.
     - Cosmetic to misleading
     - The floor's explanation now follows the second-order study (doc/second_order.rst) in doc/sweep.rst and the datasheet. The settling figures (1.196 us at code 0, 1.174 us at code 31) match the wake run's order at commit 162065c. The slow corner's setup slack reads 22.18 ns, from the logic_flow run at 162065c. The datasheet states K from the runs, 1.44 to 1.64 at 10 GHz on the bare board with the damped bypass loop.
     - Reading against the named runs
   * - SR-9
     - The steep a3 null is picked at points inside the ranges that no corner covers, and there the improvement falls near its 10 dB limit.
     - Loses IMD3 margin away from the corners
     - Open. The DC pick lands on the steep null at ff_hot in CI (code 7), and at ss and 27 C the least swept a3 lies at code 0 (``make trimdrift``). The two-tone runs around it show no minimum there (retrim at ff_hot falls from code 5 to a broad minimum at 11 to 13). The design that keeps one null in the code range has not been made.
     - signoff/pending (trim_range); twotone at the corners and crossings
   * - SR-10
     - No figure told a user what one trim at room temperature gives over -40 to 85 C.
     - A part trimmed once at test may lose much of its margin
     - ``make trimdrift`` trims at 27 C at each process corner and holds the code at -40 and 85 C. At tt code 13 gives -74.25, -61.92 and -74.12 dBc at 27, -40 and 85 C, at ss code 3 gives -74.81, -61.69 and -66.55 dBc, at ff code 12 gives -68.89, -65.52 and -66.61 dBc (commit 8f66773, extracted). The datasheet gives the table.
     - ``make trimdrift`` outside CI; ``tests/test_trimdrift.py``
   * - SR-11
     - The ground bond is a source term of the second-order interaction, and the package was to be judged by K alone.
     - Packaged IMD3 and improvement unmeasured
     - One package-and-board netlist (``benches/package.spice``) for both packaged benches. ``twotone_package`` runs the two-tone bench in it with rows of the project's own at the specification's limits. At tt it gives 12.84 dB, -66.96 dBc at the DC pick and 14.82 dB of improvement (CI run, extracted), against a hand estimate near 11 dB. At ss_cold and ff_hot, run once outside CI, it gives 13.49 and 13.27 dB, -65.32 and -64.87 dBc and 15.58 and 12.70 dB.
     - ``twotone_package`` at tt in CI
   * - SR-12
     - On-chip VDD decoupling would resonate with the ground bond and cost gain.
     - Gain and a resonance
     - No decoupling on the stage's return or on VDD. VDD carries only the bias current, and the stage's current comes through RFOUT and the board coil.
     - ``sparam_package``; ``twotone_package``
   * - SR-13
     - A second ground pin cannot be separate on one substrate, and a drop on the stage's ground enters M1's VGS unseen by a replica on another return.
     - LVS of the macro and the replica
     - One ground, the source net with every tap. The replica's foot is Kelvin-tied to the main device's source bar (a port of the bias block), so a drop on the return enters both alike. With the tie and the strip estimate, Iq at tt is 15.36 and 12.83 mA at codes 0 and 31, 4.3 and 3.6 % above the earlier figures, because the replica no longer sits about 4 mV below M1's source. No second ground pin was needed.
     - LVS of the core; wake and ``twotone_package``
   * - SR-14
     - Uncoupled 0.2 nH ground bonds beside 1 nH signal bonds and ideal Q = 10 coils are no real package.
     - The package figure misleads
     - ``benches/package.spice``: a QFN-16 pin order with RFIN and RFOUT on opposite sides, 1 nH signal bonds with 150 fF pads and k = 0.3 between neighbours on a side, four ground down-bonds of 0.2 nH with k = 0.5 between neighbours to the paddle, 50 pH to board ground, and board coils with a self-resonance at 5 GHz. The input coil is 7 nH, since the bond adds the rest.
     - ``sparam_package``
   * - SR-15
     - Two planned block rows cannot be read at the block's ports: the replica's current is internal, and the trim's resistance at VBA includes the ladder above the tap.
     - Unmeasurable rows
     - Closed. wralin_bias, wralin_trim and wralin_gatesw are drawn, each with its own configuration and one row on the extracted block alone at the three corners: ITRIM at its port within 2 % of IBIAS (1.353, 1.582 and 1.169 %), the ladder's steps (V(VBM) - V(VBA))/I(ITRIM) monotonic and each within 3 % of the mean (worst 0.035 %), and each on path under 0.8 kohm (worst 511.7 ohm, at ss_cold). The replica's ratio is judged on the macro, with every block extracted, by Iq over IBIAS (README, Results).
     - itrim_match, ladder_steps and switch_on_resistance in the blocks' configurations; wake and ibias on the macro
   * - SR-16
     - With EN and RST_N high from power-up, the sequencer's flops can wake with READY high and CAS_EN low, and no edge clears them.
     - READY without gain
     - A datasheet rule that EN or RST_N is low while VDD comes up.
     - No bench
   * - PR-1
     - With board coils of Q = 40 and 0.2 nH from the paddle to board ground, the least packaged K was 0.938 at 3.47 GHz and mu 0.909 (tt, code 0). The margin had come from the Q = 10 coils' loss.
     - A packaged part on an ordinary board may oscillate
     - ``sparam_package`` holds coils of Q = 10 and 40, with the paddle stated at 0.1 nH (four layers, a via array) and held at twice that. Pins 4 and 9 became VSS beside RFIN and RFOUT, each on its own via (doc/failures/package_board_ground.rst). The pins alone left a band near 20 GHz where U just exceeded 1 and K was 1.009 at ss_cold, so the seam of the bypass loop is now closed by a 1 ohm metal 4 resistor. ``k_min`` is 1.232, 1.298 and 1.132 and ``mu_min`` 1.010, 1.010 and 1.010 at tt, ss_cold and ff_hot (CI run at ea87a28).
     - ``sparam_package``, rows ``package_k`` and ``package_mu`` at every corner
   * - PR-2
     - ``ground_nh_max`` was bisected for one of four coupled down-bonds, about 0.42 times one bond, and with Q = 10 coils only.
     - The published margin overstates what a board may have
     - The bisection runs over the paddle-to-board inductance, against K and mu over every case and both coil Qs, and prints ``board_ground_nh_max`` with ``board_ground_coil_q``: 0.35, 0.375 and 0.30 nH at tt, ss_cold and ff_hot, set at Q = 40 (CI run at ea87a28).
     - ``sparam_package``
   * - PR-3
     - The replica's 34 ohm of poly stood in for the stage's strips. Once wralin_bias is drawn, its own strips would add 3.4 mV, about 3 % more Iq, and poly and contacts track temperature differently.
     - Iq off on silicon, a double count waiting for the drawn bias
     - The poly of both replicas is gone. The replicas take the stage's strip geometry (1.2 um fingers, three licons a strip, two via1, six via2 and via3), wralin_bias brings out their sources (reps, boosts), and the analog top carries 0.26 ohm for the stage's strips and 34.7 ohm for each replica's, both printed by the core script, none with a temperature coefficient. With the bias drawn, its own script prints 35.0 ohm for each replica's strips and stack, which the analog top now carries. Iq at tt moved by +0.077 % and +0.066 % at codes 0 and 31 (wake, outside CI).
     - wake at codes 0 and 31, Bias side of the macro (section Source strips)
   * - PR-4
     - The least packaged K, 1.242 at tt, lay on the sweep's last point at 10 GHz, and mu was not judged.
     - A minimum on the grid's edge is no minimum
     - The sweep runs from 0.1 to 30 GHz, mu is judged beside K, and a least value on the top point is refused. mu is kept on the 0.1 GHz point, where the 12 pF output block leaves port 2 nearly open and mu tends to 1 from above.
     - ``sparam_package``; the edge tests in ``tests/test_stability.py``
   * - PR-5
     - The reset after every transient dropped the tolerances given by command, so the fixed-code and bypass runs solved at reltol 1e-3 and the improvement row compared two tolerances.
     - Fixed-code, bypass and improvement figures about 3 dB off
     - The transient tolerances (reltol 1e-5, abstol 1e-12, vntol 1e-7) stand in the decks' text, the model's included. The DC sweeps tighten them by command and restore them afterwards (doc/failures/twotone_reload_and_record.rst).
     - ``tests/test_macrobench.py``, which fails if a run after the reload loses its tolerances
   * - PR-6
     - Near the optimum IMD3 moved by 1 to 2 dB with the time step.
     - A retrim cannot resolve codes under the error
     - The largest term was not the step but the bias settling under drive, which a plain 100 ns record read into the IM3 bins (-73.95 to -74.73 dBc over successive windows of one run at code 13). The record is now 300 ns after 40 ns, through a Blackman window. Step and reltol were then converged at the optimum, code 13, and at codes 12 and 14 (doc/twotone.rst): 4 ps at reltol 1e-5 lies within 0.012 dB of every run at 2 and 1 ps with converged tolerances, and the bench's residual error is stated as 0.05 dB. At 0.5 ps the figure moved by 0.3 to 0.45 dB for a cause not found (PR-11).
     - The convergence table in doc/twotone.rst, outside CI
   * - PR-7
     - ``benches/sweep_points.py`` set a code once, so every point after the reload ran at code 0. The datasheet's transistor points at codes 16 and 31 were wrong.
     - Datasheet curves wrong
     - A two-tone run takes its code and LIN_EN and sets them itself, in every caller. The datasheet's points and curves were run again (``make datasheet``).
     - ``tests/test_macrobench.py``, which fails if a run after the reload loses its code
   * - PR-8
     - Every two-tone run on a step converged at the optimum, 0.5 ps, would have cost CI about an hour.
     - CI past its budget
     - The error came from the record, not the step, so one setting serves every run: 4 ps, 340 ns, about 140 s a transient at tt. ``make twotone`` runs beside ``make check`` in .ci/run. CI took 27 min 0 s on a clean clone at commit 0f4f450 with nothing else running.
     - CI wall time, stated in the README
   * - PR-9
     - K of a nearly lossless two-port tends to 1 as frequency rises, so a sweep to 20 GHz puts the least K on its edge again.
     - A refusal at every corner, or a pass that means nothing
     - Mason's U from the same S-parameters. K and mu are judged only where U exceeds 1 (or a port's short-circuit conductance is negative), the sweep runs past the frequency where U falls to 1 for good, printed as ``f_passive_ghz`` (8.61, 8.22 and 9.55 GHz at tt, ss_cold and ff_hot, CI run at ea87a28), and a sweep with U above 1 at its top is refused.
     - ``tests/test_stability.py`` and ``sparam_package``
   * - PR-10
     - More down-bonds act on about a sixth of the shared ground path, so the named levers missed the inductance that fails.
     - The levers miss the inductance that fails
     - A study at tt idealised one term at a time (doc/stability.rst). The paddle sets the dip (1.537 with it ideal). The on-die return (0.936 ideal), more damping in the return (0.929) and the input load on its own return (0.620) did not help, so the return keeps its estimate and the input load its shared return. VSS pins 4 and 9, whose bonds couple to the signal bonds, brought the dip to 1.250.
     - ``sparam_package``; the study runs on copies, outside CI
   * - PR-11
     - One halving that agrees within 0.3 dB can be a crossing, and straight lines between solver points can put -84 dB of the tone near the products.
     - A convergence check that passes unconverged
     - Three halvings at the optimum and both neighbours, and a tenth of reltol, in doc/twotone.rst. From 4 to 2 and 1 ps with converged tolerances IMD3 moved by at most 0.012 dB. The third halving, to 0.5 ps, moved it by 0.3 to 0.45 dB at every code and followed none of the tolerances or the method, and its cause was not found, so convergence is shown from 4 to 1 ps only. The record is resampled by a cubic spline, which keeps a known cubic's -90 dBc product within 0.01 dB on steps that follow the envelope, where straight lines were 1.6 dB off.
     - ``tests/test_spectrum.py`` (known cubic, settling gain, short record refused)
   * - PR-12
     - The stage's strips carry the auxiliary current as well, which the replica does not see, and lumped resistors have no temperature coefficient.
     - A check that cannot fail, a wrong expectation
     - Iq moved under 0.1 %, so there is no double count. The auxiliary part is 0.71 mV at code 0 and costs Iq 0.57 %, under 0.01 % at code 31. An RC extraction of the replica's two strips gave 43.1 ohm against the 34.7 ohm estimate, the gap being source diffusion that the stage's estimate leaves out alike, with 4.314 mV at -40, 27 and 85 C, since Magic's resistors carry no temperature coefficient (doc/failures/strip_estimate_diffusion.rst).
     - wake at codes 0 and 31; the split runs and the RC comparison, outside CI
