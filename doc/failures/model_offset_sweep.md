# Model bench offset sweep too narrow for the planted tail fault

## What failed

In the CI run of commit e54e13b the planted fault `n_tail_narrow` (the n tail of rx_preamp at 12 µm in place of 120 µm, in the schematic and in the layout table) was not counted as caught. The `model` bench stopped at ss_cold and ss_hot in its first mismatch sample (`offset_seed11.sp`) with "measure coarse find(AT): out of interval", so the faulted run gave no `model_tpd` figure at those corners, and an error is not a change from pass to fail. Without the fault every corner ran, and `model_tpd` was 512 to 958 ps.

## Cause

The bench found the offset from a coarse DC sweep of only ±20 mV in 4 mV steps. With the n tail a decade too small, the preamplifier's gain at 1.45 V falls so far that the input offset of that sample is outside ±20 mV, and OUT never crosses half of VDD within the sweep. An earlier run of the same fault, before the reference cascode of rx_bias changed, had stayed inside the sweep.

## Fix

The coarse sweep now spans ±100 mV in the same 4 mV steps, as the `offset` bench of the sign-off does. Its points within ±20 mV are the same as before, so the offsets of the good design do not change. An offset outside ±100 mV still stops the bench with an error.
