ITRIM high once the mirror was drawn in fingers
===============================================

The bias row ``itrim_match`` (ITRIM within 2 % of IBIAS, ladder at mid-code) read 1.84, 1.95 and
1.73 % at tt, ss_cold and ff_hot on the schematic as it stood, with every l = 2 mirror nfet a
single finger. Drawing the mirror as interleaved 2.5 um fingers (xnref and xntrim four fingers
each) moved it to 1.95, 2.21 and 1.75 %, so ss_cold failed.

The cause is the kit's binning. A single 10 um finger falls in the bin for 7 um and more, a
2.5 um finger in the 2 to 3 um bin, and the two bins differ in output conductance. ITRIM's
device sits at a lower drain voltage than the diode (0.52 to 0.73 V against about 0.85 V), so
its width compensates for that difference, and the compensation depends on the bin. The 10.3 um
had been set for the whole ladder's foot near 0.55 V and was already 1.0 to 1.2 % high there.
Two 5 um fingers gave 2.08, 2.28 and 1.92 %, no better.

We drew xntrim as four fingers of 2.525 um, 10.1 um in all. With the reference unit corrected
as well (Replica current high once the mirror was drawn in fingers), the row reads 0.03, 0.19
and 0.11 % at tt, ss_cold and ff_hot on the schematic, and with the bench's ladder set to the
whole 7.83 kohm ITRIM is 0.59, 0.38 and 0.82 % low (``signoff sim signoff/wralin_bias.toml
bias_itrim --schematic`` at each corner, the second set with the ladder resistor changed by hand
for the run).
