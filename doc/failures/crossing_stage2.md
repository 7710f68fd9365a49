# Second stage at the corner crossings

## What failed

Two items of the crossings in Corner crossings concern rx_stage2. At fs_hv (fs, 1.98 V, 27 °C) the link jitter at vcm 0.25 V is over the 150 ps of the `jitter` row, and the block bench `stage2_delay` is over the plan's budget of 150 ps at ss_hot_res_low (ss, 1.62 V, 105 °C, low poly and MIM). The crossing page also reports no `stage2_delay` figure at fs_hv and 0.85 V, where an S2 edge came later than one unit interval on commit 9f1618a.

All figures on this page are from the schematic netlists of commit d52c26c, with the wire estimates of the top level. The baseline was run with these commands from the project's root:

```
signoff sim crossings/lvds_rx_crossings.toml link --schematic --corner fs_hv --samples 0 --at vcm=0.25,0.85,1.45 --at rate_mbps=600 --at vid_mv=200 -j 2
signoff sim crossings/lvds_rx_crossings.toml stage2_delay --schematic --corner fs_hv --samples 0 --at vcm=0.25,0.85,1.45 -j 2
signoff sim crossings/lvds_rx_crossings.toml stage2_delay --schematic --corner ss_hot_res_low --samples 0 --at vcm=0.25,0.85,1.45 -j 2
```

You need `--schematic` while build/layout is empty, because the configuration simulates rx_preamp and rx_stage2 from their extraction otherwise.

| Bench and crossing | vcm 0.25 V | vcm 0.85 V | vcm 1.45 V |
|---|---|---|---|
| `link` at fs_hv, jitter | 159.8 ps | 130.8 ps | 136.4 ps |
| `link` at fs_hv, pulse-width distortion | 107.3 ps | 75.7 ps | 81.8 ps |
| `link` at fs_hv, rising and falling delay | 512, 619 ps | 481, 556 ps | 481, 562 ps |
| `stage2_delay` at fs_hv, rise and fall | 56, 146 ps | 16, 116 ps | 17, 120 ps |
| `stage2_delay` at ss_hot_res_low, rise and fall | 168, 143 ps | 171, 129 ps | 183, 154 ps |

On this commit `stage2_delay` gives a figure at fs_hv and 0.85 V, and no S2 edge comes later than one unit interval. The late edge of commit 9f1618a was not reproduced, and the stage has been widened by half since then. What is left of the second item is the delay at ss_hot_res_low.

## Cause

A DC sweep of the whole core (rx_term, rx_bias, rx_preamp, rx_rail, rx_stage2 and rx_outbuf, schematic, a plain ngspice deck outside the project at each corner) gives the level at which S2 rests when PP equals PN, and a sweep of rx_outbuf alone on the same VDDL gives the input at which its gate output X crosses half of VDDL.

| Corner, vcm 0.25 V | VDDL | S2 at PP = PN | Gate threshold | Pin VID at which S2 meets the threshold | Gain of the core to S2 |
|---|---|---|---|---|---|
| tt | 1.76 V | 0.99 V | 0.84 V | −2.8 mV | 52 |
| fs_lv | 1.59 V | 0.96 V | 0.84 V | −3.8 mV | 32 |
| fs_hv | 1.94 V | 1.30 V | 0.98 V | −15.4 mV | 13 |
| sf_hv | 1.94 V | 1.02 V | 0.84 V | −2.9 mV | 59 |
| ss_cold | 1.61 V | 0.78 V | 0.72 V | −0.8 mV | 78 |
| ss_hot_res_low | 1.60 V | 0.88 V | 0.80 V | −1.6 mV | 50 |

At 0.85 and 1.45 V the fs_hv figures are 1.33 and 1.34 V for S2 and −7.0 and −7.7 mV at the pins. The self-biased stage is built of lvt devices, and at fs its rest level rises to 0.67 of VDDL from 0.56 at tt. The standard-threshold NAND gate of rx_outbuf moves the same way, but only from 0.47 to 0.50 of VDDL. The two therefore part by 0.33 V at fs_hv against 0.15 V at tt. The high supply also lowers the stage's gain, so the offset reaches 15 mV at the pins at 0.25 V. With pin edges of about 0.3 V/ns after the 10 cm line, such an offset moves each crossing by about 50 ps, the rising and the falling ones in opposite directions, which fits the 107 ps of pulse-width distortion. OUT falls late, because S2 has to fall from its high rest level to the gate's threshold.

At ss_hot_res_low the rising edge of S2 is the slow one. The low poly resistors lower the preamplifier's loads, its gain is 3.5 at 0.25 V in the DC sweep, and PP − PN crosses slowly. Attempt 4 below shows that wider tails make the delay longer. Less capacitance on PP, PN and S2 and more gm in the n halves make it shorter. The stage is therefore held back by its own capacitance against the slow input more than by its current.

## Attempts

Each attempt changed the schematic cells of commit d52c26c, without a commit, and ran the three commands above after `make netlists`. No attempt touched layout/core.tcl. Attempts 2 and 3 would need the same change in the device table of rx_stage2 there before they could be adopted.

| Attempt | Change | `link` at fs_hv, jitter (pwd) at vcm 0.25, 0.85, 1.45 V | `stage2_delay` at ss_hot_res_low, 0.25, 0.85, 1.45 V | `stage2_delay` at fs_hv | Cost at the sign-off corners |
|---|---|---|---|---|---|
| Baseline | none | 159.8 (107.3), 130.8 (75.7), 136.4 (81.8) ps | 168, 171, 183 ps | 146, 116, 120 ps | |
| 1 | gate p devices MPA and MPB of rx_outbuf from 1.68 to 3.36 µm, which lifts the gate's threshold toward the rest level of S2 | 120.4 (67.8), 95.3 (40.5), 100.6 (46.2) ps | 176, 178, 191 ps | 150, 120, 124 ps | `jitter` at ss_hot 141.7 ps against 101.6 ps (table below) |
| 2 | n halves MNA and MNB of rx_stage2 from 6 to 12 µm (2 fingers), which pulls the rest level of S2 down and adds gm | 120.4 (65.1), 86.8 (32.0), 90.7 (36.0) ps | 145, 156, 160 ps | 114, 97, 99 ps | not run |
| 3 | attempt 2, and the p halves MPA and MPB from 18 to 12 µm (2 fingers) for less capacitance on PP, PN and S2 | 103.2 (52.1), 64.2 (13.7), 67.5 (17.2) ps | 147, 153, 157 ps | 104, 85, 87 ps | `jitter` missed at ss_cold, 178.7 ps (table below) |
| 4 | tails of rx_stage2 half as wide again, MNT 18 µm and MPT 54 µm | 197.3 (143.8), 152.5 (96.5), 159.1 (103.6) ps | 177, 174, 188 ps | 169, 127, 132 ps | not run |

The receiver received every bit in every run above. Attempts 1, 2 and 3 meet the jitter row at fs_hv. None of the four brings `stage2_delay` under 150 ps at ss_hot_res_low at all three common modes, so no attempt meets both items.

Other sizings were tried by editing the netlists in build/cells alone, with the same commands, and are not recorded as attempts.

| Sizing of rx_stage2 | `link` at fs_hv, jitter | `stage2_delay` at ss_hot_res_low |
|---|---|---|
| tails MNT at 8 µm and MPT at 24 µm | 136.1, 116.7, 121.4 ps | 164, 171, 182 ps |
| n halves at 9 µm | 129.4, 97.9, 102.2 ps | 158, 165, 173 ps |
| n halves at 18 µm, p halves at 12 µm | 95.0, 52.8, 56.0 ps | 157, 162, 164 ps |
| n halves at 12 µm, p halves at 9 µm | 88.5, 49.0, 52.3 ps | 160, 162, 166 ps |
| attempt 3 with the p tail at 24 µm | 78.8, 52.1, 49.3 ps | 145, 153, 156 ps |
| attempt 3 with MNT at 8 µm and MPT at 24 µm | 90.1, 54.3, 57.0 ps | 144, 153, 155 ps |

Attempt 3 was also run against the baseline at the four sign-off corners, with `link` alone at the main points:

```
signoff sim signoff/lvds_rx.toml link --schematic --samples 0 -j 2 --corner C --at vcm=0.25,0.85,1.45 --at rate_mbps=600 --at vid_mv=200
```

| Corner | Baseline jitter at 0.25, 0.85, 1.45 V | Attempt 3 jitter | Baseline pwd | Attempt 3 pwd | Largest delay, baseline and attempt 3 | Power at 0.85 V, baseline and attempt 3 |
|---|---|---|---|---|---|---|
| tt | 80.6, 62.9, 71.2 ps | 66.8, 69.7, 70.1 ps | 23.8, 6.8, 1.8 ps | 13.0, 18.2, 8.7 ps | 563, 535 ps | 3.37, 3.35 mW |
| ss_cold | 108.2, 138.7, 68.0 ps | 159.1, 178.7, 71.0 ps | 28.0, 46.9, 13.1 ps | 70.1, 86.6, 6.8 ps | 692, 731 ps | 2.54, 2.54 mW |
| ss_hot | 86.1, 90.0, 101.6 ps | 66.6, 83.9, 94.7 ps | 24.8, 24.1, 1.8 ps | 9.2, 23.7, 5.9 ps | 773, 740 ps | 3.00, 2.99 mW |
| ff_cold | 80.6, 59.9, 65.2 ps | 71.6, 49.2, 55.9 ps | 35.9, 16.2, 20.7 ps | 27.8, 7.5, 12.9 ps | 431, 400 ps | 3.81, 3.75 mW |

Attempt 3 misses the `jitter` row at ss_cold, with 159.1 ps at 0.25 V and 178.7 ps at 0.85 V. The same DC sweep at ss_cold and 0.85 V moves the rest level of S2 by only 16 mV with attempt 3, to 0.78 V against a threshold of 0.72 V, and the offset at the pins stays under 1 mV. The loss is therefore in the edges themselves. OUT falls at 731 ps against 683 ps in the baseline, while the rises move by 8 ps, and the cause of the slower falls was not traced further. `startup` and `stability` were not run for any attempt.

Attempt 1 was run afterwards at tt, ss_cold and ss_hot with `signoff sim signoff/lvds_rx.toml link startup stability --schematic --samples 0 -j 2 --corner C` on commit d52c26c with the change, against the same command on the unchanged schematic. The run at ff_cold was stopped before its end.

| Corner | Jitter, unchanged and attempt 1 | Pulse-width distortion | Handover jitter | Largest delay |
|---|---|---|---|---|
| tt | 80.6, 99.7 ps | 23.8, 41.2 ps | 63.7, 98.2 ps | 563, 578 ps |
| ss_cold | 138.7, 119.2 ps | 46.9, 63.7 ps | 151.0, 127.2 ps | 692, 718 ps |
| ss_hot | 101.6, 141.7 ps | 24.8, 74.0 ps | 90.9 ps, not read | 773, 799 ps |

The higher gate threshold helps where S2 rests high, at fs_hv and ss_cold, and hurts at ss_hot and tt, where it moves the threshold past the rest level of S2. On the extracted core the jitter at ss_hot and 1.45 V is already 148 ps, so 40 ps more would miss the `jitter` row, and attempt 1 is not adopted either.

## Result

Each of attempts 1, 2 and 3 meets the jitter row at fs_hv, because each brings the rest level of S2 and the gate's threshold closer there. The gap between them is 0.33 V at fs_hv against 0.06 to 0.08 V at ss_cold, so a fix that only moves the gap at fs_hv is wanted. A gate whose threshold follows the lvt devices of the stage would do that, and it was not tried. Attempt 3 costs 40 to 51 ps of jitter at ss_cold through slower OUT falls, attempt 1 costs 40 ps at ss_hot, and attempt 2 has not been run at the sign-off corners. The delay at ss_hot_res_low stays 3 to 7 ps over the budget at 0.85 and 1.45 V with the best sizings, in line with the same budget at ss_cold in Second stage over its delay budget.

No attempt meets both items, and attempt 3 misses a row at a sign-off corner, so no attempt is proposed for adoption. The schematic cells and layout/core.tcl are unchanged, and both items stay open in `signoff/pending`.
