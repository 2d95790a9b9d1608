Second-order terms of the stage
==============================

The trim rule picks the code with the least swept a3, which a DC sweep of the whole stage reads.
The two-tone optimum lies below it: at tt the DC pick is code 17 on the bare board and in the
package, while the two-tone optimum is code 13 bare and code 12 in the package, 6.9 and 11.0 dB
better than the pick (this study's baselines). Near the null the model sweep found the model's
gap to the transistors flat with drive, with both rising 2 dB a dB (Model sweep, Where the model
holds), so the missing term is third order with memory. The candidate is the second-order
interaction: products at 2f (1.80 to 1.82 GHz) and at the 10 MHz tone difference flow through an
impedance and mix with the tones again. A DC sweep sees every impedance at DC only.

We made one suspect at a time ideal in its own band, on a copy of the deck, and found the optimum
code again with the same two-tone transient. Each term's move of the optimum shows how much of
the gap it carries.

How a term is made ideal
------------------------

A net is split between the devices that should see it ideal and everything else. A voltage source
in series with the split feeds the device terminal V(net) - H (V(net) - V(ref)), where H is a band
filter built in an isolated network of ideal elements (second-order sections of a 1 kohm
resistor into an ideal L and C, each fed by a VCVS buffer). The series source carries the
devices' own current back to the net, so the circuit stays connected as drawn and only the split
terminals see the band removed. H is zero at DC, so the operating point and the DC trim search do
not change. In every run the DC pick came out as in the baseline.

.. list-table::
   :header-rows: 1

   * - Suspect
     - Split
     - Reference
     - Band
   * - Source return at 2f
     - the core's vss port from the macro's core_vss node (the stage strips, return strap, bypass
       loop and package lie beyond it)
     - node 0, the bench's ground on the bare board and the board ground in the package
     - 2f
   * - Source return at 10 MHz
     - the same
     - node 0
     - 10 MHz
   * - Node x at 2f
     - the drains of M1 and M2 (X0, X16) from xstage_x, which keeps the cascode source and every
       extracted capacitor
     - the core's vss port
     - 2f
   * - Cascode gate at 2f
     - the gate of M3 (X2) from gc, which keeps the bypass capacitors and the extracted capacitors
     - the core's vss port
     - 2f
   * - Gates at 10 MHz
     - the gates of M1 and M2 from gm and ga
     - the core's vss port
     - 10 MHz
   * - rfout-to-x coupling
     - no split: the extracted capacitor between rfout and xstage_x (Cw33, 224.3 fF, the only one)
       is removed. The cascode's own Cgd and Cds stay.
     - 
     - all frequencies

The 2f filter is a stop band of three notches at 1.795, 1.81 and 1.825 GHz with a Q of 30 each,
so the device sees the net through the notches and H is what they remove. The 10 MHz filter is a
band pass of a second-order Butterworth high pass at 2 MHz and low pass at 50 MHz, whose phases
cancel at 10 MHz. The AC run of each filter alone, with its series source and a 1 kohm load, gave:

.. list-table::
   :header-rows: 1

   * - Filter
     - 1 - H in its band, worst
     - 1 - H at 900 MHz
     - 1 - H at 1 Hz
   * - 2f
     - -23.2 dB over 1.79 to 1.83 GHz
     - -0.006 dB, -3.8 degrees
     - 1.000000
   * - 10 MHz
     - -24.2 dB over 9 to 11 MHz
     - +0.027 dB, +0.01 degrees
     - 1.000000

Both meet the bounds that the bench enforces: at least 20 dB of suppression in the band and
0.05 dB at 900 MHz. The AC figures agree with the filters' transfer functions within 2.3e-5.
The stage's gain at a given code moved by at most 0.03 dB under any single idealisation (table
below).

The phase of the 2f filter at 900 MHz is the price of a stop band 2.2 % wide: the fundamental at
the split terminal is changed by a vector of 0.066 of itself. Narrower notches lose the band's
edges, and a single notch of the same Q leaves them near -5 dB. A band pass whose output is
subtracted is the same filter written as H, so it gives no better trade. The 10 MHz filter
passes 2 to 50 MHz, so it also takes part of the envelope's neighbourhood (20 MHz, and the bias
networks' settling above 2 MHz). Its 2 MHz poles settle in about 100 ns, longer than the bench's
40 ns of settling, so the start of each record carries their transient, which the window weights
lightly. We did not measure that effect separately.

Results
-------

All runs are at tt on the merged extraction of the core, with the gate switches, bias and trim as
schematics, at -20 dBm a tone, and with the two-tone bench's converged settings (4 ps, reltol
1e-5, residual error 0.05 dB). The move is the optimum's code less the baseline optimum of the
same board. Gain is the power gain at the optimum code.

.. list-table:: Bare board
   :header-rows: 1

   * - Case
     - Optimum code
     - IMD3 at the optimum (dBc)
     - IMD3 at the DC pick, code 17 (dBc)
     - Gain (dB)
     - Move (codes)
   * - Baseline
     - 13
     - -74.25
     - -67.34
     - 13.106
     - 0
   * - Source return at 2f
     - 14
     - -72.22
     - -67.42
     - 13.009
     - +1
   * - Source return at 10 MHz
     - 15
     - -73.62
     - -69.75
     - 12.915
     - +2
   * - Node x at 2f
     - 14
     - -75.30
     - -68.98
     - 12.981
     - +1
   * - Cascode gate at 2f
     - 14
     - -74.52
     - -68.42
     - 12.996
     - +1
   * - Gates at 10 MHz
     - 15
     - -73.97
     - -69.67
     - 12.941
     - +2
   * - rfout-to-x coupling
     - 13
     - -74.71
     - -67.48
     - 13.079
     - 0
   * - All six together
     - 16
     - -73.47
     - -72.01
     - 12.792
     - +3
   * - Both 10 MHz terms together
     - 15
     - -74.00
     - -69.99
     - 12.940
     - +2
   * - The three 2f terms together
     - 15
     - -72.85
     - -68.99
     - 12.879
     - +2

.. list-table:: In the package
   :header-rows: 1

   * - Case
     - Optimum code
     - IMD3 at the optimum (dBc)
     - IMD3 at the DC pick, code 17 (dBc)
     - Gain (dB)
     - Move (codes)
   * - Baseline
     - 12
     - -77.68
     - -66.71
     - 13.369
     - 0
   * - Source return at 2f
     - 13
     - -74.04
     - -67.22
     - 13.260
     - +1
   * - Source return at 10 MHz
     - 14
     - -76.37
     - -69.13
     - 13.170
     - +2
   * - Node x at 2f
     - 13
     - -78.36
     - -68.34
     - 13.240
     - +1
   * - Cascode gate at 2f
     - 13
     - -77.45
     - -67.76
     - 13.255
     - +1
   * - Gates at 10 MHz
     - 14
     - -76.91
     - -68.97
     - 13.195
     - +2
   * - rfout-to-x coupling
     - 12
     - -78.42
     - -66.81
     - 13.340
     - 0
   * - All six together
     - 15 (16 within 0.01 dB)
     - -74.15
     - -71.59
     - 13.031
     - +3 (+4 at 16)

Every optimum above has a worse code on both sides. In the packaged baseline code 11 is only
0.06 dB worse than code 12, which is at the bench's residual error, so that optimum is 11 or 12.
The IMD3 of every code that each walk ran is in the record that ``make second_order`` writes.

Which term sets the optimum
---------------------------

No single term carries the gap. On both boards the two 10 MHz cases move the optimum furthest
(two codes), the three 2f terms one code each and the coupling capacitor none. The two 10 MHz
cases overlap: the gates' split removes the 10 MHz part of VGS whatever its source, so it
includes the sources' own 10 MHz motion on the return, and their moves and figures are alike.
Both together move it by the same two codes. The three 2f terms together move the bare
optimum by two codes. With all six made ideal at once
the optimum lands at code 16 on the bare board, within one code of the DC pick, and IMD3 at the
DC pick improves from -67.34 to -72.01 dBc. In the package the walk stops at code 15, but code
16 is within 0.01 dB of it, far inside the bench's residual error, so the combined optimum lies
one or two codes below the pick. IMD3 at the pick improves there from -66.71 to -71.59 dBc.

Making one 2f term ideal can raise the floor at the optimum as well as move it: with the source
return ideal at 2f the best IMD3 is -72.22 dBc bare and -74.04 dBc packaged, about 2 and 3.6 dB
worse than the baselines. We read this as the return's 2f term partly cancelling another term at
the baseline optimum. The floor that remains with everything ideal (-73.5 dBc bare, -74.2 dBc
packaged) comes from terms that no filter here touches.

We found no single cheap change that removes the gap, because no term dominates, and we
simulated no design change. The largest pair points at the 10 MHz part of VGS. Removing the
10 MHz from the return alone moves the optimum as far as removing it from VGS, so we read it as
the sources' motion on the return against gates that the DC blocks hold at 10 MHz.

What the idealisations leave
----------------------------

- Each split makes its band ideal only at the named device terminals. The net itself still
  carries the band's voltage into every capacitor and device on it.
- The return's split is against node 0. The splits inside the core are against its vss port, so
  the gates' split idealises VGS and not the gates' voltage against the board.
- Third harmonics, rfout at 2f, node x and the supply at 10 MHz, the gate networks at 2f and the
  devices' own capacitance nonlinearity were not made ideal.
- The removed coupling is Cw33 alone. The cascode's Cgd and Cds and the other extracted
  capacitors on xstage_x stay.

What was run
------------

Every figure comes from ``benches/second_order.py``, run by ``signoff sim
benches/second_order.toml second_order`` (bare) or ``second_order_package`` with ``--corner tt
--samples 0 -j 1``, one run for each case and board, with the case in ``SECOND_ORDER_CASE`` and the
walk's first code in ``SECOND_ORDER_START``. These are the commands that ``make second_order``
issues, and the filter check is its ``second_order_filters`` run. The core is the merged
extraction built by ``make extracted`` from the layout at commit 162065c, which the study does
not change. The baselines and the single terms on the bare board ran with the study bench of
commit 669640f (the two baselines and node x at 2f from the working tree just before it). It
builds the same single-term decks as the later version, apart from element names, and printed
its summary differently. Every other run used the bench of commit 0d58d4f, which the later
commits leave unchanged. Three walks ran at a time, each on one thread.

The walks of the single terms started at their board's baseline optimum, the cases with all six
terms at the DC pick, and the groups of two and three terms at code 15. The bare baseline started
at code 13, its optimum in the earlier scan of codes 9 to 17 (Two-tone bench, Convergence at the optimum), and confirmed it: 13 gives
-74.25 dBc against -74.49 dBc in that scan, 12 and 14 -73.50 and -73.92 dBc, 17 -67.34 dBc. The
netlist has gained the bypass loop's seam resistor since. The packaged baseline walked from its
DC pick. ``make second_order`` as a whole, which starts both baselines at their DC picks, was not
run end to end. Its runs here took 5.0 hours of one thread in all, about 160 s a transient bare
and 200 s packaged.

Only tt was run. No other corner, mismatch sample, drive level or schematic core was run.
