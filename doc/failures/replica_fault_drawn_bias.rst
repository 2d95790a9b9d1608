Replica fault after the bias was drawn
======================================

The planted fault ``replica_finger_width.patch`` enters the replica's main fingers at 1.2 um in
all in the bias schematic, and it was caught by the model row of the macro. Once the bias was
drawn and its merged extraction listed for its cell, the edit no longer reached any bench of the
macro. The extraction step matches the layout against the schematic, so ``make extracted`` stopped
on the mismatch, and a failed build is no catch.

The slip is a schematic entry that no longer agrees with the drawn block, so the fault now belongs
to the bias block's own configuration, where LVS refuses it. The model row got a fault of its
own, ``model_cubic_term.patch``, which drops one factor of v from the stage model's cubic term.
