Mirror input switch starved the IBIAS source
============================================

The first cut opened the mirror input with an nfet switch between the IBIAS pin and the input
diode. With its source near 0.8 V the switch had little drive, the pin rose to 1.71 V and the
board's pfet source left saturation. IBIAS fell to 32 uA at 1.8 V and 43 uA at 1.62 V, and Iq
with it (operating-point deck op_tt_0 in build/bias_run at tt, schematic). The input diode and
every nfet of the mirror now open at their sources, each through its own switch scaled to its
current, so the drops match and the pin sits near 1.05 V with IBIAS at 49.3 uA.
