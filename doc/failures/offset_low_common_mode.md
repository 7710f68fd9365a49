# Input offset over the limit at low common mode

## What failed

The first full sign-off run of the receiver with the filtered rail (`signoff run signoff/lvds_rx.toml`, schematic, 30 fixed-seed mismatch samples at each point) gave an offset sigma at vcm 0.25 V of 7.00 mV at tt, 7.77 mV at ss_cold, 9.09 mV at ss_hot and 5.28 mV at ff_cold, against the specification's 7 mV. At 0.85 and 1.45 V every corner was between 2.25 and 3.55 mV.

## Cause

At 0.25 V only the p-pair conducts. The kit gives pfet_01v8_lvt a threshold mismatch of about 14 mV·µm, and the p-pair of 64 µm by 0.35 µm ran in strong inversion at 150 µA a side, with a gm near 1.1 mS. The fold sources (400 µA each) and fold sinks (550 µA each at this common mode) have several times that gm, so their mismatch currents, divided by the p-pair's small gm, dominate the input offset. rx_stage2's own offset is divided by a preamplifier gain of only about 3 at this point.

## Attempts

Each attempt is one `signoff sim signoff/lvds_rx.toml offset --samples 30` run at vcm 0.25 V on a copy of the design. Note that the samples are not paired across designs that move a device into another model bin, so a sigma of 30 samples carries about 13 % of statistical spread.

| Attempt | Corner | Offset sigma (mV) | Side effect |
|---|---|---|---|
| Design as it was | tt / ss_hot | 7.00 / 9.09 | |
| rx_stage2 input devices at 4 times the area | tt | 6.39 | twice the load on PP and PN |
| Fold sinks MNS1/2 at 4 times the area (60 µm by 1 µm) | tt | 6.85 | |
| Fold sources MPS1/2 at 480 µm by 1 µm against a 0.5 µm reference | tt / ss_hot | 3.94 / 5.22 | the mirror ratio broke, the fold current fell and the delay at ss_cold and 1.45 V rose to 1160 ps |
| Every device on VBP at 1 µm length, twice the width | ss_hot | 9.68 | link failed to converge at ss_cold and 0.25 V, jitter up to 209 ps |
| p-pair at 128 µm | ss_hot | 7.21 | |
| p-pair at 256 µm | tt / ss_cold / ss_hot / ff_cold | 4.64 / 5.44 / 6.02 / 3.43 | jitter at ss_cold and 0.25 V from 133 to 145 ps |

The offset fell when the fold sources carried less current and did not fall when their area grew four times at full current, so the fold devices act through their gm rather than through their own mismatch alone. Raising the p-pair's gm is the lever that keeps the fold current.

## Fix

The p-pair MP1/MP2 is now 256 µm by 0.35 µm (64 fingers). Its gate area adds about 0.8 pF to each pin when it conducts, which the 50 Ω line and the 100 Ω termination pass with a time constant near 40 ps. The preamplifier's least gain at ss_cold and 1.57 V rose from 3.06 to 4.26 (`benches/design/preamp_gain_cm.sp`). The fold sinks were later widened to 60 µm for the jitter (see the note on supply ripple jitter), which left the offset in place. The sign-off run of the present design gives an offset sigma at 0.25 V of 3.91 mV at tt, 4.64 mV at ss_cold, 5.36 mV at ss_hot and 3.16 mV at ff_cold, and 1.89 to 3.57 mV at 0.85 and 1.45 V.
