Gate bias switch on resistance
==============================

The switch block's own row holds each on path under 0.8 kohm at every corner. Its first runs
on the schematic failed on two paths.

- The cascode path was a 4 um pfet_01v8_lvt. With VBC at 1.2 V the n-well sits 0.6 V above the
  source, and the path measured 1.87 kohm at tt (gatesw_ron at tt, schematic with the earlier
  sizes). The pfet is now 24 um in four 6 um fingers, which gives 0.29 to 0.32 kohm at the three
  corners.
- The main transmission gate was 12 um of nfet_01v8_lvt and 24 um of pfet_01v8_lvt, and the
  auxiliary one 12 and 36 um. At ss_cold with the input at 0.85 V both devices of each gate are
  near threshold, and the paths measured 1.09 and 0.81 kohm (gatesw_ron at ss_cold, schematic,
  with the cascode pfet already at 24 um). Both gates are now 24 um of nfet and 48 um of pfet,
  which gives 0.51 kohm there.
