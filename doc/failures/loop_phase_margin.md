# Loop phase margin below 45 degrees

## What failed

The first runs of the `stability` bench on the schematic (`signoff sim signoff/lvds_rx.toml stability --corner CORNER --at vcm=0.25,0.85,1.45`, at each corner's own supply) gave these phase margins, against the specification's 45 degrees for every loop:

| Corner | CMFB at 0.25 / 0.85 / 1.45 V (°) | CMFB unity gain (GHz) | Self-bias at 0.25 / 0.85 / 1.45 V (°) | Self-bias unity gain (GHz) |
|---|---|---|---|---|
| tt | 50.1 / 28.1 / 26.3 | 0.92 to 1.13 | 60.6 / 44.0 / 41.1 | 1.04 to 1.13 |
| ss_cold | 59.6 / 35.8 / 31.7 | 0.75 to 0.99 | 72.9 / 68.0 / 63.8 | 0.85 to 1.17 |
| ss_hot | 66.1 / 43.7 / 35.1 | 0.47 to 0.76 | 73.4 / 60.0 / 51.4 | 0.71 to 0.75 |
| ff_cold | 34.0 / 21.7 / 21.8 | 1.45 to 1.50 | 48.3 / 36.3 / 36.2 | 1.52 to 1.59 |

The CMFB of rx_preamp missed at 9 of the 12 points, worst at ff_cold and 0.85 V. The self-bias of rx_stage2 missed at 0.85 and 1.45 V at tt and ff_cold, because it sees the ringing output common mode of the preamplifier.

## Cause

The loop runs from the sink gates through the fold node FN, the bottom cascode and the high-impedance outputs, then through RL1 and RL2 into CMS. The outputs drive the large gate load on CMS through the two loads in parallel, so that RC network lags by about 40° near 1 GHz. The fold node carries the drains of the 256 µm p-pair, and the bottom cascode's gm sets a second pole there near 2 to 3 GHz. The loop crossed unity at 1.5 to 1.9 GHz, above both.

## Attempts

Each attempt was measured with the same bench at ff_cold and 0.85 V, the worst point, on a copy of the schematic.

| Attempt | CMFB margin (°) | Side effect |
|---|---|---|
| 34 fF feed-forward across each load, loads at 2.55 kΩ | 42.0 | delay at ss_hot and 1.45 V up from 715 to 799 ps |
| the same with 63 fF | 51.0 | jitter at ss_hot and 1.45 V 148 ps |
| sinks split, 30 µm on CMS and 50 µm by 1 µm on VBN | 42.6 | lower gm and lower CMS load cancel |
| sinks at 1 µm length | 44 to 48 | |
| 200 Ω of source degeneration under each sink | 34.4 | |
| 1 pF on CMS | 60.5 | not used: it slows the common-mode loop (see the note on long fold sinks) |
| fold current from 400 to 800 µA with 34 fF feed-forward | 55.0 | 0.9 mW more at tt |

## Fix

The fold sources MPS1/MPS2 now carry 800 µA (480 µm by 0.5 µm), so the bottom cascodes (28 µm) run at a higher gm and the pole at FN moves up. Feed-forward capacitors of 34 fF (4 µm by 4 µm MIM) across RL1 and RL2 put a zero against the lag of the load network. VCP and VCN come from replicas of the cascodes (see the note on cascode headroom), so the wider fold stays saturated. With these, the bench gives 55 to 69° for the CMFB and 57 to 74° for the self-bias over the four corners and three common modes of the schematic. The self-bias loop needed no change of its own once the common mode stopped ringing.
