Stability in the package
========================

The stage must stay unconditionally stable in its QFN-16 package on any board that meets the
requirements below, and not only on the board of the specification. Two VSS pins and a damped
bypass loop hold the margin. Pin 4 sits beside RFIN and pin 9 beside RFOUT, and each is bonded to the macro's VSS pads. Each
bond carries the RF return next to its signal bond, so their coupling (k = 0.3) cancels part of
the loop inductance, and each pin reaches board ground through its own via rather than through
the paddle. The four down-bonds to the exposed paddle are kept. The seam between the cascode
bypass plane and the vss plate, which the level above the core closes, is closed by a metal 4
resistor of 1 ohm (``rseam`` in ``cells/wralin.spice``), so the bypass loop no longer leaves a band
near 20 GHz where the stage can give power gain. The macro's ports and the core's layout are
unchanged.

Board requirements
------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - Layers
     - four, with a ground plane on the layer below the package
   * - Paddle
     - soldered to an array of vias, 0.1 nH in all from the paddle to the ground plane
   * - Pins 4 and 9
     - VSS, each on its own via to the ground plane beside the pin, at most twice the paddle's
       inductance
   * - L-match coils
     - any Q from 10 to 40 at 900 MHz, self-resonance near 5 GHz

The margin was held with twice the stated paddle inductance (0.2 nH, and 0.4 nH for each pin's
via), so a board whose paddle vias come to 0.2 nH still meets it while each VSS pin's via stays
within 0.4 nH. Coil loss only adds damping, so the Q = 40 coils are the case that sets the limit.

How the bench judges
--------------------

``sparam_package`` runs codes 0, 16 and 31 and bypass, each with board coils of Q = 10 and Q = 40,
with the straps at twice their estimate. The sweep runs from 0.1 to 30 GHz at 200 points a decade.
Mason's U comes from the same S-parameters. Where U is at most 1 (and neither port's
short-circuit conductance is negative) the two-port is passive and cannot oscillate, so K and mu
are judged only where U exceeds 1. The bench prints ``f_passive_ghz``, the frequency above which
every case stays passive, and refuses a run whose sweep still has U above 1 at 30 GHz. A least K
or mu on the top point of the sweep is refused.

mu is the exception at the low end. Below a few hundred MHz the 12 pF output block leaves port 2
nearly open, so mu tends to 1 from above as the frequency falls, while K grows without bound
(K is 262 and mu 1.010 at 0.1 GHz, code 0, Q = 40, tt). A least mu on the 0.1 GHz point is
therefore kept, as the least over the specification's band. In a study copy of the bench swept
from 1 MHz, mu falls to 1.0006 near 25 MHz with Q = 40 coils, where U is 1.005, and to within
0.001 of 1 at 1 MHz with Q = 10 coils. Keeping the low end is a choice of this bench, because a
sweep that also refused a least mu on its lower end could not pass at any corner.

``k_min`` and ``mu_min`` are printed with the paddle at twice its stated inductance. The
bisection then halves 0 to 1.6 nH of paddle inductance six times, to 25 pH, against the least of
K and mu over all cases and both coil Qs. It prints ``board_ground_nh_max``, the largest paddle
inductance shown stable, and ``board_ground_coil_q``, the coil Q of the case that failed just
above it.

Results
-------

Extracted core, schematic gate switches, bias and trim, from ``signoff run signoff/wralin.toml``
in the CI run at commit ea87a28 on a clean clone. The first columns of the second table are
``signoff sim signoff/wralin.toml sparam_package --corner CORNER -j 1`` with the VSS pins but
before the seam resistor, outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``k_min``
     - 1.232
     - 1.298
     - 1.132
   * - Set by
     - code 0, Q = 40, 8.51 GHz
     - code 0, Q = 40, 3.43 GHz
     - code 0, Q = 40, 9.44 GHz
   * - ``mu_min``
     - 1.010
     - 1.010
     - 1.010
   * - Set by
     - bypass, Q = 40, 0.1 GHz
     - bypass, Q = 40, 0.1 GHz
     - bypass, Q = 40, 0.1 GHz
   * - ``f_passive_ghz``
     - 8.61
     - 8.22
     - 9.55
   * - ``board_ground_nh_max`` (nH)
     - 0.35
     - 0.375
     - 0.30
   * - ``board_ground_coil_q``
     - 40
     - 40
     - 40

.. list-table:: Without the seam resistor
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``k_min``
     - 1.014
     - 1.009
     - 1.014
   * - ``mu_min``
     - 1.005
     - 1.003
     - 1.006
   * - Both set by
     - code 0, Q = 40, 20.4 to 20.7 GHz
     - code 0, Q = 40, 20.4 GHz
     - code 0, Q = 40, 20.7 to 20.9 GHz
   * - ``f_passive_ghz``
     - 21.38
     - 21.13
     - 21.63
   * - ``board_ground_nh_max`` (nH)
     - 0.35
     - 0.375
     - 0.325

Near 3.5 GHz the common-ground loop through the paddle sets the paddle limit, at Q = 40 in every
corner. Without the seam resistor a narrow band near 20 GHz, where U just exceeded 1, set
``k_min`` and ``mu_min`` with the paddle at 0.2 nH. It came from the cascode bypass loop (56 pH at
twice its estimate), appeared with the VSS pins, and left K only 0.009 above 1 at ss_cold, a
margin decided by losses the models leave out. With the loop damped the stage is passive above
8.2 to 9.6 GHz, and the least K lies below that. The least mu now sits on the sweep's low end,
where the output block leaves port 2 nearly open. One corner took about 40 s.

Packaged two-tone runs, 900 and 910 MHz at -20 dBm a tone, ``benches/twotone.py --package``, with
the two-tone bench's converged settings and the seam resistor:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, Q = 10
     - tt, Q = 40
     - ss_cold, Q = 10
     - ff_hot, Q = 10
   * - Power gain at 900 MHz (dB)
     - 12.92
     - 13.58
     - 13.57
     - 14.27
   * - IMD3 at the best code (dBc)
     - -66.71 (code 17)
     - -66.54 (code 17)
     - -64.62 (code 10)
     - -63.21 (code 7)
   * - IMD3 with the auxiliary gates pulled down (dBc)
     - -51.74
     - -51.30
     - -49.31
     - -51.79
   * - IMD3 improvement (dB)
     - 14.96
     - 15.23
     - 15.32
     - 11.42

The tt, Q = 10 column is the CI run at ea87a28. The others are ``signoff sim signoff/wralin.toml
twotone_package --corner CORNER`` outside CI, the Q = 40 column on a copy of the project in which
only the package's default coil Q was set to 40. At ff_hot the least swept a3 picks the steep null
at code 7 (listed in signoff/pending).

Study of the dip
----------------

We found the term that sets the dip on copies of the packaged bench's deck at tt, codes 0, 16 and
31 and bypass, Q = 40 coils, the paddle at 0.2 nH and straps at twice their estimate, changing one term
at a time. The first rows keep the earlier pin order, with no VSS pin. K is the least where U
exceeds 1 between 1 and 6 GHz, which was code 0 in every row.

.. list-table::
   :header-rows: 1

   * - Change
     - Least K near the dip
     - Note
   * - none (earlier pin order)
     - 0.938 at 3.47 GHz
     - mu 0.909; 1.198 with Q = 10 coils
   * - paddle to board ground ideal
     - 1.537 at 3.31 GHz
     - the paddle's inductance sets the dip
   * - down-bonds ideal
     - 1.094 at 3.47 GHz
     -
   * - on-die return (``lreturn``) ideal
     - 0.936 at 3.80 GHz
     - drawing the route buys nothing
   * - on-die return at a 30 um estimate
     - 0.943 at 3.63 GHz
     - and U rises above 1 near 22 GHz
   * - bypass loop inductance ideal
     - 0.944 at 3.47 GHz
     -
   * - input load returned straight to board ground
     - 0.620 at 3.89 GHz
     - its own return makes the dip worse
   * - 0.6 ohm more in the return
     - 0.929 at 3.47 GHz
     - damping there does not help
   * - VSS pins 4 and 9, as now
     - 1.250 at 3.47 GHz
     - ``k_min`` 1.014 at 20.4 GHz
   * - as now, pin bonds not coupled to RFIN and RFOUT
     - 1.091 at 3.47 GHz
     - the coupling buys 0.16
   * - as now, pin vias at 0.2 nH
     - 1.311 at 3.47 GHz
     -
   * - as now, bypass loop inductance ideal
     - 1.258 at 3.47 GHz
     - no band with U above 1 near 20 GHz
   * - as now, on-die return ideal
     - 1.490 at 3.63 GHz
     - K 0.835 at 20.9 GHz
   * - as now, 2 ohm in the bypass loop
     - 1.234 at 3.47 GHz
     - no band with U above 1 near 20 GHz, ``f_passive`` 8.51 GHz
   * - as now, seam closed by a metal 4 resistor of 0.5 ohm (3.2 um)
     - ``k_min`` 1.244
     - ``f_passive`` 8.61 GHz
   * - as now, seam resistor of 1 ohm (6.4 um), the design
     - ``k_min`` 1.232
     - ``f_passive`` 8.61 GHz
   * - as now, seam resistor of 2 ohm (12.8 um)
     - ``k_min`` 1.193
     - ``f_passive`` 8.81 GHz

With the earlier pin order, none of the levers on the die moved the dip, and returning the input
load apart from the stage made it worse, so the input load stays on the shared return. The two VSS
pins act on the paddle's share directly. Once they are in, the on-die return does move the dip
(1.250 to 1.490 with its inductance at zero), but K in the band near 20 GHz then falls to 0.835,
so a shorter drawn route alone would not help. Resistance in the bypass loop removes that band.
The loop leaves the core on its bypass port and closes at the level above, so the damping is the
resistor that closes the seam, a metal 4 strip of the kit's res_generic_m4 (0.3 by 6.4 um), with
its length added to the loop's inductance estimate. We took 1 ohm rather than 0.5 ohm, because the
strip's temperature coefficient (3.4e-3/K) takes it to 0.76 ohm at -40 C. The seam-resistor rows
are full ``sparam_package`` runs at tt (all cases, both coil Qs, the paddle at 0.2 nH).

Not run
-------

- Any packaged run at the crossings of the specification's ranges.
- The Q = 40 two-tone run at ss_cold and ff_hot.
- An RC extraction of the bypass loop with its seam resistor, and the resistor drawn (the level
  above the core is not drawn yet).
- More than four down-bonds, and the input load on its own bond to a second ground pin.
