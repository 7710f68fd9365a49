# Wiring of the drawn core slows the receiver

## What failed

An early layout of rx_preamp and rx_stage2, extracted by Magic with capacitance only and simulated in place of their schematics, slowed the `link` bench at tt and 0.85 V from 539 to 702 ps of delay and raised its jitter from 61 to 94 ps. The runs used `signoff sim` on a copy of the models configuration that gives both cells their `layout` key (`--corner tt --at vcm=0.85 --at rate_mbps=600 --at vid_mv=200`).

## Cause

Trial runs at the same point, each with the wiring capacitance of some nets moved onto VDD and VSS (so that the netlist keeps Magic's total), located the cost:

| Wiring moved off | Delay (ps) | Jitter (ps) |
|---|---|---|
| none | 702 | 94 |
| PP and PN | 667 | 88 |
| all of rx_preamp | 609 | 71 |
| all of rx_preamp and rx_stage2 | 533 | 54 |

With every wire moved off, the extracted devices are as fast as the schematic, so the device geometry is not the cause. The wiring was. In rx_stage2 the trunk of OUT ran 0.3 µm beside the trunk of INN, and VB beside INP, which added 3 and 4 fF of gate-to-drain (Miller) capacitance, and OUT drives only the gates of rx_outbuf. A second trial on the block bench `stage2_delay` at tt gave 140 ps with all wiring, 100 ps with the wiring of OUT alone moved off and 95 ps with all of it moved off, so every femtofarad on OUT costs about 7 ps. In rx_preamp the fold nodes FP and FN cost more than PP and PN, mostly through the full-height m1 of drain stripes beside source stripes.

## Fix

The layout script now keeps these rules:

- The cascodes, loads and feed-forward capacitors sit on both sides of the p-pair well, which keeps PP and PN short. Their trunks and those of FP and FN keep 1.4 µm from their neighbours.
- The halves of rx_stage2 face each other across the well edge, which keeps OUT short, and a rail trunk separates each input from the drain that its gate drives. The n halves have no dummies, which would sit on VB.
- In a pair's row, each drain strap faces the gate track of the other device, which moves with it.
- m1 covers only the middle half of a diffusion stripe, or what its straps need.
- A strap is only as long as the stripes or pads of its own net.

With the present device tables (fold sources of 480 µm, sinks of 80 µm), the wiring of OUT is 5.4 fF and that of PP and PN 21 fF each. Single runs (`--samples 0`) of the schematic and of the extracted core give:

| Run | Schematic | Extracted |
|---|---|---|
| `link`, tt, 0.85 V: delay, jitter | 557 ps, 69 ps | 660 ps, 92 ps |
| `link`, ss_hot, 1.45 V: delay, jitter | 795 ps, 114 ps | 949 ps, 169 ps |
| `link`, ss_cold, 0.25 V: delay, jitter | 691 ps, 108 ps | 843 ps, 146 ps |
| `stability`, ff_cold, 0.85 V: CMFB, self-bias | 54.9°, 58.0° | 50.8°, 63.0° |
| `stage2_delay` at tt, ss_cold, ff_cold | 100, 188, 74 ps | 133, 248, 84 ps |
| `preamp_gain`, least gain at tt, ss_cold, ff_cold | 5.11, 5.44, 5.30 | 5.15, 5.45, 5.37 |

The extracted jitter at ss_hot stays above the specification's 150 ps, and the second stage misses its block row of 150 ps at ss_cold on the schematic too. Both need a circuit change, which the layout then follows from its device tables.

## Circuit changes that followed

The layout rules alone left the extracted `link` at 170 ps of jitter at ss_hot and 1.45 V and 171 ps at ss_cold and 1.45 V. Three changes of the device tables, each drawn again by the script and run at the same points with `signoff sim ... --samples 0` on the extracted core, brought the twelve link points under the limit:

| Change | ss_hot, 1.45 V | ss_cold, 1.45 V | ss_cold, 0.25 V |
|---|---|---|---|
| tables as drawn above | 170 ps | 171 ps | 146 ps |
| rx_stage2 half as wide again | 181 ps | 144 ps | 133 ps |
| and loads at 2.4 kΩ | 159 ps | 142 ps | 112 ps |
| and the n tail at 240 µA (a 400 µA tail gave 178 ps, 260 µA 150 ps) | 146 ps | 137 ps | 112 ps |

A lower n tail gives a smaller swing at high common mode, which settles within a bit after a long run of equal bits. The jitter through the handover at ss_cold is still over the limit at 1.15 V (160.6 ps with the 240 µA tail, 156.3 ps with 260 µA), and stands in `signoff/pending`.
