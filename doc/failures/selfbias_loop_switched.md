# Self-bias loop without a unity-gain crossing at 200 mV of input

## What failed

The `stability` bench can hold a DC differential of `vid_mv` at the pins. It scales its two 50 Ω sources from an operating point, so the pins see exactly that differential whatever the termination does over the corners. At −200 mV (RXP below RXN) it gave no `phase_margin_deg` at 5 of the 12 points of corner and common mode, because the self-bias loop of rx_stage2 never reached a loop gain of 1 there. A loop without a unity-gain crossing fails by the bench's definition of the figure, so the bench exits with an error.

Every figure below is from `signoff sim signoff/lvds_rx.toml stability --corner CORNER --samples 0 -j 2 --at vcm=0.25,0.85,1.45 --at vid_mv=-200,0,200` on the merged extraction of the drawn core, with the bench of commit 463811a on the circuit of commit c1cf462. Each cell gives the CMFB margin and the self-bias margin in degrees, with the self-bias loop's unity-gain frequency, or its largest loop gain where it has no crossing. The CMFB crosses unity at 0.66 to 1.51 GHz everywhere.

| Corner | vcm (V) | −200 mV | 0 | +200 mV |
|---|---|---|---|---|
| tt | 0.25 | 65.1 / 143.6 at 83.3 MHz | 54.4 / 69.8 at 923 MHz | 63.9 / 81.5 at 1.72 GHz |
| tt | 0.85 | 71.2 / none, at most 0.78 at 10 kHz | 52.0 / 66.5 at 932 MHz | 70.8 / 83.3 at 1.12 GHz |
| tt | 1.45 | 67.7 / none, at most 0.82 at 7.5 MHz | 52.5 / 64.8 at 935 MHz | 67.2 / 82.1 at 1.48 GHz |
| ss_cold | 0.25 | 69.0 / 96.1 at 14.6 MHz | 63.4 / 73.8 at 1.03 GHz | 68.8 / 84.7 at 92.4 MHz |
| ss_cold | 0.85 | 71.3 / 97.6 at 0.1 MHz | 61.1 / 73.3 at 958 MHz | 71.5 / 92.4 at 8.1 MHz |
| ss_cold | 1.45 | 66.1 / 96.2 at 13.8 MHz | 62.1 / 73.0 at 877 MHz | 65.8 / 83.4 at 263 MHz |
| ss_hot | 0.25 | 70.3 / 112.2 at 132 MHz | 63.9 / 75.2 at 615 MHz | 68.8 / 81.1 at 880 MHz |
| ss_hot | 0.85 | 77.1 / none, at most 0.93 at 10 kHz | 62.0 / 73.6 at 598 MHz | 76.9 / 84.1 at 483 MHz |
| ss_hot | 1.45 | 71.3 / 146.7 at 50.5 MHz | 62.3 / 71.0 at 595 MHz | 70.7 / 81.0 at 912 MHz |
| ff_cold | 0.25 | 58.0 / 143.4 at 194 MHz | 49.6 / 67.1 at 1.41 GHz | 56.0 / 82.8 at 2.99 GHz |
| ff_cold | 0.85 | 59.3 / none, at most 0.82 at 13.3 MHz | 47.8 / 64.5 at 1.41 GHz | 58.7 / 83.5 at 2.56 GHz |
| ff_cold | 1.45 | 57.9 / none, at most 0.86 at 18.8 MHz | 48.1 / 63.8 at 1.40 GHz | 57.3 / 83.2 at 2.79 GHz |

The least margin at vid 0 is the CMFB of rx_preamp at ff_cold and 0.85 V, 47.8°. With 200 mV of either sign the CMFB margins are higher, 56.0° at the least (ff_cold, 0.25 V, +200 mV). The self-bias loop has no crossing at −200 mV and 0.85 V at tt, ss_hot and ff_cold, and at −200 mV and 1.45 V at tt and ff_cold.

## Cause

With 200 mV at the pins the preamplifier holds rx_stage2 switched to one side, and the stage's self-bias node VB moves to 1.63 V at ff_cold with −200 mV, against 1.12 V at vid 0 and 0.72 V at +200 mV. The half that sets VB then carries little of the loop, and the loop gain falls to about 1 at low frequency. Where it stays under 1 the loop cannot oscillate, but the bench finds no crossing and withholds the figure. Where it is just over 1 (ss_cold at −200 mV and 0.85 V, 0.1 MHz) the crossing is at low frequency with more than 90° of margin. Whether a row at ±200 mV passes therefore turns on a loop gain near 1, not on a margin.

## Fix

The refitted rx_stage2 carries RFB, about 70 kΩ from S2 to VB, which keeps VB off the rail while the stage is switched (failure note: Second-stage edge skew and the rail it needed). The self-bias loop then crosses unity gain at every corner, common mode and sign of vid. In the CI run of commit 13d1782 on a clean clone, the row `stability_differential` (every loop at vid −200 and +200 mV, the three link common modes and the four corners, extracted core) reads 56.8° at the least, at ff_cold, 0.25 V and +200 mV, and is met.
