# Preamplifier gain under its budget at the corner crossings

rx_preamp is a folded cascode with an n-pair and a p-pair. Below about 0.5 V of input common mode the n-pair is off, and the p-pair MP1/MP2 alone drives the fold nodes FN1 and FN2, from which the bottom cascodes MNC1/MNC2 carry the signal up to the loads RL1 and RL2. The top cascodes MPC1/MPC2 carry the current of the fold sources MPS1/MPS2 into the same outputs. The plan gives the preamplifier a least DC gain of 4 over the common mode from 0.25 to 1.45 V in 10 mV steps (Architecture, Preamplifier), which the bench `preamp_gain` measures.

## What failed

The four crossings below miss the budget. Every figure of this page is from the schematic netlists. The baseline was run on commit d52c26c, after `make netlists`, with one command for each crossing:

```
signoff sim crossings/lvds_rx_crossings.toml preamp_gain --corner CORNER --schematic --samples 0 -j 2 --out DIR
```

Without `--schematic` the command stops, because it then wants the drawn rx_preamp in `build/layout`. The range under 4 comes from the same deck with its gain vector printed.

| Crossing | Process, supply, temperature, poly | Least gain | Where | Common mode under 4 |
| --- | --- | --- | --- | --- |
| ff_hot_lv | ff, 1.62 V, 105 °C, low | 1.93 | 0.25 V | 0.25 to 0.51 V |
| fs_lv | fs, 1.62 V, 27 °C, typical | 3.03 | 0.25 V | 0.25 to 0.49 V |
| fs_hv | fs, 1.98 V, 27 °C, typical | 3.03 | 0.25 V | 0.25 to 0.33 V |
| ss_hot_res_low | ss, 1.62 V, 105 °C, low | 3.18 | 0.25 V | 0.25 to 0.54 V and 1.40 to 1.45 V (3.62 at 1.45 V) |

These figures are lower than the 2.10, 3.34, 3.37 and 3.58 of Corner crossings, which were made on commit 9f1618a. Since then the loads were lowered to 2.4 kΩ, the n tail was cut to 240 µA and rx_stage2 was widened by half.

## Cause

At vcm 0.25 V and vid = 0 the operating points below were read from the deck of each baseline run, with its control block replaced by a one-off one that prints the device vectors. That deck is not kept. The margins are Vds above Vdsat in mV, as magnitudes for the p devices.

| Crossing | PT, FN1 | MP1 \|Vth\| | MP1 | MPC1 | MPS1 | MNS1 | MP1 gm, gds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff_hot_lv | 0.458, 0.354 V | 49 mV | −78 | 34 | 44 | 127 | 1.60, 1.33 mS |
| fs_lv | 0.519, 0.387 V | 150 mV | −13 | −5 | 98 | 204 | 1.93, 0.84 mS |
| fs_hv | 0.544, 0.437 V | 150 mV | −56 | 344 | 134 | 252 | 1.90, 1.33 mS |
| ss_hot_res_low | 0.596, 0.337 V | 265 mV | 129 | 29 | 80 | 109 | 1.97, 0.28 mS |

The p-pair's source PT sits one Vsg above the input, and its drain FN1 sits one Vgs of MNC1 under VCN. Where the p devices are fast or hot, the lvt pair needs so little Vsg that PT comes within a few tens of mV of FN1. MP1 then runs in triode at ff_hot_lv, fs_hv and, by a little, fs_lv, and its output conductance, nearly as large as its gm at ff_hot_lv, shunts the fold node. At fs_lv the slow top cascode is also 5 mV into triode at 1.62 V. It carries the fold's full 715 µA in 40 µm, so its Vdsat is 455 mV, and its gm/gds falls to 3.9.

At ss_hot_res_low every device is saturated at 0.25 V, and the miss is one of gm and output resistance. The hot p-pair carries 175 µA a side at a gm/Id of 11.3 /V, the top cascode has only 29 mV to spare and a gm/gds of 4.5, and the low poly corner lowers the resistance of the loads. The same crossing misses at 1.40 to 1.45 V, where the n-pair carries 132 µA a side with 1.81 mS of gm into the same outputs.

## Attempts

Each attempt is a change to the schematic cells, run with the command above at all four crossings on commit d52c26c with that change alone in the working tree. The cells were then restored. Attempt 1 was also run at the sign-off corner ss_hot with the same command and `--corner ss_hot`.

| Attempt | Change | ff_hot_lv | fs_lv | fs_hv | ss_hot_res_low | Cost at the sign-off corners |
| --- | --- | --- | --- | --- | --- | --- |
| unchanged | | 1.93 | 3.03 | 3.03 | 3.18 | |
| 1. p tail at 18 units | MTP W 216 µm, nf 18 (360 µA) | 2.19 | 3.41 | 3.44 | 3.59 | not run, the budget is missed (ss_hot 4.25) |
| 2. p-pair well on VDD | bulk of MP1 and MP2 from PT to VDD | 3.17 | 4.11 | 5.10 | 3.39 | not run, the budget is missed |
| 3. well on VDD with more current and cascode headroom | attempt 2, MTP W 240 µm, nf 20 (400 µA), MTN W 140 µm, nf 14 (280 µA), MPC1/MPC2 W 80 µm, nf 16 with the replica MPC of rx_bias at W 2 µm, MNC1/MNC2 L 0.25 µm with the replica MNC of rx_bias at L 0.25 µm | 4.25 | 5.45 | 6.43 | 4.28 | misses the jitter row at ss_cold, 162.9 ps at vcm 0.25 V, see below |

Attempt 1 is the p tail of the note on the gain at ss_hot (failure note: Preamplifier gain under its budget at ss_hot). More tail current adds gm, but where MP1 is in triode the added current only deepens it, so the gain at 0.25 V rises by only about 13 %.

Attempt 2 lifts PT by the body effect. At ff_hot_lv and 0.25 V the |Vth| of MP1 rises from 49 to 253 mV, PT from 0.458 to 0.576 V, and MP1 gets 82 mV above its Vdsat. This moves fs_lv and fs_hv over the budget. At ff_hot_lv the top cascode still has only 35 mV, and at ss_hot_res_low, where the pair was already saturated, the gain falls slightly, to 3.39 at 0.33 V.

Attempt 3 adds to attempt 2 what the remaining misses need. The p tail gives gm where the p-pair works alone and the n tail where the n-pair does. A top cascode of twice the width, with its replica widened so that FP1 stays about 0.3 V under VDD, lowers its Vdsat from about 500 to 377 mV at ff_hot_lv. The longer bottom cascodes raise their output resistance. At 0.25 V it gives these margins in mV, from the same one-off deck:

| Crossing | MP1 | MPC1 | MPS1 | MNS1 |
| --- | --- | --- | --- | --- |
| ff_hot_lv | 113 | 140 | 59 | 91 |
| fs_lv | 168 | 102 | 108 | 173 |
| fs_hv | 157 | 455 | 135 | 227 |
| ss_hot_res_low | 294 | 156 | 77 | 95 |

Because attempt 3 meets the budget at all four crossings, its cost was run against the unchanged design at the four sign-off corners on the schematic, with these commands:

```
signoff sim signoff/lvds_rx.toml link startup stability --schematic --samples 0 -j 2 --corner CORNER --out DIR
signoff sim signoff/lvds_rx_core.toml preamp_gain --schematic --samples 0 -j 2 --corner CORNER --out DIR
```

The core configuration has no ss_hot, so `preamp_gain` at ss_hot ran from `crossings/lvds_rx_crossings.toml`, which takes that corner from the receiver's configuration. Each cell gives the unchanged design first and attempt 3 second. Delay, jitter and handover jitter are the ranges over their common modes, and the margin is the least of both loops.

| Corner | Delay (ps) | Jitter (ps) | Handover jitter (ps) | Loop margin | Wake (ns) | Power at 0.25 V (mW) | Least gain |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 547 to 563, 556 to 594 | 62.9 to 80.6, 64.2 to 78.3 | 61.2 to 63.7, 67.3 to 75.4 | 55.1°, 51.1° | 295 to 305, 305 | 3.54, 3.65 | 4.49, 6.09 |
| ss_cold | 666 to 692, 707 to 716 | 68.0 to 138.7, 84.8 to 162.9 | 94.1 to 151.0, 122.0 to 174.0 | 64.6°, 57.3° | 355, 355 to 365 | 2.68, 2.79 | 4.74, 6.03 |
| ss_hot | 724 to 773, 736 to 821 | 86.1 to 101.6, 81.4 to 124.4 | 80.4 to 90.9, 100.2 to 121.2 | 64.9°, 58.1° | 355 to 365, 365 | 3.15, 3.27 | 3.77, 5.56 |
| ff_cold | 423 to 431, 426 to 446 | 59.9 to 80.6, 63.8 to 65.8 | 60.0 to 70.3, 63.1 to 64.8 | 50.6°, 48.0° | 245, 245 to 255 | 4.06, 4.13 | 4.62, 6.51 |

Attempt 3 misses the jitter row at ss_cold, where the unchanged design meets it, with 162.9 ps at vcm 0.25 V against 150 ps. The handover jitter at ss_cold, already listed as open, goes over 150 ps at five of its eight common modes instead of one. The delay grows by up to 48 ps at ss_hot and 1.45 V, the jitter there from 101.6 to 124.4 ps, and the common-mode loop loses 2.6 to 7.3° of margin. Every other row that gates holds. The power grows by 0.11 mW at tt, and the least gain at the sign-off corners rises to 5.56 or more, which would also clear the miss at ss_hot.

Two single `link` runs at ss_cold and vcm 0.25 V (`--at vcm=0.25`, same options) show where the jitter comes from. Attempt 2 alone gives 105.6 ps against 108.2 ps unchanged, so the well on VDD costs no jitter there. Attempt 3 with the p tail kept at 15 units gives 113.0 ps, but its gain at the crossings is then 3.54, 4.47, 5.29 and 3.56, short at ff_hot_lv and ss_hot_res_low. The tail of 20 units is what raises the jitter, as both tails at 400 µA did in a resizing recorded for mismatch (failure note: Jitter under mismatch). The design run `preamp_sweep` at ss_cold and 1.57 V (`make build/design/preamp_sweep_ss_cold.log`) shows the handover about as before. Both tails conduct from 0.58 to 1.13 V with attempt 3 and from 0.57 to 1.15 V unchanged.

The device table of `layout/core.tcl` was changed in a scratch copy the same way as attempt 3, with the p-pair's well block on VDD, and Magic drew both cells from it. The extracted core was not simulated, and no `offset` or `cmsweep` run was made for any attempt.

## Result

Open, and the circuit is unchanged on this branch. No attempt meets the budget at all four crossings without missing a row at the sign-off corners, so none is proposed, and `layout/core.tcl` keeps its table.

The well of the p-pair on VDD is the change that moves the crossings where the pair runs in triode, and at ss_cold and 0.25 V it costs no jitter. Its cost at the handover, which the well on PT was chosen for, was run only together with the rest of attempt 3. The gain at ff_hot_lv and ss_hot_res_low then needs more than the well, and the extra p-tail current that supplies it costs jitter at ss_cold.

A next attempt should keep the well on VDD and the wider top cascode, and find the rest of the gain without more p-tail current. Longer loads are the obvious candidate. Attempt 3 with the p tail at 15 units and loads of 11.2 µm gave 3.99, 5.05, 6.03 and 4.04 at the four crossings, from the same deck on an edited copy of the netlists rather than of the schematic. That is too close to the budget, and the loads were shortened to 9.5 µm before for the jitter at ss_hot and 1.45 V (failure note: Wiring of the drawn core slows the receiver), so you must weigh that cost again.
