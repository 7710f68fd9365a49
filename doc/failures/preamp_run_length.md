# Preamplifier crossing moves with the run length

The redesigned preamplifier in this note (current switch, 64 µm n-pair, 340 µA fold, slow common-mode amplifier on the fold sinks, small fast sinks on PP and PN, VREF from rx_bias) is not in this release, whose preamplifier is the one of the "before" rows (failure note: Redesigned preamplifier with the refitted second stage).

## What failed

The crossing of PP − PN must move by less than 10 ps with the run length before it. The design run `benches/design/run_length.py` drives the macro over the 10 cm line with runs of one to seven equal bits at 600 Mb/s and 200 mV, at ss_hot, 1.62 V and a common mode of 1.45 V, without supply ripple, and times each PP − PN crossing from the pin crossing before it. On the schematic netlists of `make netlists` it gave these delays:

| Preamplifier | Netlist | Rise after 1 / 7 bits (ps) | Fall after 1 / 7 bits (ps) | Rise spread (ps) | Fall spread (ps) |
|---|---|---|---|---|---|
| 800 µA fold, 2.4 kΩ loads, 34 fF feed-forward | schematic | 377 / 416 | 398 / 432 | 42.4 | 44.6 |
| 340 µA fold, 2.4 kΩ loads, no feed-forward (redesign) | schematic | 383 / 404 | 408 / 426 | 23.4 | 25.2 |
| the same | extracted (merged) | 464 / 497 | 492 / 522 | 35.9 | 39.9 |

The schematic rows come from `python3 benches/design/run_length.py`, the first on the netlists before the change, and the extracted row from the same deck with `--preamp` naming `build/merged/rx_preamp.spice` after `make layout merged` (Magic's `**FLOATING` remarks removed, which plain ngspice does not read). The crossing still moves by more than twice the allowed 10 ps. With the refitted rx_stage2 of this release as the load, the present preamplifier gives 33.8 and 38.1 ps on the schematic and 48.8 and 56.0 ps on its merged extraction (`--preamp build/merged/rx_preamp.spice`, circuit of commit 71ff538).

## Cause

Two parts remain. The step from a one-bit run to a two-bit run (about 12 ps) is the settling of the preamplifier itself. Its output pole is the 2.4 kΩ load with about 150 fF, and the fold node FP adds a second pole of similar size: the fold source, the n-pair drain and the gate of the top cascode give FP about 0.6 pF, while the cascode on the side that the n-pair pulls hardest carries only 75 µA. The slow tail from two to seven bits (7 to 8 ps) is not in the preamplifier. The skin loss of the line keeps the pin voltage rising by about 10 % over six bits, and at 200 mV the preamplifier still has an incremental gain near 0.5, so that tail reaches PP − PN. A DC sweep of the differential input at 1.45 V shows the same 7 mV per 10 mV of pin voltage.

## Attempts

Each attempt is a variant of the schematic netlist with the sizes given, run with the same deck (ss_hot, 1.62 V, 1.45 V).

| Variant | Rise / fall spread (ps) | Side effect |
|---|---|---|
| fold sources 672 µm by 0.7 µm (twice the old gate area at the old W/L), top cascodes 128 µm, loads 2.4 kΩ | 32.9 / 37.2 | fold node near 0.8 pF |
| the same with 2.1 kΩ loads and 160 µm top cascodes | 34.0 / 38.2 | the larger cascode cancels the smaller load |
| fold sources 336 µm by 0.7 µm, top cascodes 128 µm, 2.4 kΩ | 27.4 / 30.5 | |
| fold sources 672 µm, top cascodes 64 µm, 2.4 kΩ | 21.3 / 26.3 | cascode overdrive near 0.3 V |
| fold sources 672 µm, top cascodes 64 µm, 2.1 kΩ | 15.8 / 21.6 | |
| fold sources 672 µm, top cascodes 80 µm, 2.1 kΩ, fold current 448 instead of 336 µA | 13.8 / 20.3 (against 17.4 / 22.7) | about 0.4 mW more at tt |
| fold sources 336 µm, top cascodes 80 µm, 2.1 kΩ | 13.3 / 18.1 | |
| the redesign candidate with 4 µm output CM sinks and VREF at 0.48 of VDD (23.3 / 25.5 without clamp), plus a clamp of two nfet_01v8_lvt diodes, 2 µm by 0.15 µm, across PP and PN | 20.7 / 22.8 | clamps only 3 % of the swing |

The loads went back to 2.4 kΩ because the preamplifier gain bench (`signoff sim signoff/lvds_rx_core.toml preamp_gain --schematic`) gave a least gain of 3.55 at ff_cold and 3.76 at tt with 2.0 kΩ, where the p-pair receives alone and the poly resistors sit at their low corner. The fold sources kept the old gate area at half the old current density rather than twice the area, because the doubled area cost 5 to 10 ps of spread and the offset bench still gives 1.92 mV of sigma.

## Fix

Not fixed. The remaining options are a tail current that follows the load resistor (a poly-resistor reference would hold I·R and so the swing and the gain flat over the corners), a harder limit at about ±0.25 V of output, or a fold current near 450 µA, which the 2.5 mW budget does not allow with today's rx_stage2.
