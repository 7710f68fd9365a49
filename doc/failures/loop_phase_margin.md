# Loop phase margin below 45 degrees

## What failed

The first runs of the `stability` bench on the schematic (`signoff sim signoff/lvds_rx.toml stability --corner CORNER --at vcm=0.25,0.85,1.45`, at each corner's own supply) gave these phase margins, against the specification's 45 degrees for every loop:

| Corner | CMFB at 0.25 / 0.85 / 1.45 V (°) | CMFB unity gain (GHz) | Self-bias at 0.25 / 0.85 / 1.45 V (°) | Self-bias unity gain (GHz) |
|---|---|---|---|---|
| tt | 50.1 / 28.1 / 26.3 | 0.92 to 1.13 | 60.6 / 44.0 / 41.1 | 1.04 to 1.13 |
| ss_cold | 59.6 / 35.8 / 31.7 | 0.75 to 0.99 | 72.9 / 68.0 / 63.8 | 0.85 to 1.17 |
| ss_hot | 66.1 / 43.7 / 35.1 | 0.47 to 0.76 | 73.4 / 60.0 / 51.4 | 0.71 to 0.75 |
| ff_cold | 34.0 / 21.7 / 21.8 | 1.45 to 1.50 | 48.3 / 36.3 / 36.2 | 1.52 to 1.59 |

The CMFB of rx_preamp misses at 9 of the 12 points, worst at ff_cold and 0.85 V. The self-bias of rx_stage2 misses at 0.85 and 1.45 V at tt and ff_cold. At ss_cold with the 1.57 V ripple trough (`--at vdd=1.57`) the CMFB gives 60.9, 37.2 and 32.9°. The step responses of `benches/design/loop_steps.sp` ring at the same frequencies and are least damped at ff_cold (see the design runs, section Loop steps).

## Cause

Over the 12 points, the CMFB loop has a DC gain of 27 to 45 dB and its first pole, at the output common mode of PP and PN, at 11 to 30 MHz. Its gain-bandwidth product is 0.65 to 2.6 GHz. The second pole is at CMS, where RL1 and RL2 in parallel (1.6 kΩ) drive the gates of both fold sinks, 60 µm by 0.5 µm each. A trial run at ss_cold and 1.57 V with the replica gate load taken off CMS moved the unity-gain frequency from 0.72 to 0.97 GHz up to 5.1 to 6.7 GHz, so the sink gates set that pole. With the whole sink on CMS, the loop crosses unity above the CMS pole.

The self-bias loop has only 17 to 30 dB of gain, with its first pole at 47 to 300 MHz. It crosses unity at 0.7 to 1.6 GHz, where the further poles of rx_stage2 take its margin under 45° at tt and ff_cold.

## Fix

Each fold sink must be split, with only part of it on CMS and the rest on VBN. With a share k of the sink on CMS, the loop gain and the unity-gain frequency scale with k, while the gate load on CMS falls with k and its pole rises as 1/k. The bench finds the broken devices by their gate net, so it follows such a split without change. The self-bias loop needs its own fix, which must be weighed against the delay and supply sensitivity of rx_stage2 at ss_cold. Both are open, and the row `stability` stays in `signoff/pending` until the bench meets it.
