# Second stage over its delay budget

## What failed

The block row `stage2_delay` of the core configuration holds the delay of rx_stage2, from the zero crossing of PP − PN to S2 crossing half of VDDL, to the plan's slow budget of 150 ps. On the schematic of the first cut it read 179 ps at ss_cold and 0.85 V (`signoff sim signoff/lvds_rx_core.toml stage2_delay`), and with the extracted core of this release 231 to 271 ps at ss_cold and 150 to 156 ps at tt.

## Cause

The self-biased stage runs on about 66 µA at ss_cold, where its headroom is near 0.4 V, and slews S2 through its own wiring and the gate of rx_outbuf. Its input is the output of rx_preamp, which crosses zero slowly, so a wider stage loads PP and PN and gains little: the delay is measured from a crossing that the preamplifier sets.

## Attempts

| Attempt (ss_cold, 0.85 V) | Schematic | Extracted |
|---|---|---|
| First cut, p halves 12 µm | 179 ps | |
| p halves and p tail a third wider | 184 ps | |
| Every device half as wide again | 174 ps, later 188 ps with the 800 µA fold | 231 ps (with the 2.4 kΩ loads) |

The wider stage is kept, because it took the extracted link jitter at ss_cold and 1.45 V from 171 to 144 ps. The row stays in `signoff/pending`.
