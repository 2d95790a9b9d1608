Replica current high once the mirror was drawn in fingers
=========================================================

With the bias drawn and extracted, the macro's wake bench at tt read Iq 16.47 and 13.54 mA at
codes 0 and 31, 7.1 and 5.5 % above the 15.38 and 12.83 mA of the schematic bias
(``signoff sim signoff/wralin.toml wake --corner tt --samples 0``, bias extracted). In the bias
bench the replica current had moved from 101.9 to 107.7 uA at tt.

The mirror's nfets had moved into another bin of the kit's model when drawn as 2.5 um fingers,
as in the ITRIM case (ITRIM high once the mirror was drawn in fingers). xnpref sets the pfet
unit from the diode and is wider than half of it to make up for its lower drain voltage. As two
2.7 um fingers it made the unit 3.2 % larger, and the six units that feed VBM less ITRIM gave the
replica 5.7 % more current.

We drew xnpref as two 2.61 um fingers, 5.22 um in all. With the ladder at mid-code the replica
then carries 102.04, 100.02 and 104.58 uA at tt, ss_cold and ff_hot, against 101.94, 97.25 and
106.74 uA with the single 5.4 um finger, and under the whole ladder 102.35 uA at tt against
102.28 uA (``signoff sim signoff/wralin_bias.toml bias_itrim --schematic``, printed as irep_ua).
