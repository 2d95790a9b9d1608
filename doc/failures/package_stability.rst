Rollett K below 1 near 10 GHz in the package
============================================

In the stated package (benches/package.spice) the first run of ``sparam_package`` gave a least K
of 0.846 at 9.88 GHz in code 0 at tt, 0.830 at ss_cold and 0.850 at ff_hot (extracted core, as
signed off before this change). Above their self-resonance near 5 GHz the board coils pass the
ports' 50 ohm to the die, so the stage's own high-frequency loops set K there. Idealising one
term at a time on a copy at tt showed where K came from. With the ground down-bonds near zero it
was still 0.83, with the bypass and source-return straps at zero it rose to 1.11, and with the
bypass loop counted whole (96 pH and 4.4 ohm, risers included) it fell to 0.62.

We fixed it in two places:

- The bypass is split into cells beside the cascode rows, so the loop is 28 um and 0.23 ohm as
  drawn, against 96 um once the old risers were counted.
- An input series resistor of 8.5 ohm (twelve res_high_po legs) sits between RFIN and the input
  load. It damps the input network, which was nearly lossless at 10 GHz, and costs 0.5 dB of gain
  at 900 MHz.

``sparam_package`` then gives 1.242, 1.289 and 1.172 at tt, ss_cold and ff_hot, with
``ground_nh_max`` of 0.875, 0.938 and 0.766 nH a down-bond (``signoff run signoff/wralin.toml`` in
CI, extracted core).
