Source strip estimate without the diffusion
===========================================

A Magic extraction with resistance of two replica fingers, drawn with the layout script's own
primitives, gave 43.1 ohm from the sources to the Kelvin end, where the script's
``replica_source_ohm`` gives 34.7 ohm. The licons, mcons, vias and metal agree with the script's
arithmetic. The rest is the source diffusion between the gate edge and the licons, 16.5 ohm a
finger side, which the script leaves out of both the stage's and the replicas' figures. The term
belongs to each finger, so at 50 uA a finger the main fingers and the replica's see the same
0.83 mV of it. We kept both estimates without it, so that they stay alike.
