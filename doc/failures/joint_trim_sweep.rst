Trim search from separate gate sweeps
=====================================

The first trim search swept the main and auxiliary gates one at a time and added the two fits.
The least-``|a3|`` code then gave a worse two-tone IMD3 than codes near the middle of the range.
Both devices share the cascode node, so each one's current moves the other's drain, and
separate sweeps lose those cross terms. The search now moves both gates with one source, each
through its own division of RFIN, and fits the whole stage. The nulls moved by four to five
codes. These runs also lacked the kit's ngspice settings (see the note on the trim bench's
start-up file), so only the direction of the change is kept here.
