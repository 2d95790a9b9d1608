Tap vias off the grid
=====================

The first GDS of the trim block failed KLayout's DRC with 128 off-grid vertices on metal 2 and 64
on metal 3 (x.1b), all at the via stacks where the tap lines leave the ladder's junctions. The
layout script centred each stack on the middle of a resistor head, which lies at 50.0825 um, so
the stack's edges fell off the 5 nm grid. The script now rounds that centre to 10 nm, and both
DRC decks pass.
