Rollett K below 1 with low-loss board coils
===========================================

With board coils of Q = 40 and 0.2 nH from the paddle to board ground, the packaged stage gave a
least K of 0.938 at 3.47 GHz and a least mu of 0.909 in code 0 at tt (a study copy of the
``sparam_package`` deck, extracted core). With the specification's Q = 10 coils it was 1.198, so
the margin had come from the coils' loss. The stage would not ring into 50 ohm, but a load that
reflects near 3.5 GHz could make it oscillate.

Idealising one term at a time showed that the paddle's inductance sets the dip. With it at zero K
rose to 1.537, with the down-bonds at zero to 1.094, and with the on-die return at zero it stayed
at 0.936. Returning the input load straight to board ground made it worse (0.620).

We gave pins 4 and 9 to VSS, beside RFIN and RFOUT. Their bonds carry the RF return next to the
signal bonds and reach the ground plane through their own vias. ``sparam_package`` then gave a
least K of 1.014, 1.009 and 1.014 at tt, ss_cold and ff_hot with both coil Qs and the paddle at
0.2 nH, and held K and mu above 1 up to 0.35, 0.375 and 0.325 nH of paddle inductance.

With the pins in, the least K and mu sat in a narrow band near 20 GHz where U just exceeded 1
(K 1.009 and mu 1.003 at ss_cold), set by the cascode's bypass loop and decided by losses that the
models leave out. The seam that closes the bypass loop at the level above the core is now a
metal 4 resistor of 1 ohm. In the CI run at ea87a28 the stage is passive above 8.2 to 9.6 GHz, the
least K is 1.232, 1.298 and 1.132 and the least mu 1.010 at tt, ss_cold and ff_hot, and the paddle
limit is 0.35, 0.375 and 0.30 nH.
