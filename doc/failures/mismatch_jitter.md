# Jitter under mismatch

## What failed

Ten fixed-seed mismatch samples of `link` at ss_cold and vcm 0.35 V with the supply ripple (`signoff sim signoff/lvds_rx.toml link --corner ss_cold --samples 10 --at vcm=0.35`, schematic) gave 92 to 164 ps of jitter against the specification's 150 ps, with no bit error. The nominal run gives 100 ps. The row `jitter_mismatch` of the project's configuration holds these ten samples to 150 ps.

## Cause

The jitter of each sample follows its pulse-width distortion, from 0.7 ps to 73.5 ps. The same ten seeds in the `offset` bench at the same point give input offsets from −6.9 to +4.5 mV (3.8 mV sigma), and the distortion moves with the offset at about 5 to 10 ps/mV. The pin edges after the 10 cm line slew at only about 0.3 V/ns, so an offset shifts the rising and falling crossings apart. A DC run that shifts one device's gate by 1 mV (ss_cold, 0.35 V) gives the input-referred offset of each device: 1.0 mV/mV for the p-pair, 3.7 for the fold sinks, 3.3 for the fold sources, 0.15 to 0.18 for the cascodes, 0.08 to 0.12 for rx_stage2 and under 0.01 for the output gate. The thresholds of rx_stage2 and of the gate are therefore not the cause. The fold devices, whose gm grows with the 800 µA that the common-mode loop needs, set the offset.

## Attempts

| Attempt | Offset sigma at 0.35 V, 10 samples | Effect on nominal runs |
|---|---|---|
| Design as it is | 3.81 mV, worst sample 164 ps of jitter | |
| Both tails at 400 µA for more p-pair gm | 3.10 mV | jitter at ss_cold and 0.25 V from 107 to 144 ps |
| Fold sinks at 120 µm by 0.75 µm | 2.39 mV | pulse-width distortion at ff_cold and 0.85 V 83 ps, the slower common-mode loop lets the output common mode move with the data |
| Fold sinks at 240 µm by 1.5 µm | 2.39 mV | 146 ps of pulse-width distortion and 219 ps of jitter at ff_cold and 0.85 V |

## Status

The sinks cannot gain area without slowing the common-mode loop of the present preamplifier, and their gm is fixed by the fold current and by the output common mode on their gates.

## Later result

With the refitted rx_stage2 of commit 71ff538 the same ten samples read 90.6 to 144.9 ps on the extracted core (`signoff sim signoff/lvds_rx.toml link --corner ss_cold --at vcm=0.35 --samples 10`), the nominal run 97.4 ps, and the row `jitter_mismatch` is met. The offset itself is unchanged, so the row `jitter_mismatch_margin` (130 ps) and the nominal target of 85 ps at this point stay open.

The core drawn with the current switch (commit 1ab8c7a) writes its devices in another order, so its ten samples are drawn afresh. They read 89.9 to 177.4 ps on the extracted core, and sample 5, with −13.4 mV of offset, 6.1 mV of it from the fold sink MNS1, misses the row `jitter_mismatch` again (failure note: Jitter at other phases of the supply ripple).
