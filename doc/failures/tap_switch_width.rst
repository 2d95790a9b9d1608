Tap transmission gates at mid-rail and -40 C
============================================

The tap tree was first built from transmission gates of a 4 um nfet and an 8 um pfet, both
low-threshold. At ss_cold and code 0, VBA is 0.77 V and both devices have under 0.2 V of
overdrive, and the five gates in series measured 9.3 kohm against the 3 kohm target (tap-path
deck tap_ss_cold_0 in build/bias_run, AC at 1 Hz, schematic). The gates are now 20 um and
60 um, which gives 1.44 kohm there and 2.29 kohm with VBA forced to 0.85 V.
