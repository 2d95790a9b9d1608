Wralin datasheet
================

Wralin is a 900 MHz linear driver amplifier, a hard macro on SKY130 for a sub-GHz transceiver. A
common-source nfet_01v8 stage under a cascode is linearised by derivative superposition: an
auxiliary device beside the main one is biased dVGS lower, where its positive gm'' cancels the main
device's negative gm''. A 5-bit res_high_po ladder trims dVGS, a replica of the main device sets
Iq from IBIAS, and a sequencer wakes the stage in order and powers it down at once.

The figures and curves below come from the runs that each names, on the current design with the
two-tone bench's converged settings (a 300 ns windowed record, tolerances in the deck). The README
gives the stated package.

.. code-block:: text

             board                          wralin                                  board
                                                                             VDD
                                                                              |
    50 ohm --Lin 8 nH--+-- RFIN ---+-- wralin_core (drawn) -------------+    Lout 12 nH
                                   |  100 ohm input load, DC blocks,    |     |
                                   |  8 kohm gate resistors, bypass,    |-- RFOUT --12 pF-- 50 ohm
                                   |  M1 main || M2 aux, M3 cascode,    |
                                   |  output damping                    |
                                   +----^--------^--------^-------------+
                                       NBM      NBA      NBC
                     wralin_gatesw: series switches and pull-downs
                                       VBM      VBA      VBC
    IBIAS 50 uA --> wralin_bias -------+        |        |
                    2-finger replica --ITRIM--> wralin_trim (res_high_po, TRIM[4:0])

    EN, CLK, RST_N, LIN_EN --> wralin_seq --> BIAS_EN, CAS_EN, AUX_EN, READY

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. VSS is the stage's source return and the substrate.
   * - RFIN
     - analog in
     - RF input, 100 ohm to VSS on chip, at 0 V DC. Matched to 50 ohm by a series board coil.
   * - RFOUT
     - analog out
     - Cascode drain. Fed from VDD by a board coil and coupled to the load by a board capacitor.
   * - IBIAS
     - analog in
     - 50 uA bias current into the macro, from a current source referred to VDD. The pin sits near
       1.05 V and opens in power-down.
   * - TRIM[4:0]
     - digital in
     - dVGS trim code, 0 to 31. A higher code lowers the auxiliary gate.
   * - EN
     - digital in
     - High wakes the stage, low powers it down at once.
   * - LIN_EN
     - digital in
     - High enables the auxiliary device. Low is the bypass mode, a plain cascode stage.
   * - CLK
     - digital in
     - 32 MHz sequencer clock. It may run in power-down.
   * - RST_N
     - digital in
     - Low clears the sequencer and powers the stage down.
   * - READY
     - digital out
     - High 50 CLK edges after EN rises, once Iq has settled.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - IBIAS
     - 50 uA
   * - CLK
     - 32 MHz
   * - Source and load
     - 50 ohm through the board match (series 8 nH in, shunt 12 nH to VDD and 12 pF series out,
       coils with Q of 10)
   * - Two-tone test
     - 900 and 910 MHz at -20 dBm a tone, available from the source

The corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot
(ff, 1.98 V, 85 C, passives low).

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/wralin.toml`` in ``.ci/run`` on a clean clone
at commit ea87a28, unless its run is named. "Extracted" means the drawn core from its
merged extraction, with the gate switches, bias and trim as schematics with estimated wire loads and
the sequencer as the stock flow routes it. The limit is the specification's. The mismatch samples
ran at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 26 22 9 9 9 11 14

   * - Parameter
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Power gain at 900 MHz
     - best code, two tones
     - 12.75 dB
     - 13.44 dB
     - 14.13 dB
     - at least 10 dB
     - extracted
   * - IMD3 after trim
     - best code (tt 17, ss_cold 10, ff_hot 7)
     - -67.3 dBc
     - -65.2 dBc
     - -64.1 dBc
     - -40 dBc or better
     - extracted
   * - IMD3, worst of 8 mismatch samples
     - each sample's best code (seeds fixed)
     - -64.5 dBc
     - not run
     - not run
     - -40 dBc or better
     - extracted
   * - IMD3 at fixed code 12
     - 
     - -73.5 dBc
     - -59.8 dBc
     - -66.6 dBc
     - stretch, -40 dBc
     - extracted
   * - IMD3 improvement over bypass
     - equal delivered power and main bias
     - 16.0 dB
     - 16.3 dB
     - 12.7 dB
     - at least 10 dB at tt
     - extracted
   * - Active power
     - two tones, best code
     - 24.0 mW
     - 21.1 mW
     - 30.5 mW
     - at most 45 mW at tt
     - extracted
   * - Least Rollett K, 0.1 to 5 GHz
     - codes 0, 16, 31 and bypass, straps at twice their estimate
     - 1.878
     - 2.048
     - 1.657
     - above 1
     - extracted
   * - Least K and mu, 5 to 10 GHz
     - same, at 10 GHz in code 0
     - 1.559, 1.216
     - 1.635, 1.234
     - 1.441, 1.183
     - none
     - extracted, ``make datasheet``
   * - Iq settling after EN, 2 % band
     - codes 0 and 31
     - 1.196, 1.174 us
     - 1.459, 1.346 us
     - 1.058, 1.071 us
     - at most 2 us
     - extracted
   * - Power-down current
     - VDD, RFOUT and IBIAS, CLK running, codes 0 and 31
     - 1.47, 1.47 uA
     - 1.24, 1.23 uA
     - 2.47, 2.73 uA
     - at most 5 uA at ff_hot
     - extracted
   * - Gain after READY, whole circuit
     - code 19, sequencer RTL in d_cosim
     - 12.61 dB
     - 12.94 dB
     - 12.87 dB
     - at least 10 dB
     - extracted
   * - READY after EN
     - 
     - 1.561 us
     - 1.561 us
     - 1.561 us
     - 
     - whole
   * - Model IMD3 against transistors
     - three codes worse than -45 dBc, -14 dBm a tone
     - 0.59 dB
     - 
     - 
     - at most 3 dB at tt
     - model and extracted
   * - Sequencer
     - self-checking bench and reset test; stock flow with a 5 % derate
     - 0 failures in 20404 checks, 0 unknown bits, 0 violations, slack 0.716 ns slow and 0.228 ns fast
     - 
     - 
     - none failing, no negative slack
     - RTL, routed

At 900 MHz at tt (``make datasheet``, sparam.tt, extracted) ``|S21|`` is 14.72, 12.65 and 12.08 dB at
codes 0, 16 and 31 and 12.02 dB in bypass, ``|S11|`` is -13.8 to -13.1 dB and ``|S22|`` -4.4 to -4.1 dB.
The active supply current at tt is 15.38 mA at code 0 and 12.83 mA at code 31 with no RF (wake in
the CI run, extracted).

Curves
------

IMD3 against trim code at -20 dBm a tone, from the model at each corner with transistor points at
tt. The model's IMD3 at the a3 null is far below what the transistors give, because terms above
a3 set the floor there (doc/sweep.rst).

.. image:: datasheet_imd3_code.png

IMD3 against input power at tt at codes 0, 16 and 31, model and transistors. Crosses mark the
points where the model is more than 3 dB from the transistors.

.. image:: datasheet_imd3_power.png

Gain and match from 0.1 to 10 GHz at tt, codes 0, 16, 31 and bypass:

.. image:: datasheet_sparam_tt.png

Rollett K and mu from 0.1 to 10 GHz at each corner. The rollett_k row holds K above 1 from 0.1 to
5 GHz. Above 5 GHz K keeps falling in code 0, to 1.44 to 1.64 at 10 GHz, since the 1 ohm resistor
that closes the cascode's bypass loop damps it.

.. image:: datasheet_stability_tt.png
.. image:: datasheet_stability_ss_cold.png
.. image:: datasheet_stability_ff_hot.png

Supply current through wake-up and power-down at tt, codes 0 and 31:

.. image:: datasheet_wake_tt.png

Layout of the drawn core (294.32 by 143.88 um):

.. image:: layout.png

Not run
-------

- Mismatch at the crossings of the ranges, mismatch on the schematic, and the whole circuit at the
  crossings.
- Supply current curves at ss_cold and ff_hot.
- Noise. ngspice's devices are silent in transient, and no .noise run was made.
- IMD3 against trim code on the transistors at every code (the transistor points are codes 0, 16
  and 31 at tt).
- K above 10 GHz on the bare board. In the package the stage is passive above 8.2 to 9.6 GHz
  (README, Package).
