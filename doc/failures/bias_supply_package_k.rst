Packaged stability with the bias blocks drawn
=============================================

With the bias, trim and gate switch blocks drawn and extracted, the packaged stability rows
failed at every corner: least K 0.925, 0.9998 and 0.832 at tt, ss_cold and ff_hot, and mu 0.945,
0.9999 and 0.882 (``signoff run signoff/wralin.toml`` at commit 025eb96, extracted). At tt the
least K sat at 3.02 GHz at code 0 with Q = 40 coils and the paddle at 0.2 nH. The bare board's K
did not move (1.874 at tt).

The extraction puts 0.87 pF from VDD to VSS in the three blocks (669 fF in the trim, 168 fF in the
bias and 29 fF in the switches), most of it the n-wells of the tap tree's pfets. On the die's
VDD pad that capacitance and the 1 nH VDD bond form a second path from the die's ground to board
ground, beside the paddle, and tune the common ground near 3 GHz. With those capacitors taken
out of the three netlists the least K at tt went back to 1.221 (sparam_package at tt on copies of
the netlists). With the gate switches, the trim or the bias back as schematics it was 0.936,
1.221 and 1.003, so the trim's wells carry most of it.

The three blocks now take VDD through 33 ohm of metal 1 (``rbiassupply`` in the analog top),
about sqrt(L/C) of the bond and the wells, which damps that branch and drops under 10 mV at the
blocks' 0.3 mA. We also tried 20 and 50 ohm and, in place of the resistor, 20 pF behind 2 ohm
from VDD to VSS. At tt they gave least K 1.337, 1.405 and 1.196 (sparam_package at tt, outside
the project). The resistor is cheaper than the capacitor, so it stays, and the damped decoupling
is left for the pads, whose clamp will add to VDD's capacitance.
