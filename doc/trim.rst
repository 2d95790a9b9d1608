Trim as a user runs it
======================

The specification's rows take the code with the least swept a3, found by DC sweeps of the whole
stage. That rule stays the rule of its rows. On a board nobody can sweep a3, so a user trims the
way a test bench measures: two tones at -20 dBm, and the code with the lowest IMD3. We run that
search in the ``retrim`` bench on the same extracted netlists as the two-tone bench, and hold the
distance between the two picks in a row of our own, ``dc_pick_loss``.

Retrim bench
------------

``benches/retrim.py`` first finds the DC pick exactly as the two-tone bench does, then runs
two-tone transients in rounds of four codes, one ngspice session each:

- The first round takes the DC pick and the three codes nearest it.
- Each later round takes the next four codes beyond the best code on the side that has not run.
- The search stops once the best code has a worse code on both sides, or the end of the range on
  one side. After five rounds without that, the bench fails.

Every transient uses the two-tone bench's converged settings (a 4 ps step, reltol 1e-5, a 300 ns
record through a Blackman window), whose residual error is 0.05 dB (doc/twotone.rst). The bench
prints every code within twice that, 0.1 dB, of the best. It prints ``dc_pick_code``,
``imd3_dc_pick_dbc``, ``retrim_code``, ``imd3_retrim_dbc`` and ``dc_pick_loss_db``, and writes
``retrim.csv`` with the gain, power and cascode margin of every code that ran.

Results
-------

``signoff sim signoff/wralin.toml retrim --corner CORNER -j 1 --samples 0`` at commit 1d13a66, on
the extracted core with the other blocks as schematics, bare board, -20 dBm a tone:

.. list-table::
   :header-rows: 1

   * - Corner
     - DC pick
     - Retrim
     - Loss
     - Within 0.1 dB
     - Codes run
   * - tt
     - 17, -67.34 dBc
     - 13, -74.25 dBc
     - 6.92 dB
     - 13
     - 11 to 18
   * - ss_cold
     - 10, -65.19 dBc
     - 8, -69.99 dBc
     - 4.80 dB
     - 8
     - 4 to 11
   * - ff_hot
     - 7, -64.08 dBc
     - 12, -66.61 dBc
     - 2.53 dB
     - 11, 12
     - 5 to 16

IMD3 by code (dBc):

.. list-table::
   :header-rows: 1

   * - Code
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
   * - tt
     -
     -
     -
     -
     -
     -
     -
     - -72.63
     - -73.50
     - -74.25
     - -73.92
     - -72.12
     - -69.69
     - -67.34
     - -65.26
   * - ss_cold
     - -61.97
     - -62.98
     - -64.81
     - -67.48
     - -69.99
     - -68.72
     - -65.19
     - -62.16
     -
     -
     -
     -
     -
     -
     -
   * - ff_hot
     -
     - -62.10
     - -63.12
     - -64.08
     - -64.94
     - -65.67
     - -66.20
     - -66.53
     - -66.61
     - -66.47
     - -66.12
     - -65.61
     - -64.97
     -
     -

The DC pick lies above the two-tone optimum by four codes at tt and two at ss_cold. At tt and
ss_cold the optimum is sharp, with IMD3 rising by 2 to 2.5 dB a code on either side, so one code of
error costs about 2 dB. At ff_hot the DC pick is the steep a3 null below the auxiliary device's
gm'' peak (signoff/pending, trim_range), and the two-tone response has no minimum there at all.
IMD3 falls steadily from code 5 to a broad minimum from code 11 to 13.

In CI, ``retrim`` runs at tt in ``signoff run signoff/wralin.toml``, and ``dc_pick_loss`` holds the
loss at 1 dB at most. It fails today and stays in signoff/pending with its figure. The run took
5 min of wall time at tt with four sessions and nothing else heavy running, and 8 and 18 min at
ss_cold and ff_hot with the machine shared.

Trim drift
----------

A part is trimmed once, at test, near room temperature. ``make trimdrift`` (outside CI) runs
``retrim`` at 27 C at each process corner with that corner's own supply and passives (tt at
1.80 V, ss at 1.62 V with high passives, ff at 1.98 V with low passives), then holds the code it
found and runs the two-tone bench (``held_code`` in ``benches/trimdrift.toml``) at -40 and 85 C.
The corners at 27 C and the temperature ends other than ss_cold and ff_hot are added by
``benches/trimdrift.toml`` and leave the locked corners alone. The figures below come from
``make trimdrift`` at commit 8f66773, extracted core, bare board, -20 dBm a tone:

.. list-table::
   :header-rows: 1

   * - Process
     - Code found at 27 C
     - 27 C
     - -40 C
     - 85 C
     - Best code retrimmed at the end
   * - tt
     - 13
     - -74.25 dBc
     - -61.92 dBc
     - -74.12 dBc
     - not run
   * - ss
     - 3
     - -74.81 dBc
     - -61.69 dBc
     - -66.55 dBc
     - 8 at -40 C, -69.99 dBc
   * - ff
     - 12
     - -68.89 dBc
     - -65.52 dBc
     - -66.61 dBc
     - 12 at 85 C, -66.61 dBc

The null moves with temperature, mostly below room temperature. At tt the code found at 27 C
loses 12.3 dB at -40 C and almost nothing at 85 C. At ss the best code moves from 3 at 27 C to 8
at -40 C, and holding 3 costs 8.3 dB there against a retrim. One room-temperature trim still keeps
IMD3 at -61.7 dBc or better over the range at the three process corners, 21.7 dB inside the
specification's -40 dBc. A trim that holds its margin over temperature needs an ITRIM that follows
the null (Wralin architecture, Later).

At ss and 27 C the least swept a3 lies at code 0, the bottom of the range, while the two-tone
optimum is code 3. At ff and 27 C the two-tone minimum is broad (codes 11 and 12 within 0.1 dB,
-68.85 and -68.89 dBc), as it is at ff_hot.
