# Model bench offset sweeps slow at tt and ff_cold

## What failed

On the merged extraction of the drawn core, `signoff sim signoff/lvds_rx.toml model --corner CORNER --samples 0 -j 1` at commit c1cf462 took these CPU times, and the four offset runs (nominal and three mismatch seeds) took a large part of them:

| Corner | Whole bench | Offset runs | DC points with gmin stepping, of 216 a run |
|---|---|---|---|
| tt | 176 s | 41 s | 214 to 216 |
| ss_cold | 170 s | 29 s | 92 to 116 |
| ss_hot | 144 s | 16 s | 60 to 75 |
| ff_cold | 221 s | 89 s | 214 to 216 |

The offset times are the spans between the log files of these single-thread runs. At tt and ff_cold ngspice fell back to dynamic gmin stepping at nearly every point of the DC sweeps. Setting `.options itl2=200` did not avoid it and made one offset run at ff_cold slower (33 s against 20 s).

## Cause

Each common mode was swept over ±100 mV in 4 mV steps (51 points) and then over ±4 mV in 0.4 mV steps around the coarse crossing (21 points). Most of those 72 points lie far from the crossing, and each one costs a gmin-stepped operating point at tt and ff_cold.

## Fix

The bench now sweeps ±100 mV in 20 mV steps first. It then runs only those points of the old 4 mV sweep that lie from 4 mV below the 20 mV step holding the crossing to 8 mV above it, and only those points of the old 0.4 mV sweep that lie from 0.8 mV below the 4 mV step holding the coarse crossing to 0.8 mV above it. About 35 points are left of the 72. The points that remain are points of the full sweeps, so the crossings do not change:

| Run (extracted, merged netlist) | Before | After |
|---|---|---|
| one offset run at ff_cold, the deck run alone | 20.5 s | 10.7 s |
| its coarse and fine crossings at 0.25, 0.85 and 1.45 V | −5.483718, −3.739142, −4.097223 mV | the same to 7 digits |
| whole bench at ff_cold: delay_error_ps, model_tpd_ps, offset_sigma_mv, wake_ns | 22.5968, 512.632, 6.1184, 244.823 | the same, and a byte-identical model table |
| whole bench at ss_cold | 35.006, 866.716, 11.5305, 352.983 | the same, and a byte-identical model table |

The whole-bench runs are `signoff sim signoff/lvds_rx.toml model --corner CORNER --samples 0 -j 1` before and after the change. At tt one mismatch offset at 0.25 V moved by 10 nV, which changes the last digit of one entry of the table's sigma row, and on the copy with the planted fault `n_tail_narrow` the nominal offset at 0.85 V moved by 10 nV (−0.985058 to −0.985048 mV). Both are within the solver's tolerance, and the four figures stayed the same at every corner. The CPU times of the whole bench (user and system time of the command, its extraction and LVS included) became:

| Corner | Before | After | Offset runs after |
|---|---|---|---|
| tt | 176 s | 158 s | 20 s |
| ss_cold | 170 s | 158 s | 17 s |
| ss_hot | 144 s | 150 s | 9 s |
| ff_cold | 221 s | 182 s | 42 s |

The other steps of the bench ran a few seconds slower in the runs after the change, beside the design runs of other work, and an earlier run at ff_cold beside them took 228 s.

ngspice's `meas dc ... when ... cross=1` did not find a crossing that lay in the first step of a sweep, so the 20 mV sweep starts one step early, at −120 mV. An offset beyond ±100 mV, or between −100 and −96 mV, still stops the bench with an error, as it did with the full sweeps. `tests/test_model_bench.py` runs the search on a stand-in receiver with offsets of both signs, offsets that move with the common mode, offsets near both ends of the sweep, one outside it and an output that never switches.
