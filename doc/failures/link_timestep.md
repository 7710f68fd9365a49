# link stopped with a time step too small on the extracted core

With the extracted core in place, `link` stopped at three points (ss_cold at 0.80 V, ss_hot at 1.45 V without ripple, one mismatch sample at ss_hot and 1.45 V) with "Timestep too small" about 65 ns into the second transient, at the body node of a bias cascode in rx_bias. The trapezoidal method rang on that node. With `.options method=gear` in `link` and `cmsweep` every point ran, and at tt 0.85 V, ss_hot 1.45 V and ss_cold 1.15 V the figures moved by at most 1 ps of delay and 0.1 ps of jitter.
