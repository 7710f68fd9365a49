# link stopped with a time step too small on the extracted core

With the extracted core in place, `link` stopped at three points (ss_cold at 0.80 V, ss_hot at 1.45 V without ripple, one mismatch sample at ss_hot and 1.45 V) with "Timestep too small" about 65 ns into the second transient, at the body node of a bias cascode in rx_bias. The trapezoidal method rang on that node. With `.options method=gear` in `link` and `cmsweep` every point ran, and at tt 0.85 V, ss_hot 1.45 V and ss_cold 1.15 V the figures moved by at most 1 ps of delay and 0.1 ps of jitter.

Gear alone was not enough. The CI run of commit 7d79fae stopped the same way at ss_hot and 0.25 V and in one mismatch sample at ss_cold and 0.35 V, each at exactly 65.408 ns, the end of the edge of bit 38, on the body node of a bias device of rx_bias. The point ran with a charge tolerance of 1e-16 C (`chgtol`, against the default 1e-14) and gave 844 ps of delay and 93.2 ps of jitter, as the working-tree run of the same design did (845 ps, 93.2 ps). A maximum step of 4 ps also ran past that time; a 3 ps least step, a shunt of 1e12 Ω on every node, a second-order Gear and moving the switch of the IBIAS diode above it (so that its inner node never floats) did not. `link` now carries `chgtol=1e-16`. The whole sign-off has not been rerun with it in this release.

## The model bench at ss_hot

The CI run of commit 95375ad, the first with the low-voltage reference cascode in rx_bias, stopped the `model` bench at ss_hot in its memory run (`memory_200mv.sp`, 200 mV, common mode stepped from 0.25 to 1.45 V) with "Timestep too small" at 51.583 ns, the end of the common-mode step from 0.35 to 0.45 V. ngspice named the flip-flop's supply source, and with tighter `abstol` and `vntol` the body node of the IBIAS diode MD1. The deck already carried `method=gear chgtol=1e-16`, as `link` does. The same deck, copied from the run folder and run alone with the kit's `spinit`, failed the same way. It ran to the end with `chgtol=1e-17`, and also with a maximum step of 4 ps in place of 10 ps, which took more than twice the steps. The model bench's decks now carry `chgtol=1e-17`. The `link` rows of the same CI run completed at every point with `chgtol=1e-16`.
