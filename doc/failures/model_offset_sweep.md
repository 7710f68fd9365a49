# Model bench offset sweep too narrow for the planted tail fault

## What failed

In the CI run of commit e54e13b the planted fault `n_tail_narrow` (the n tail of rx_preamp at 12 µm in place of 120 µm, in the schematic and in the layout table) was not counted as caught. The `model` bench stopped at ss_cold and ss_hot in its first mismatch sample (`offset_seed11.sp`) with "measure coarse find(AT): out of interval", so the faulted run gave no `model_tpd` figure at those corners, and an error is not a change from pass to fail. Without the fault every corner ran, and `model_tpd` was 512 to 958 ps.

## Cause

The bench found the offset from a coarse DC sweep of only ±20 mV in 4 mV steps. With the n tail a decade too small, the preamplifier's gain at 1.45 V falls so far that the input offset of that sample is outside ±20 mV, and OUT never crosses half of VDD within the sweep. An earlier run of the same fault, before the reference cascode of rx_bias changed, had stayed inside the sweep.

## Fix

The coarse sweep now spans ±100 mV in the same 4 mV steps, as the `offset` bench of the sign-off does. Its points within ±20 mV are the same as before, so the offsets of the good design do not change. An offset outside ±100 mV still stops the bench with an error.

## After the fix

With the wider sweep the faulted copy gets past its offsets, but the fault is still not caught. `signoff sim signoff/lvds_rx.toml model --corner ss_cold --samples 0 -j 1` on the faulted copy stops in the memory run: a falling input edge at 118.9 ns, at a common mode of 0.65 V, gets no falling output edge within one unit interval, so the bench fails without a table. The same command at ss_hot runs to the end with a `model_tpd` of 1076 ps, under the 1200 ps of the row, and the CI run of commit e54e13b had the faulted tt and ff_cold under it too. The fault therefore stands in `signoff/pending`. A fault that slows the receiver past 1.2 ns while each output edge still comes within one unit interval would close it. The same command at ss_cold on copies with other tail widths gives:

| MTN width | `model_tpd` at ss_cold |
|---|---|
| 120 µm (the design) | 871 ps |
| 40 µm | 936 ps |
| 20 µm | 1173 ps |
| 16 µm (the fault now) | 1307 ps, the row fails |
| 12 µm (the first form of the fault) | no figure, the bench stops |

## Second fix

The planted fault now draws the tail 16 µm wide, in the schematic and in the layout table. `signoff sim signoff/lvds_rx.toml model --corner C --samples 0 -j 1` on a copy of commit d52c26c with the new patch applied and `make netlists layout` run gives:

| Corner | `model_tpd` of the faulted copy | Run |
|---|---|---|
| tt | 699 ps | clean |
| ss_cold | 1307 ps, the row fails | clean |
| ss_hot | 1059 ps | clean |
| ff_cold | 523 ps | clean |

Every corner runs to its end, and ss_cold fails the row, so the `model_tpd` row catches the fault without a crash. The slowest delays of the faulted ss_cold table are at 1.35 and 1.45 V, where the n-pair works alone.
