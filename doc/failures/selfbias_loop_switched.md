# Self-bias loop without a unity-gain crossing at 200 mV of input

## What failed

The `stability` bench can hold a DC differential of `vid_mv` at the pins. It scales its two 50 Ω sources from an operating point, so the pins see exactly that differential whatever the termination does over the corners. At −200 mV (RXP below RXN) it gave no `phase_margin_deg` at tt, ss_hot and ff_cold, because the self-bias loop of rx_stage2 never reached a loop gain of 1 there. A loop without a unity-gain crossing fails by the bench's definition of the figure, so the bench exits with an error.

Every figure below is from `signoff sim signoff/lvds_rx.toml stability --corner CORNER --samples 0 -j 1 --at vcm=0.85 --at vid_mv=VID` on the merged extraction of the drawn core, with the bench of commit 463811a on the circuit of commit c1cf462.

| Corner | vid (mV) | CMFB margin (°) | CMFB unity gain (GHz) | Self-bias margin (°) | Self-bias unity gain (GHz) |
|---|---|---|---|---|---|
| tt | −200 | 71.3 | 0.90 | no crossing, largest gain 0.78 at 10 kHz | |
| tt | 0 | 52.0 | 1.19 | 66.5 | 0.93 |
| tt | +200 | 70.8 | 0.88 | 83.3 | 1.12 |
| ss_cold | −200 | 71.3 | 0.83 | 97.6 | 0.0001 (104 kHz) |
| ss_cold | 0 | 61.1 | 1.21 | 73.3 | 0.96 |
| ss_cold | +200 | 71.5 | 0.81 | 92.4 | 0.008 (8.1 MHz) |
| ss_hot | −200 | 77.1 | 0.67 | no crossing, largest gain 0.93 at 10 kHz | |
| ss_hot | 0 | 62.0 | 0.90 | 73.6 | 0.60 |
| ss_hot | +200 | 76.9 | 0.66 | 84.1 | 0.48 |
| ff_cold | −200 | 59.3 | 1.28 | no crossing, largest gain 0.82 at 13 MHz | |
| ff_cold | 0 | 47.8 | 1.47 | 64.4 | 1.41 |
| ff_cold | +200 | 58.7 | 1.23 | 83.6 | 2.56 |

The least margin at vid 0 is the CMFB of rx_preamp at ff_cold, 47.8°. With 200 mV of either sign every CMFB margin is higher, by 10 to 19°.

## Cause

With 200 mV at the pins the preamplifier holds rx_stage2 switched to one side, and the stage's self-bias node VB moves to 1.63 V at ff_cold with −200 mV, against 1.12 V at vid 0 and 0.72 V at +200 mV. The half that sets VB then carries little of the loop, and the loop gain falls to about 1 at low frequency. Where it stays under 1 the loop cannot oscillate, but the bench finds no crossing and withholds the figure. Where it is just over 1 (ss_cold at −200 mV, 104 kHz) the crossing is at low frequency with more than 90° of margin. Whether a row at ±200 mV passes therefore turns on a loop gain near 1, not on a margin.

## Status

Open. The bench prints the same figures at every vid, and a row at ±200 mV needs a rule for a loop whose gain never reaches 1 before it can be judged by this bench. The CMFB margins at ±200 mV are measured and can be held to a limit as they are.
