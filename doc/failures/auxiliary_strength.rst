Auxiliary device too weak at ff_hot
===================================

With as many auxiliary fingers as main fingers, the single-finger gm'' peaks promised a null on
both sides of the auxiliary peak at every corner. In the stage, the swept a3 stayed negative at
every code at ff_hot, with the least ``|a3|`` at code 8 (twotone at ff_hot, schematic),
because the shared cascode node takes part of the auxiliary device's third-order current. The
auxiliary device now has 312 fingers, 1.3 times the main count, with its DC block raised to
11 pF to keep the division. The sign change is at codes 18 to 19 at ff_hot.
