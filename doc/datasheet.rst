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
                                   |  4 kohm gate resistors, bypass,    |-- RFOUT --12 pF-- 50 ohm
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
     - 50 uA bias current into the macro, from a current source referred to VDD. The pin sits at
       1.01 to 1.10 V over the corners (Interface, IBIAS) and opens in power-down.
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
     - Low clears the sequencer and powers the stage down. RST_N or EN must be low while VDD comes up.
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

Every figure below comes from ``signoff run signoff/wralin.toml`` at commit 38ff0e0, unless its
run is named. "Extracted" means the four drawn analog blocks (core, bias, trim and gate switches)
from their merged extractions, with the sequencer as the stock flow routes it. The limit is the specification's. The mismatch samples ran at tt alone.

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
     - 13.52 dB
     - 13.12 dB
     - at least 10 dB
     - extracted
   * - IMD3 after trim
     - best code (tt 17, ss_cold 10, ff_hot 15)
     - -67.5 dBc
     - -66.6 dBc
     - -65.3 dBc
     - -40 dBc or better
     - extracted
   * - IMD3, worst of 8 mismatch samples
     - each sample's best code (seeds fixed)
     - -66.4 dBc
     - not run
     - not run
     - -40 dBc or better
     - extracted
   * - IMD3 at fixed code 12
     - 
     - -73.6 dBc
     - -60.8 dBc
     - -66.4 dBc
     - stretch, -40 dBc
     - extracted
   * - IMD3 improvement over bypass
     - equal delivered power and main bias
     - 16.2 dB
     - 17.5 dB
     - 14.1 dB
     - at least 10 dB at tt
     - extracted
   * - Active power
     - two tones, best code
     - 24.0 mW
     - 21.7 mW
     - 27.8 mW
     - at most 45 mW at tt
     - extracted
   * - Least Rollett K, 0.1 to 5 GHz
     - codes 0, 16, 31 and bypass, straps at twice their estimate
     - 1.875
     - 2.027
     - 1.665
     - above 1
     - extracted
   * - Least K and mu, 5 to 10 GHz
     - same, at 10 GHz in code 0
     - 1.559, 1.216
     - 1.635, 1.234
     - 1.441, 1.183
     - none
     - ``make datasheet`` before the bias, trim and switches were drawn (core extracted)
   * - Iq settling after EN, 2 % band
     - codes 0 and 31
     - 1.187, 1.163 us
     - 1.457, 1.320 us
     - 1.046, 1.062 us
     - at most 2 us
     - extracted
   * - Power-down current
     - VDD, RFOUT and IBIAS, CLK running, codes 0 and 31
     - 1.46, 1.46 uA
     - 1.21, 1.21 uA
     - 2.46, 2.72 uA
     - at most 5 uA at ff_hot
     - extracted
   * - Gain after READY, whole circuit
     - code 19, sequencer RTL in d_cosim
     - 12.61 dB
     - 13.02 dB
     - 12.77 dB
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
     - 0.52 dB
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

At 900 MHz at tt (``make datasheet`` before the bias, trim and switches were drawn, sparam.tt, core extracted) ``|S21|`` is 14.72, 12.65 and 12.08 dB at
codes 0, 16 and 31 and 12.02 dB in bypass, ``|S11|`` is -13.8 to -13.1 dB and ``|S22|`` -4.4 to -4.1 dB.
The active supply current at tt is 15.39 mA at code 0 and 12.83 mA at code 31 with no RF (wake,
extracted).

Trim
----

The specification's rows take the code with the least swept a3 (the DC pick). A board cannot
sweep a3, so the part is trimmed the way a test bench measures it:

1. Wake the part with CLK running, EN and LIN_EN high, and IBIAS at the current it will have in
   use. Iq and dVGS follow IBIAS, so a code holds only at the IBIAS that it was found at.
2. Drive two tones, 900 and 910 MHz at -20 dBm a tone available from 50 ohm, through the board
   match.
3. Step TRIM through the codes. After each change, wait 2 us for the auxiliary gate and Iq to
   settle (Interface, TRIM changes) before the products at 890 and 920 MHz are read. IMD3 is the worse of the two against the
   mean of the two output tones.
4. Keep the code with the lowest IMD3. Codes within 0.1 dB of it are equivalent.

A scan of all 32 codes costs little on a board. The ``retrim`` bench runs the same search around
the DC pick, in rounds of four codes, until the best code has worse codes on both sides. Its
figures (``signoff sim signoff/wralin.toml retrim``, extracted, bare board, at commit 1d13a66):

.. list-table::
   :header-rows: 1

   * - Corner
     - DC pick
     - Best two-tone code
     - Loss at the DC pick
   * - tt
     - 17, -67.34 dBc
     - 13, -74.25 dBc
     - 6.92 dB
   * - ss_cold
     - 10, -65.19 dBc
     - 8, -69.99 dBc
     - 4.80 dB
   * - ff_hot
     - 7, -64.08 dBc
     - 12, -66.61 dBc (11 within 0.1 dB)
     - 2.53 dB

IMD3 rises by 2 to 2.5 dB a code on either side of the best code at tt and ss_cold. At ff_hot the
minimum is broad, from code 11 to 13. The loss at tt is held by the project's row
``dc_pick_loss`` (at most 1 dB), which is not met and stands in signoff/pending.

Trim drift
~~~~~~~~~~

A code found at 27 C and held over temperature (``make trimdrift`` at commit 8f66773, extracted,
bare board, -20 dBm a tone, each process corner at its own supply and passives):

.. list-table::
   :header-rows: 1

   * - Process
     - Code at 27 C
     - 27 C
     - -40 C
     - 85 C
   * - tt, 1.80 V
     - 13
     - -74.25 dBc
     - -61.92 dBc
     - -74.12 dBc
   * - ss, 1.62 V
     - 3
     - -74.81 dBc
     - -61.69 dBc
     - -66.55 dBc
   * - ff, 1.98 V
     - 12
     - -68.89 dBc
     - -65.52 dBc
     - -66.61 dBc

The best code moves with temperature, mostly below 27 C (at ss from code 3 at 27 C to code 8 at
-40 C). One trim at 27 C keeps IMD3 at -61.7 dBc or better from -40 to 85 C at the three process
corners, 12 to 13 dB worse at -40 C than at 27 C at tt and ss. A part that needs its full margin
over temperature must be trimmed at its working temperature.

Large-signal characteristics
----------------------------
The stage compresses softly. Its gain holds within 0.2 dB of its small-signal value up to -6 dBm
of available input power and then falls, while the supply current rises by 47 to 62 % at 1 dB
compression. The output match is high-pass (a shunt 12 nH coil to VDD and a
12 pF series capacitor), so the second and third harmonics reach the load with little loss and a
harmonic filter is needed whenever the part is driven near compression.

Every figure in this section comes from ``make largesignal`` (``benches/largesignal.toml``) at
commit 922fdcb, outside CI, with the drawn core from its merged extraction and the gate switches,
bias and trim as schematics with estimated wire loads. Each run is named by bench and corner
(power.tt is the ``power`` bench at tt). Input power is the power available from the 50 ohm source
and output power is the power into the 50 ohm load, through the board match of the two-tone test.
Every transient is the two-tone bench's 340 ns run at a 4 ps step, read over its last 300 ns
through a Blackman window. The single-tone runs use the code that the two-tone bench's trim search
picks at each corner (17 at tt, 10 at ss_cold, 7 at ff_hot), with LIN_EN high.

.. list-table::
   :header-rows: 1
   :widths: 24 24 10 10 10 22

   * - Parameter
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Small-signal gain
     - one tone at -30 dBm
     - 12.76 dB
     - 13.45 dB
     - 14.15 dB
     - power
   * - Input 1 dB compression
     - one tone, available power
     - -0.13 dBm
     - -1.68 dBm
     - -1.20 dBm
     - power
   * - Output 1 dB compression
     - one tone, into 50 ohm
     - 11.63 dBm
     - 10.77 dBm
     - 11.95 dBm
     - power
   * - Supply current
     - one tone at -30 dBm
     - 13.12 mA
     - 12.81 mA
     - 15.18 mA
     - power
   * - Supply current at 1 dB compression
     - one tone
     - 21.20 mA
     - 20.10 mA
     - 22.38 mA
     - power
   * - 2f1 at 1 dB compression
     - one tone, at the load
     - -5.0 dBm, -16.6 dBc
     - -6.2 dBm, -17.0 dBc
     - -4.8 dBm, -16.8 dBc
     - power
   * - 3f1 at 1 dB compression
     - one tone, at the load
     - -12.9 dBm, -24.5 dBc
     - -13.8 dBm, -24.6 dBc
     - -15.0 dBm, -27.0 dBc
     - power
   * - f1+f2 at the same peak envelope power
     - two tones, each 6 dB under the input 1 dB compression
     - -9.2 dBm, -15.2 dBc
     - -10.4 dBm, -15.6 dBc
     - -9.3 dBm, -15.7 dBc
     - power
   * - RFIN input impedance at 900 MHz
     - at the pad, RFOUT in its board, small signal
     - 103.2 ohm parallel 1.228 pF
     - 113.3 ohm parallel 1.235 pF
     - 92.8 ohm parallel 1.255 pF
     - power
   * - RFOUT output impedance at 900 MHz
     - into the die, RFIN in its board and source, small signal
     - 369.4 ohm parallel 2.183 pF
     - 303.7 ohm parallel 2.325 pF
     - 409.8 ohm parallel 2.020 pF
     - power
   * - IMD3 slope, code 17
     - two tones 900/910 MHz, -26 to -12 dBm a tone, least-squares fit
     - 1.91 dB/dB
     - not run
     - not run
     - im3_power_17
   * - IMD3 slope, code 13
     - same
     - 2.04 dB/dB
     - not run
     - not run
     - im3_power_13

Every row is from the extracted core. The impedances are those of an AC analysis at the operating
point, so they hold for small signals only.

IMD3 against input power at tt, two tones at 900 and 910 MHz. Code 17 is the trim search's pick
at tt and code 13 the two-tone optimum. At code 17 the point at -20 dBm a tone is the CI two-tone
row's figure (-67.34 dBc), on the same code and settings.

.. list-table::
   :header-rows: 1

   * - Input a tone
     - IMD3, code 17
     - IMD3, code 13
     - Gain, code 17
     - Supply current, code 17
     - Cascode margin, code 17
   * - -26 dBm
     - -79.2 dBc
     - -86.1 dBc
     - 12.76 dB
     - 13.16 mA
     - 0.865 V
   * - -24 dBm
     - -75.2 dBc
     - -82.1 dBc
     - 12.76 dB
     - 13.19 mA
     - 0.831 V
   * - -22 dBm
     - -71.2 dBc
     - -78.2 dBc
     - 12.76 dB
     - 13.24 mA
     - 0.789 V
   * - -20 dBm
     - -67.3 dBc
     - -74.3 dBc
     - 12.75 dB
     - 13.31 mA
     - 0.734 V
   * - -18 dBm
     - -63.5 dBc
     - -70.4 dBc
     - 12.75 dB
     - 13.42 mA
     - 0.664 V
   * - -16 dBm
     - -59.8 dBc
     - -66.5 dBc
     - 12.74 dB
     - 13.61 mA
     - 0.573 V
   * - -14 dBm
     - -56.1 dBc
     - -62.2 dBc
     - 12.73 dB
     - 13.90 mA
     - 0.456 V
   * - -12 dBm
     - -52.4 dBc
     - -56.9 dBc
     - 12.71 dB
     - 14.37 mA
     - 0.304 V

The fit at code 13 leaves up to 0.89 dB between line and points, because the IMD3 steepens above
-16 dBm a tone as the higher-order terms overtake the cancelled third-order term. At code 17 the
worst residual is 0.21 dB. The cascode margin is the least Vds - Vdsat of M3 over the record.

Supply current against available input power, one tone (power runs):

.. list-table::
   :header-rows: 1

   * - Input
     - tt
     - ss_cold
     - ff_hot
   * - -30 dBm
     - 13.12 mA
     - 12.81 mA
     - 15.18 mA
   * - -20 dBm
     - 13.21 mA
     - 12.92 mA
     - 15.29 mA
   * - -14 dBm
     - 13.50 mA
     - 13.28 mA
     - 15.66 mA
   * - -10 dBm
     - 14.10 mA
     - 14.04 mA
     - 16.38 mA
   * - -6 dBm
     - 15.65 mA
     - 16.02 mA
     - 18.12 mA
   * - -4 dBm
     - 17.14 mA
     - 17.82 mA
     - 19.65 mA
   * - -2 dBm
     - 19.21 mA
     - 19.80 mA
     - 21.60 mA
   * - 0 dBm
     - 21.33 mA
     - 21.56 mA
     - 23.46 mA
   * - 2 dBm
     - 23.21 mA
     - 23.12 mA
     - 25.09 mA

The supply current is the macro's draw from VDD, less the bench's own IBIAS reference branch. A
supply must deliver it at the drive the part will see, since at 0 dBm it is 63 % above the
current at -30 dBm at tt.

Harmonics and the output filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Harmonic levels at the load at tt:

.. list-table::
   :header-rows: 1

   * - Line
     - Two tones, -20 dBm a tone (im3_power_17.tt)
     - One tone at 1 dB compression, -0.13 dBm (power.tt)
     - Two tones, -6.13 dBm a tone (power.tt)
   * - 2f1, 1.80 GHz
     - -41.2 dBm, -33.9 dBc
     - -5.0 dBm, -16.6 dBc
     - -16.7 dBm, -22.7 dBc
   * - f1+f2, 1.81 GHz
     - -35.3 dBm, -28.0 dBc
     - 
     - -9.2 dBm, -15.2 dBc
   * - 2f2, 1.82 GHz
     - -41.3 dBm, -34.0 dBc
     - 
     - -16.7 dBm, -22.8 dBc
   * - 3f1, 2.70 GHz
     - -80.4 dBm, -73.1 dBc
     - -12.9 dBm, -24.5 dBc
     - -28.9 dBm, -34.9 dBc

The dBc figures are against the output at f1. The two-tone run at -6.13 dBm a tone has the same
peak envelope power as the single tone at the input 1 dB compression, and its IMD3 is -28.4 dBc.

We assume here that every harmonic must stay under -30 dBm at the load. That level is only an
example and must be replaced by the limit of the system the part is used in. At the specification's
two-tone test (-20 dBm a tone) every line is already under it, with f1+f2 the highest at -35.3 dBm.
Near 1 dB compression the worst line at 1.8 GHz is 2f1 of a single tone (-4.8 dBm at ff_hot), and
at 2.7 GHz 3f1 (-12.9 dBm at tt). A low-pass filter between the board's 12 pF capacitor and the
load must therefore give at least 25.2 dB of attenuation at 1.8 GHz and 17.1 dB at 2.7 GHz, over
the three corners. Its loss at 900 MHz comes off the output power and the compression point. The
levels above are into 50 ohm. A reflective filter presents another load at the harmonics and moves
them, so the design must be checked with the filter in place.

Checks on these figures:

- The compression point is interpolated linearly in dB between the two sweep points around the
  first 1 dB drop. A single tone rerun at the interpolated input gave 0.98, 0.97 and 0.94 dB of gain
  drop at tt, ss_cold and ff_hot, so the quoted input is within 0.1 dB.
- The 4 ps step holds 92 points of a 2.7 GHz period. The harmonic_step.tt run repeated the single
  tone at 2 ps. At -20 dBm a tone the levels moved by under 0.001 dB at f1 and 2f1 and by
  0.023 dB at 3f1, and at 0 dBm by under 0.002 dB on every line.
- The IMD3 at code 17 and -20 dBm a tone, -67.34 dBc, equals the CI run's row at tt.

Interface
---------

The figures in this section come from ``make interface`` at commit 5f07efb, which runs each bench of
``benches/interface.toml`` once, one run at a time, with ``signoff sim benches/interface.toml BENCH
--corner CORNER --samples 0``, and writes its record to ``build/interface/record.txt``. The core is its
merged extraction, the gate switches, bias and trim are schematics with estimated wire loads, and
the sequencer is the stock flow's routed netlist in kit cells with its SPEF wire loads, as in the
electrical characteristics above. No mismatch samples were run. The mode and TRIM benches take
IBIAS from the board's pfet source, and the IBIAS bench from an ideal 50 uA source referred to VDD.

Supply current
~~~~~~~~~~~~~~

Supply current is the current from VDD, which also feeds RFOUT through the board coil, plus the
current into IBIAS. It is taken with no RF, 50 ohm on both ports, and averaged over 1 us (32 CLK
periods) in each mode (``modes`` bench). LIN_EN is high unless stated.

.. list-table::
   :header-rows: 1
   :widths: 24 28 12 12 12 12

   * - Mode
     - Conditions
     - tt, code 0
     - tt, code 31
     - ff_hot, code 0
     - ff_hot, code 31
   * - Power-down, CLK running
     - EN low, 1 to 2 us after power-up
     - 1.43 uA
     - 1.43 uA
     - 2.40 uA
     - 2.66 uA
   * - Power-down, CLK stopped
     - EN low, CLK low
     - 0.004 uA
     - 0.005 uA
     - 0.62 uA
     - 0.88 uA
   * - Bias step
     - BIAS_EN high, CAS_EN low, mean over the 16 CLK periods
     - 0.388 mA
     - 0.388 mA
     - 0.408 mA
     - 0.409 mA
   * - Active
     - READY high
     - 15.38 mA
     - 12.83 mA
     - 16.73 mA
     - 13.33 mA
   * - Active, LIN_EN low
     - READY high
     - 12.80 mA
     - 12.80 mA
     - 13.15 mA
     - 13.16 mA
   * - Active, LIN_EN low, CLK stopped
     - READY high
     - 12.79 mA
     - 12.79 mA
     - 13.15 mA
     - 13.15 mA

With CLK stopped in power-down only leakage is left, so the clocked sequencer draws 1.42 uA at tt and
1.78 uA at ff_hot of the power-down current with CLK running. While active it draws 6.6 uA at
tt and 8.1 uA at ff_hot. The last 0.125 us of the bias step draws 0.395 mA at tt and 0.414 mA at
ff_hot. With every enable high and 50 uA into IBIAS, the bias, the ladder and IBIAS itself draw
0.291 mA at tt, 0.274 mA at ss_cold and 0.301 mA at ff_hot at code 16 (``ibias`` bench, supply
current less the stage current).

The power-down row of the electrical characteristics is taken 1 to 2 us after EN falls from an
active period (wake bench) and reads 1.47 uA at tt and 2.47 and 2.73 uA at ff_hot. The table above is
taken 1 to 2 us after power-up and reads 0.04 uA lower at tt and 0.07 uA lower at ff_hot.

IBIAS
~~~~~

The pin's voltage at 50 uA sets the headroom that the board's source must leave. The incremental
resistance and the capacitance are those of the pin at that operating point, from an AC current into
the pin with every enable high (``ibias`` bench, code 16).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Pin voltage at 50 uA
     - 1.057 V
     - 1.104 V
     - 1.010 V
   * - Incremental resistance, DC
     - 7.42 kohm
     - 7.34 kohm
     - 7.33 kohm
   * - Parallel capacitance at 10 MHz
     - 0.062 pF
     - 0.049 pF
     - 0.075 pF

Iq and dVGS follow IBIAS, so a trim code holds only at the IBIAS at which it was found. At code 16
and tt, 10 % more IBIAS raises dVGS by 9.7 %, 28 mV or four trim steps. The ratios below are to the
values at 50 uA (13.04 mA of stage current, the current through the output coil, and 292.5 mV of
dVGS, V(VBM) - V(VBA)).

.. list-table::
   :header-rows: 1

   * - IBIAS
     - 40 uA
     - 45 uA
     - 50 uA
     - 55 uA
     - 60 uA
     - Slope of log against log IBIAS
   * - Stage current, tt
     - 0.819
     - 0.908
     - 1
     - 1.093
     - 1.189
     - 0.920
   * - dVGS, tt
     - 0.804
     - 0.902
     - 1
     - 1.097
     - 1.193
     - 0.975

At ss_cold and ff_hot the stage current's slope is 0.971 and 0.864 and that of dVGS 0.976 and 0.973.
The tables above were taken before the bias, trim and switches were drawn. With every block drawn
(``signoff sim benches/interface.toml ibias --corner tt`` at commit 38ff0e0) the pin sits at
1.077 V with 7.57 kohm at tt, the stage current at 50 uA is 13.05 mA with a slope of 0.911, and
dVGS is 291.4 mV with a slope of 0.976. The pin sits 20 mV higher than in the table, and the
mirror's diode is now drawn in 2.5 um fingers, which fall in another bin of the kit's model (not
run apart).

TRIM changes
~~~~~~~~~~~~

TRIM may change while READY is high. READY stays high, and the auxiliary gate and Iq move to their
new levels in about a microsecond. The settling times run from the TRIM edge at the pins until the
auxiliary device's gate stays within 2 % of its step, and Iq (averaged over one CLK period) within 2 %
of its final value. Zero means that Iq never left that band (``trim_step`` bench, tt, 1 kohm and
100 ps edges at the TRIM pins).

.. list-table::
   :header-rows: 1

   * - Code change
     - Auxiliary gate step
     - Gate within 2 % of the step
     - Iq within 2 %
     - Largest main gate excursion
     - READY
   * - 13 to 17
     - 28.9 mV
     - 1.04 us
     - 0
     - 1.5 mV
     - stays high
   * - 17 to 13
     - 29.0 mV
     - 0.99 us
     - 0
     - 1.6 mV
     - stays high
   * - 0 to 31
     - 224.8 mV
     - 1.22 us
     - 0.81 us
     - 11.8 mV
     - stays high
   * - 31 to 0
     - 224.8 mV
     - 0.87 us
     - 0.85 us
     - 16.4 mV
     - stays high

Logic pins
~~~~~~~~~~

The rules below follow from the sequencer RTL. Every rule but the first was run on its routed
netlist in kit cells, in the ``modes`` bench at tt and ff_hot and the ``pin_rules`` bench at tt and
ss_cold. No bench powers the sequencer up with EN and RST_N high. The figures are at tt unless a
corner is named.

- EN or RST_N must be low while VDD comes up. The sequencer has no power-on reset, and with both
  high from power-up its flops can wake with READY high and CAS_EN low, which leaves the stage
  without gain while READY is high, until EN or RST_N goes low.
- CLK must run to wake the stage. With CLK stopped, EN high leaves BIAS_EN low. BIAS_EN and AUX_EN
  rise at the second CLK edge after EN is high and CLK runs, CAS_EN at the 18th and READY at the
  50th.
- EN low or RST_N low powers the stage down without CLK. With CLK stopped, every output was low
  0.92 ns after EN fell and 0.88 ns after RST_N fell at tt (1.36 ns at ss_cold), and stayed low until
  CLK ran again. The sequence then restarted from the first edge.
- An EN low of 300 ps or more at the pin restarted the sequence in full at tt and one of 500 ps or
  more at ss_cold. Shorter lows, down to 50 ps, changed nothing, and none left the sequencer part
  cleared. Hold EN low for at least 1 ns to power down.
- A LIN_EN change moves AUX_EN at the next rising CLK edge, and READY stays high. AUX_EN moved 10.3 ns
  after a LIN_EN change 21 ns into a CLK period and 22.8 ns after one 9 ns into it.
- CLK may stop while the stage is active. Every output holds, READY stays high and Iq holds (12.79
  against 12.80 mA with LIN_EN low at tt), and EN or RST_N low still powers the stage down at once.

Pin capacitance
~~~~~~~~~~~~~~~

The logic pins' capacitance is the charge into the pin over a 0.2 ns ramp from 0 to VDD and back,
divided by VDD, at tt (``pin_charge`` bench for EN, RST_N, CLK and LIN_EN, ``trim_step`` for TRIM).
EN, RST_N and LIN_EN each drive one sky130_fd_sc_hd__buf_1, and CLK drives three
sky130_fd_sc_hd__dfrtp_1 and the sky130_fd_sc_hd__dlclkp_1 clock gate, so the kit's tt Liberty pin
capacitance plus the routed wire load is given beside it. The package adds its 150 fF pad to every
pin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Charge run, rising and falling
     - Liberty pins plus wire
   * - CLK
     - 13.7 fF, 13.7 fF
     - 16.7 fF (9.5 fF of pins, 7.2 fF of wire)
   * - EN
     - 3.63 fF, 3.63 fF
     - 4.09 fF (2.10 fF, 1.99 fF)
   * - RST_N
     - 3.46 fF, 3.46 fF
     - 3.92 fF (2.10 fF, 1.82 fF)
   * - LIN_EN
     - 2.75 fF, 2.75 fF
     - 3.21 fF (2.10 fF, 1.11 fF)
   * - TRIM[4:0]
     - 4.66 to 4.80 fF, 4.74 to 4.98 fF
     - not a kit cell, schematic without wire loads
   * - IBIAS
     - 0.062 pF at 10 MHz, in parallel with 7.41 kohm (AC at 50 uA, above)
     -

Not run for the interface
~~~~~~~~~~~~~~~~~~~~~~~~~

- The modes at ss_cold, and TRIM changes and the pin capacitance at ss_cold and ff_hot.
- Supply currents at 1.62 and 1.98 V at tt, and at other CLK frequencies than 32 MHz.
- IBIAS tracking at other codes than 16.
- EN dips at ff_hot, with CLK high or across a CLK edge (the RTL testbench covers those in zero-delay
  simulation), and the shortest RST_N low.
- Mismatch, and the pins in the package.

Package
-------

The specification's rows use the bare board. The stated package is a 3 x 3 mm QFN-16 with VSS on
the exposed paddle, modelled in ``benches/package.spice``: every signal pin on a 1 nH bond with a
150 fF pad and k = 0.3 to its neighbours, the die's VSS on four down-bonds of 0.2 nH (k = 0.5) to
the paddle and on pins 4 and 9 beside RFIN and RFOUT, 0.1 nH from the paddle to board ground (a
four-layer board with a via array), and board coils that resonate at 5 GHz. The pin order is in
the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Least K, where Mason's U exceeds 1, coil Q of 10 and 40
     - 1.397
     - 1.473
     - 1.281
   * - Least mu, same
     - 1.010
     - 1.010
     - 1.010
   * - Largest paddle-to-board inductance for K and mu above 1, coil Q of 40 (``board_ground_nh_max``)
     - 0.65 nH
     - 0.80 nH
     - 0.50 nH
   * - Power gain, best code
     - 12.91 dB
     - 13.57 dB
     - 14.27 dB
   * - IMD3 at the DC pick
     - -67.03 dBc
     - -64.62 dBc
     - -63.21 dBc

The stability figures and the packaged two-tone figures at tt come from ``signoff run
signoff/wralin.toml`` at commit 38ff0e0, with every analog block extracted. The packaged two-tone
figures at ss_cold and ff_hot come from ``signoff sim signoff/wralin.toml twotone_package`` outside
CI with the core alone drawn, and were not run again with the other blocks drawn. The board must keep the paddle's
return to ground under the inductance above, with margin.

Curves
------

IMD3 against trim code at -20 dBm a tone, from the model at each corner with transistor points at
tt. The model's IMD3 at the a3 null is far below what the transistors give, because second-order
products at 2f and at the tone difference return through the stage's impedances and mix with the
tones again. That is a third-order term with memory, which the DC sweep behind the model does not
see, and it moves the two-tone optimum four codes below the least swept a3 at tt (Trim above, and
the note on the stage's second-order terms).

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

Output power at f1, 2f1 and 3f1 and supply current against available input power, one tone at tt,
code 17, with a cross at the 1 dB compression point (power.tt, ``make largesignal`` at commit
922fdcb, extracted):

.. image:: largesignal_power_tt.png

IMD3 against available input power a tone at tt, codes 17 and 13, with the least-squares lines from
-26 to -12 dBm a tone (im3_power_17.tt and im3_power_13.tt, ``make largesignal`` at commit 922fdcb,
extracted):

.. image:: largesignal_imd3_tt.png

Supply current through wake-up and power-down at tt, codes 0 and 31:

.. image:: datasheet_wake_tt.png

Layout of the drawn core (294.32 by 143.88 um):

.. image:: layout.png

Layouts of the bias (145.30 by 41.45 um), the gate switches (27.40 by 18.40 um) and the trim
(403.43 by 57.43 um):

.. image:: layout_bias.png
.. image:: layout_gatesw.png
.. image:: layout_trim.png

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
- The retrim search in the package, and trim drift in the package or over mismatch samples.
- IMD3 against input power at ss_cold and ff_hot and at codes other than 17 and 13, and two-tone
  harmonics at ss_cold and ff_hot.
- Compression, harmonics and the port impedances in the package, at the crossings of the ranges and
  over mismatch samples, and the port impedances at other frequencies or under drive.
- The cascode margin under a single tone near compression. The two-tone sweep gives 0.30 V at
  -12 dBm a tone at code 17.
- Lines above 3f1, and IMD5. No third-order intercept is given, because the IMD3 slope is 1.91 and
  2.04 dB a dB rather than 2, and an intercept extrapolated from one drive would depend on it.
