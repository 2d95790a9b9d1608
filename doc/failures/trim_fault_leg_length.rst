Leg-length fault aimed at the wrong check
=========================================

The trim block's planted fault draws one step leg 0.2 um longer than the unit. It was first
written for the ladder_steps row, on the reasoning that LVS does not compare resistor bodies. The
faults check reported the fault's build as failed, because the extraction's own match refused
the layout (xrstep15 at L = 1.47 um against 1.27 um in the schematic), and a failed build is no
catch. LVS compares the length of every res_high_po leg, so the fault is now built as the GDS
alone and caught by LVS.
