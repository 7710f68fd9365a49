# Offset sweep too slow for 360 samples

The first `benches/offset.sp` swept ±100 mV in 50 µV steps. Each point of the high-gain chain needs gmin stepping, so a sample took about half a minute and the 360 mismatch samples of a whole run would have taken most of the CI budget.

A second version found the crossing in 0.5 mV steps and then refined it over ±1 mV in 10 µV steps, about 600 points. On the present design it still took 20 to 23 s of CPU a sample at tt and ss_cold, against the 5 s of the architecture's bench table.

The sweep now narrows the crossing in four steps: 10 mV over ±100 mV, 1 mV over ±11 mV, 100 µV over ±1.2 mV and 10 µV over ±150 µV, about 100 points with the same 10 µV resolution. Each window is wider than the step before it, so the crossing cannot fall outside it. A sample takes 3.1 s at tt and 3.4 s at ss_cold, and 30 samples at tt and 0.25 V gave the same sigma as the 600-point sweep to within 1 nV. `tests/test_offset_bench.py` runs the deck on a stand-in receiver with a set offset of both signs, a stuck output and an offset outside the sweep.
