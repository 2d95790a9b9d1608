Behavioural model
=================

The stage is modelled as a memoryless transconductance referred to RFIN,
i = a1 v + a2 v^2 + a3 v^3, in ``model/wralin_stage.va``. OpenVAF compiles it (``make model``) into
``build/model/wralin_stage.osdi``, which ngspice loads with its ``osdi`` command. The module uses
plain contributions only, so none of the constructs that OpenVAF gets wrong (cross, timer,
transition, idtmod, absdelay) appear.

Around the cubic the model circuit has the same 50 ohm two-tone source, board coils and load as the
transistor bench. The macro's input and output admittances at 900 MHz, read from an AC run of the
macro at the same code, are placed at RFIN and RFOUT as a shunt R with a C or an L.

Coefficients
------------

The coefficients come from the trim search of the twotone bench, run inside the model bench on the
corner's own netlist (``wralin/macrobench.py`` holds the code that both benches use). At each code:

- an AC run at 900 MHz gives the division from RFIN to each gate,
- a DC sweep moves both gates together, each by its own division of a step at RFIN, and the supply
  current is recorded,
- a fifth-order least-squares fit over plus and minus the two-tone envelope at RFIN gives a1, a2
  and a3.

The envelope is that of the input power in use, so a power raised for the comparison gets a fit
over its own swing (RV-13).

Model bench
-----------

``benches/model.py`` compares the model with the transistors at three codes whose transistor IMD3 is
worse than -45 dBc, at tt, and prints the worst difference as ``imd3_error_db``.

1. The trim search runs at -20 dBm a tone and ranks the codes by the IMD3 that their fit predicts.
2. The power rises in 2 dB steps. A power at which the fit gives fewer than three codes worse than
   -45 dBc is passed over without transients. Above -20 dBm only the six worst codes are refitted,
   over the new swing.
3. At the first power where the fit's three worst codes all qualify, the two-tone transient runs on
   the transistors at each of them. The bench stops with no figure if any two-tone gain is more than
   1 dB below or above the small-signal gain, and moves to the next power if any code is better than
   -45 dBc.
4. The Verilog-A stage runs at the same power and codes, and the bench prints the codes, the power
   (``model_pin_dbm``), the cascode's least Vds - Vdsat on the transistors (``vds_margin_v``) and
   ``imd3_error_db``.

Results
-------

From ``signoff sim signoff/wralin.toml model --corner tt`` on the extracted core (gate switches,
bias and trim as schematics), and once with ``--schematic``:

.. list-table::
   :header-rows: 1

   * - Code at -14 dBm a tone
     - Transistors, extracted (dBc)
     - Model, extracted (dBc)
     - Transistors, schematic (dBc)
     - Model, schematic (dBc)
   * - 31
     - -41.61
     - -40.53
     - -41.90
     - -40.57
   * - 30
     - -42.02
     - -41.13
     - -42.33
     - -40.99
   * - 29
     - -42.48
     - -41.60
     - -42.81
     - -41.86

- ``imd3_error_db`` is 1.08 dB extracted and 1.34 dB schematic, against the 3 dB limit.
- Three codes first qualify at -14 dBm a tone. At -16 dBm the transistors gave -45.00, -45.37 and
  -45.80 dBc at codes 31 to 29 (an earlier run of the same bench, which still ran transients there).
- The cascode keeps 0.48 V of Vds - Vdsat at -14 dBm (0.47 V on the schematic), well above the
  0.1 V that the model needs.
- The model's gain is within 0.15 dB of the transistors' and ``|Y21|`` / a1 is 1.00, so the DC
  transconductance holds at 900 MHz.
- The model reads IMD3 about 1 dB worse than the transistors at every compared code.

The bench takes about 5.5 minutes on one thread, of which the -20 dBm search is 1.5 minutes and
each transistor transient about one minute.

Where the model stops holding
-----------------------------

The model knows nothing of the drain. Once the cascode leaves saturation on the envelope peaks its
IMD3 is too optimistic, and near the a3 null the terms that a memoryless cubic leaves out dominate.
``make sweep`` records both (doc/sweep.rst).

Planted fault
-------------

``tests/faults/replica_finger_width.patch`` enters the replica's main-device fingers at half their
width, so Iq and the gain rise and the drain swings further. At the comparison power the cascode is
left with 0.10 to 0.12 V, and the transistors read 4.5 to 4.7 dB worse than the model
(``imd3_error_db`` 4.71 at -16 dBm, codes 0 to 2, extracted), so ``model_agreement`` fails.

Other slips were run on copies and rejected because they do not move the figure far enough
past 3 dB to be a dependable test:

- the cascode-gate stack resistor at 55 or 70 um instead of 35 um, which raises x but leaves the
  cascode 0.35 and 0.31 V (error 1.09 and 1.28 dB), because the stack's feed leaves saturation,
- the cascode bypass cells at 2.2 um a side instead of 22 um, which gave 4.81 dB on the schematic but
  only 3.27 dB on the extraction, where the gate bus's own capacitance still bypasses part of it.
- the bypass strap's estimate entered as 47 nH instead of 47 pH in the macro's netlist, which gave
  17.3 dB, but with a two-tone gain 10 dB above the AC gain. That is a slip in an estimate rather
  than in a circuit, and the bench now refuses a gain that far above small signal.
