Main drain too low after the bias repair
========================================

The repaired bias first set the cascode gates 0.4 V above a diode at the cascode's density, which
put the main drain x at 0.44 V. On the extracted core at tt the stage then reached -59.8 dBc at
code 14 and improved on the bypassed stage by only 11.1 dB, against -67.1 dBc and 15.8 dB before
the repair (schematic). The main device's own drain conductance adds a third-order term that
the auxiliary device does not cancel.

The stack resistors were lengthened from 21.3 um to 35 um. Extracted twotone runs at tt gave:

.. list-table::
   :header-rows: 1

   * - Stack resistor
     - x (V)
     - IMD3 (dBc)
     - Improvement (dB)
     - Cascode margin (V)
   * - 21.3 um
     - 0.439
     - -59.8
     - 11.1
     - 0.93
   * - 28 um
     - 0.548
     - -63.0
     - 13.2
     - 0.82
   * - 35 um
     - 0.639
     - -64.6
     - 14.4
     - 0.72

We kept 35 um. At 1.62 V the feed pfets leave saturation and x follows VDD down, to 0.54 V at
ss_cold, where IMD3 is -62.9 dBc. Each figure is from ``signoff sim signoff/wralin.toml twotone
--corner CORNER --samples 0`` on the merged extraction of the drawn core.
