ITRIM high once the mirror was drawn in fingers
===============================================

The bias row ``itrim_match`` (ITRIM within 2 % of IBIAS, ladder at mid-code) read 1.84, 1.95 and
1.73 % at tt, ss_cold and ff_hot on the schematic as it stood, with every l = 2 mirror nfet a
single finger. Drawing the mirror as interleaved 2.5 um fingers (xnref and xntrim four fingers
each) moved it to 1.95, 2.21 and 1.75 %, so ss_cold failed.

The cause is the kit's binning. A single 10 um finger falls in the bin for 7 um and more, a
2.5 um finger in the 2 to 3 um bin, and the two bins differ in output conductance. ITRIM's
device sits at a lower drain voltage than the diode (0.51 to 0.72 V against about 0.85 V), so
its width makes up for that difference, and how much it must make up depends on the bin. Two
5 um fingers gave 2.08, 2.28 and 1.92 %, no better.

We first drew xntrim at 10.1 um, which put the row at 0.03, 0.19 and 0.11 %. In the macro, where
the foot sits under the whole ladder, ITRIM then fell 1.7 % below its schematic value at tt. The
a3 nulls moved up by 0.5 and 0.75 codes (to 1.99 and 17.76), and the two-tone search picked the
lower null (code 2, -64.28 dBc against -67.34 dBc at code 17), with the bias extracted
(``signoff sim signoff/wralin.toml twotone --corner tt --samples 0``).

The fix is xntrim at 10.24 um in four fingers of 2.56 um. The row reads 1.35, 1.58 and 1.17 %
(``signoff run signoff/wralin_bias.toml``, extracted, and the schematic alike), and under the
whole 7.83 kohm ladder ITRIM is 50.36, 50.50 and 50.21 uA against 50.58, 50.66 and 50.47 uA with
the single 10.3 um finger (``signoff sim signoff/wralin_bias.toml bias_itrim --schematic`` with
the bench's ladder resistor changed by hand for the run), so the trim codes stay where the
ladder was set.
