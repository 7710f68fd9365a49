# Output common mode pushed by the ripple at ss_cold

The redesigned preamplifier in this note (current switch, 64 µm n-pair, 340 µA fold, slow common-mode amplifier on the fold sinks, small fast sinks on PP and PN, VREF from rx_bias) is not in this release (failure note: Redesigned preamplifier with the refitted second stage).

## What failed

The first drawing of the redesigned rx_preamp gave the `link` bench on the extracted core (`signoff sim signoff/lvds_rx.toml link --corner ss_cold --samples 0 -j 1 --at vcm=0.85`) 18 bit errors at ss_cold and 0.85 V, with VREF at 0.48 of VDD. With VREF at 0.52 of VDD the bits were right but the jitter was 487 ps. The schematic of the same circuit had given 116 ps there.

## Cause

The edges that follow the 1.57 V trough of the ripple were 1.19 to 1.29 ns late against 0.79 ns after the crest. Without ripple the delay was 904 ps at 1.57 V and 777 ps at 1.67 V (`--at ripple=0 --at vdd=1.57` and `1.67`), so most of the extra delay came from the ripple's edges and not from the supply level. At ss_cold the fast sinks MNF1 and MNF2, whose gates sit on CMS at VREF, carried only 9 µA each with 4 µm by 1 µm. Their small gm let each ripple edge move the output common mode until the slow amplifier on the fold sinks pulled it back, and rx_stage2 at ss_cold slows sharply with its input common mode.

## Attempts

Each row is the extracted core with MNF1 and MNF2 at the width given (ten fingers, 1 µm long). The jitter is from the `link` command above, the margin from `signoff sim signoff/lvds_rx.toml stability --corner ff_cold` and the gain from `signoff run signoff/lvds_rx_core.toml`.

| MNF width, VREF | Jitter at ss_cold, 0.85 V | CMFB margin at ff_cold | Least gain at ff_cold |
|---|---|---|---|
| 5 µm, 0.48 of VDD | 18 bit errors | 79.5 to 83.4° (schematic, 4 µm) | 4.14 |
| 10 µm, 0.48 of VDD | 5 bit errors, 640 ps | 47.8 to 49.6° | 4.07 |
| 5 µm, 0.52 of VDD | 502 ps | | |
| 7 µm, 0.52 of VDD | 237 ps | | 4.06 |
| 9 µm, 0.52 of VDD | 145 ps | | 3.69 |
| 10 µm, 0.52 of VDD | 135 to 142 ps | 58.9 to 61.8° | 2.55 |
| 12 µm, 0.52 of VDD | 132 ps | 55.1 to 55.7°, and the self-bias loop of rx_stage2 could not be measured at 0.25 V | |
| 20 µm, 0.52 of VDD | 117 ps | 48.3 to 49.0° | |

With VREF at 0.52 of VDD the output common mode is 1.03 V at ff_cold. There the output sinks of 9 µm and more draw more than the fold sinks can give up once the n-pair takes the tail, so the common mode leaves regulation in the handover and the gain falls. With VREF at 0.48 of VDD rx_stage2 was worse at every corner (147 ps at ss_hot and 1.45 V against 108 ps, and 3.6 mW at tt against 2.3 mW).

## Fix

VREF is 0.52 of VDD and MNF1 and MNF2 are 7 µm by 1 µm, the widest that keeps the least gain of the extracted core at 4 at ff_cold. The jitter at ss_cold and 0.85 V is still too high. The ripple still costs more at ss_cold than on the schematic. A faster CM amplifier on the fold sinks (more than its 4 µA of tail), or output sinks whose current does not grow with the fast corner's lower threshold (degenerated, or on a replica bias instead of CMS alone), would take over the correction that the output sinks cannot make without losing the gain or the loop margin.
