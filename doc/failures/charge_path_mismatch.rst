Charge path that moved VBM
==========================

The first charge path switched its replica fingers onto VBM through a 4 um pfet. At ss_cold
that switch saturated at 77 uA and the rest of the boost current went into the replica, so VBM
sat 17 mV above its final value for the whole bias step. When CAS_EN rose, the dip on the shared
cascode gate pushed VBM up by another 37 mV, and Iq overshot by 2.4% (wake scratch run at ss_cold
and code 0 in build/bias_run/w_ss_cold, schematic). The switch is now 24 um, which leaves the
bias-step VBM within 0.5 mV of its final value, and the replica's cascode has its own small
stack, so the main cascode's charge no longer reaches VBM.
