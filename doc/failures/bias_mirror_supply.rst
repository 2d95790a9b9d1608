Mirror currents following VDD
=============================

With standard-threshold pfets the reference diode needed 1.2 V of gate drive, which left its
drain at 0.42 V at 1.62 V. The nfet cascode under it then fell into triode, and without pfet
cascodes the VBM feed followed its own drain voltage. Iq at tt and code 0 moved from 11.66 to
12.27 mA over 1.62 to 1.98 V, 3.1% below its 1.8 V value at the low end (operating-point deck
op_tt_0 in build/bias_run, schematic). The mirror pfets are now low-threshold devices, which
leave the reference 0.9 V of drain, and every mirror pfet that feeds the replica has a cascode.
The same deck then gives 13.39, 13.71 and 13.97 mA.
