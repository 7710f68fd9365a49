# Redesigned preamplifier with the refitted second stage

## Design

The redesigned rx_preamp holds its output common mode at a fixed VREF of 0.52 of VDD instead of letting it follow the fold currents. The release keeps the old preamplifier, so the devices of the redesign are listed here, and `doc/failures/preamp_redesign_attempt.patch` holds its schematics, layout table and bench changes as a patch on this release (`git apply`). Every width and length is in µm.

| Device | Size | Bias and role |
|---|---|---|
| MN1, MN2 | 64 / 0.35, 16 fingers, nfet_01v8_lvt | n pair |
| MP1, MP2 | 256 / 0.35, 64 fingers, pfet_01v8_lvt | p pair, well on PT |
| MTP | 180 / 0.5, 15 fingers | p tail on VBP, 300 µA |
| MSW | 128 / 0.35, 32 fingers | current switch, gate on VSW, steers the p tail into the n tail |
| MMD, MTN | 160 / 1, 16 fingers each | 1:1 n-tail mirror, so I_n + I_p is about 300 µA |
| MPS1, MPS2 | 336 / 0.7, 28 fingers | fold sources on VBF, about 340 µA each |
| MPC1, MPC2 | 96 / 0.35, 12 fingers | top cascodes on VCP |
| MNC1, MNC2 | 24 / 0.15, 6 fingers | bottom cascodes on VCN |
| MNS1, MNS2 | 120 / 0.7, 10 fingers | fold sinks on VBS from the slow CM amplifier |
| RL1, RL2 | res_high_po 1.41 × 9.5 | 2.4 kΩ loads from PP and PN to the CM sense node CMS |
| MNF1, MNF2 | 7 / 1, 10 fingers | fast CM sinks on PP and PN, gates on CMS |
| MCA, MCB, MCT, MCD, MCM | 2 / 2, 2 / 1 and 1 / 2 | slow CM amplifier, CMS against VREF, 4 µA tail |
| RR1, RR2 (rx_bias) | res_high_po 0.69 × 96 and × 104 | VREF divider, 0.52 of VDD, CR of 0.8 pF to VSS |
| CCP, CBF (rx_bias) | cap_mim_m3_1 20 × 20 | VCP and VBF decoupled to VDD |
| CCN (rx_bias) | cap_mim_m3_1 20 × 20 | VCN decoupled to VSS |
| CSW (rx_bias) | cap_mim_m3_1 20 × 20 | VSW decoupled to VSS (to VDD before the fix below) |

The output common mode is 0.846 V at ss_cold and ss_hot (1.62 V), 0.936 V at tt and 1.027 V at ff_cold, within 1.5 mV over the input common mode. rx_stage2 is the refitted cell (RFB of about 70 kΩ from S2 to VB, MPA and MPB 12 µm, MNT 20 µm) on the rx_rail of 508 Ω and 48 pF (failure note: Second-stage edge skew and the rail it needed). Its tails were sized for the old preamplifier's 0.79 to 0.83 V.

## Starting point

The extracted core (merged netlist of `make netlists layout merged`) with the redesign and MPT at 60 µm was run with:

```
signoff sim signoff/lvds_rx.toml link --corner ss_cold,ss_hot --samples 0 -j 4 \
    --at vcm=0.35,0.85,1.45 --at rate_mbps=600 --at vid_mv=200
```

| Corner | Jitter at 0.35, 0.85 and 1.45 V | Pulse-width distortion |
|---|---|---|
| ss_cold | 145.4, 169.6, 103.7 ps | 64, 4, 32 ps |
| ss_hot | 109.0, 139.1, 87.9 ps | |

The delays were 850 to 943 ps and every bit was received.

## Ripple against skew

`benches/design/stage2_link.py` reruns a written `link` deck with PP, PN, S2 and VDDL probed. It now takes `--param NAME=VALUE`, which is placed after the point's parameters, so `--param ripple=0` removes the 100 mV, 50 MHz supply ripple. You run it from the project's root:

```
python3 benches/design/stage2_link.py --template build/sim_full1/spec/link/ss_cold_rate_mbps_600.0_vcm_0.85_vid_mv_200.0 \
    --at ss_cold:0.85 --at ss_cold:0.35 --at ss_hot:0.85 -j 3 [--param ripple=0]
```

It reproduces the `signoff sim` figures exactly with the ripple on. Extracted core, MPT 60 µm:

| Point | Ripple | Jitter | PP, PN common mode, least to largest | S2 rise, fall | PP − PN spread | S2 spread |
|---|---|---|---|---|---|---|
| ss_cold, 0.85 V | on | 169.6 ps | 0.628 to 0.971 V | 310.8, 285.2 ps | 68.5 ps | 147.5 ps |
| ss_cold, 0.85 V | off | 78.7 ps | 0.790 to 0.882 V | 285.9, 247.5 ps | 62.7 ps | 66.1 ps |
| ss_cold, 0.35 V | on | 145.4 ps | 0.757 to 0.920 V | 298.7, 226.6 ps | 76.2 ps | 119.5 ps |
| ss_cold, 0.35 V | off | 110.7 ps | 0.792 to 0.888 V | 297.5, 224.8 ps | 68.4 ps | 94.8 ps |
| ss_hot, 0.85 V | on | 139.1 ps | 0.732 to 0.953 V | 261.6, 237.3 ps | 88.0 ps | 119.9 ps |
| ss_hot, 0.85 V | off | 91.1 ps | 0.808 to 0.888 V | 261.0, 222.7 ps | 82.4 ps | 93.1 ps |

At ss_cold and 0.85 V the ripple costs 91 ps and the output common mode swings by 343 mV with it, while the PP − PN crossings hardly move. That is the output-CM ripple of the failure note Output common mode pushed by the ripple at ss_cold, and it is larger than the stage's skew. At 0.35 V, where the p pair receives alone, the S2 rise trails the fall by 72 ps, which gives the 64 ps of pulse-width distortion. There the skew is the larger part.

## Cause of the ripple

CSW decoupled VSW to VDD, so the gate of the current switch MSW followed the ripple while its source PT follows the input pins. Each ripple edge therefore moved the split between the p tail and the n tail by Δ. Because the n pair draws from the fold sources and the p pair feeds the fold sinks, a shift Δ from the p tail to the n tail changes the current into each output by the whole Δ. The fast sinks MNF1 and MNF2 carry only about 9 µA each at ss_cold, so they cannot absorb it, and the slow CM amplifier corrects it only after the edge has passed. The error is largest in the handover (0.85 V at ss_cold), where the switch is half on.

CSW now goes from VSW to VSS. The switch point still follows VDD at DC through the MSR replica and RSW, which keeps MTP in saturation at the top of the range, but it holds against the pins at the ripple frequency. For the deck trials, `--template` names a copy of the link folder whose cells.spice has the change made by hand (here CSW moved to VSS). The same deck with only this change (extracted core, MPT 60 µm):

| Point | Jitter | PP, PN common mode | S2 rise, fall |
|---|---|---|---|
| ss_cold, 0.85 V | 106.9 ps | 0.788 to 0.884 V | 285.3, 247.2 ps |
| ss_cold, 0.35 V | 144.8 ps | 0.760 to 0.915 V | 298.5, 226.4 ps |
| ss_hot, 0.85 V | 109.1 ps | 0.776 to 0.913 V | 260.7, 224.3 ps |

## Second stage refit

The tails of rx_stage2 were then refitted in the same deck with VSW on VSS, with the widths of the merged rx_stage2 netlist edited (extracted core). MNA, MNB, MPA, MPB, MNE and RFB are unchanged.

| Trial | ss_cold, 0.35 V | ss_cold, 0.85 V | ss_hot, 1.45 V | S2 rise less fall at these points |
|---|---|---|---|---|
| MNT 20, MPT 60 (start) | 144.8 ps (PWD 64.3) | 106.9 ps | | 72.2, 38.1 ps |
| MNT 20, MPT 80 | 122.7 ps (PWD 38.5) | 100.2 ps | 74.4 ps | 49.4, 13.9, 20.2 ps |
| MNT 26, MPT 72 | 135.9 ps (PWD 52.3) | 99.6 ps | 90.5 ps | 60.5, 27.2, 37.0 ps |
| MNT 20, MPT 96 | 117.8 ps (PWD 21.4) | 108.8 ps (PWD 14.7) | 86.3 ps | 34.8, −1.8, 7.7 ps |

MNT 20, MPT 96 gave 95.6 ps at ss_hot and 0.35 V, 94.3 ps at ff_cold and 0.25 V and 78.3 ps at tt and 0.25 V. A larger MPT slows the S2 fall and leaves the rise nearly where it was, so it evens the edges at 0.35 V and overturns them at 0.85 V. MPT 88 µm (8 fingers of 11 µm) was drawn as the compromise. MPT 104 µm at ss_cold and 0.65 V gave 126.6 ps against 129.6 ps, so a wider tail does not help the lower handover.

## Result

The drawn state of the patch has VSW decoupled to VSS, MPT 88 µm and MNT 20 µm, in cells/rx_bias.sch, cells/rx_stage2.sch and layout/core.tcl. `signoff run signoff/lvds_rx_core.toml` keeps DRC clean and LVS matched (25 devices and 13 ports for rx_preamp, 8 devices and 6 ports for rx_stage2), and gives a least preamp_gain of 4.057. Its `stage2_delay` row stays open at 106.7 to 292.1 ps. rx_stage2 is 2,980.6 µm². The link figures below are from the extracted core (rx_preamp and rx_stage2 merged, the other cells schematic):

```
signoff sim signoff/lvds_rx.toml link --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 3 \
    --at vcm=0.25,0.85,1.45 --at rate_mbps=600 --at vid_mv=200 --out build/sim_f2lock
signoff sim signoff/lvds_rx.toml link --corner ss_cold --samples 0 -j 3 \
    --at vcm=0.35,0.6,0.65,0.7,0.75,0.8,0.95,1.05,1.15 --at rate_mbps=600 --at vid_mv=200 --out build/sim_f2hand
```

| Corner | Jitter at 0.25, 0.85 and 1.45 V | Pulse-width distortion | Delay | Power |
|---|---|---|---|---|
| tt | 79.1, 84.7, 57.8 ps | 10.5, 14.9, 7.8 ps | 687 to 726 ps | 2.15 to 2.26 mW |
| ss_cold | 117.2, 105.0, 92.0 ps | 33.1, 1.0, 1.1 ps | 852 to 879 ps | 1.62 to 1.71 mW |
| ss_hot | 93.1, 101.0, 77.1 ps | 1.3, 0.6, 1.2 ps | 905 to 954 ps | 1.84 to 1.93 mW |
| ff_cold | 96.5, 112.4, 60.5 ps | 6.1, 5.3, 0.2 ps | 576 to 609 ps | 2.70 to 2.89 mW |

| ss_cold, vcm | 0.35 V | 0.60 V | 0.65 V | 0.70 V | 0.75 V | 0.80 V | 0.95 V | 1.05 V | 1.15 V |
|---|---|---|---|---|---|---|---|---|---|
| Jitter | 119.8 ps | 129.2 ps | 129.6 ps | 122.0 ps | 114.5 ps | 110.6 ps | 95.7 ps | 92.5 ps | 92.1 ps |
| Pulse-width distortion | 35.7 ps | 38.3 ps | 33.4 ps | 24.0 ps | 13.1 ps | 4.4 ps | 3.2 ps | 2.5 ps | 2.1 ps |

Every bit is received. `signoff sim signoff/lvds_rx.toml stability --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 3 --out build/sim_f2stab` (extracted core) measures both loops at every corner and common mode. The preamplifier's CM loop has 68.8° to 85.1° and the self-bias loop of rx_stage2 78.7° to 86.6°. The least is the CM loop at ff_cold and 1.45 V, which now has a unity-gain crossing at 0.69 GHz.

## Why it missed

The 12 locked points are all under 120 ps (117.2 ps at most), against 143.7 ps for the old preamplifier with the same rx_stage2. Three aims are still missed, so the branch is not better everywhere:

| Aim | This state | With CSB | Old preamplifier |
|---|---|---|---|
| jitter at the 12 locked points, at most 120 ps | 117.2 ps | 134.1 ps at ff_cold and 0.85 V | 143.7 ps |
| jitter at ss_cold, 0.6 to 1.15 V, at most 120 ps | 129.6 ps at 0.65 V | 117.0 ps | 112.7 ps |
| jitter at ss_cold and 0.35 V, at most 85 ps | 119.8 ps | 105.7 ps | |
| delay, at most 800 ps | 954 ps at ss_hot and 1.45 V | 953 ps | |

The lower handover still carries ripple. At ss_cold and 0.65 V the same deck gives 129.6 ps with the ripple and 92.0 ps without, and the output common mode falls to 0.777 V against 0.805 V. With VSW held, the remaining path is mostly the supply dependence of the p tail itself, whose 0.5 µm device has strong channel-length modulation (failure note: Cascode window short at ss_hot with a full input). The S2 rise there also trails the fall by about 47 ps, which no single tail width removes at 0.35 V, 0.65 V and 0.85 V together.

The p tail was tried at 1 µm in the same deck, with MTP of the merged preamplifier edited and the drawn rx_stage2 (extracted core, ss_cold):

| MTP | Jitter at 0.65 V | Least common mode at 0.65 V | Jitter at 0.35 V |
|---|---|---|---|
| 180 / 0.5 (drawn) | 129.6 ps | 0.777 V | 119.8 ps |
| 360 / 1 (with MPT 96 in rx_stage2) | 146.1 ps | 0.799 V | 132.8 ps |
| 540 / 1 | 136.4 ps | 0.788 V | |
| 720 / 1 | 123.0 ps | 0.782 V | 118.7 ps |

At the same W/L the longer tail holds the common mode but gives less current, so the preamplifier slows (956 ps of delay at 0.65 V). At 720 / 1 the current is back and so is most of the dip. The best row gains 6.6 ps at 0.65 V for four times the gate area, which leaves the point over 120 ps, so it was not drawn.

A capacitor from the fold-sink gates VBS to VSS worked better in the handover. The slow CM amplifier's p load is referred to VDD, so VBS follows the ripple and the sinks move the output common mode with it. A capacitor from VBS to VDD made that worse (162.9 ps with 100 fF, 330.7 ps with 200 fF, bits lost with 400 fF at ss_cold and 0.65 V), which confirms the sign. The deck trials to VSS at ss_cold and 0.65 V gave 124.2 ps with 0.5 pF, 120.8 ps with 1 pF and 117.3 ps with 2 pF.

CSB, a cap_mim_m3_1 of 30 × 30 µm from VBS to VSS, was then drawn beside the CM amplifier, with a tap line above and below it to keep LU.2 clean. `signoff run signoff/lvds_rx_core.toml` passed DRC and LVS and gave a least preamp_gain of 4.057, but the rx_preamp box grew from 6,772 to 13,036 µm². On that extracted core the ss_cold handover (`--out build/sim_f3hand`, same options as below) gave:

| ss_cold, vcm | 0.35 V | 0.60 V | 0.65 V | 0.70 V | 0.75 V | 0.80 V | 0.95 V | 1.05 V | 1.15 V |
|---|---|---|---|---|---|---|---|---|---|
| Jitter with CSB | 105.7 ps | 115.5 ps | 117.0 ps | 112.1 ps | 112.0 ps | 111.1 ps | 90.6 ps | 84.3 ps | 83.5 ps |

The 12 locked points (`--out build/sim_f3lock`) gave 75.9, 82.0 and 57.5 ps at tt, 105.9, 105.5 and 83.4 ps at ss_cold, 99.1, 104.8 and 78.2 ps at ss_hot and 86.3, 134.1 and 61.6 ps at ff_cold (vcm 0.25, 0.85 and 1.45 V). The stability bench (`--out build/sim_f3stab`) gave 68.8° to 82.9°. At ff_cold and 0.85 V the PP − PN spread grows from 123.5 ps to 144.6 ps with 1 pF in the deck (124.9 ps of jitter), because the slower sink gates let the output common mode drift through the handover at the fast corner. No value of CSB meets both points (1 pF gives 119.7 ps at ss_cold and 0.6 V and 124.9 ps at ff_cold and 0.85 V), so CSB was taken out again and the state below has none.

The delay is set by the chain and not by the ripple. The PP − PN crossing already comes 550 to 600 ps after the pins at ss_cold and ss_hot, and rx_stage2 adds 250 to 310 ps from a 0.85 V input. The extracted `stage2_delay` of 292 ps at ss_cold shows the same. No attempt here shortened either.

## What remains

A cascoded p tail would take the supply out of I_p in the lower handover, where a longer device alone does not. A CM amplifier whose load is referred to VSS would keep VBS off the ripple without the slow loop that CSB made at ff_cold. A fast CM correction that does not grow at ff_cold (failure note: Output common mode pushed by the ripple at ss_cold) would absorb what is left. The delay needs a faster preamplifier output or a second stage that is quicker at 1.62 V, and neither fits the 2.5 mW at tt with today's fold current.

## Checks before release

The drawn state of the patch was run once more on the extracted core, on this release with the patch applied:

| Check | Command | Result |
|---|---|---|
| jitter_mismatch, ten samples at ss_cold and 0.35 V | `signoff sim signoff/lvds_rx.toml link --corner ss_cold --samples 10 --at vcm=0.35 --at rate_mbps=600 --at vid_mv=200` | 109.7 to 146.8 ps (sample 2), nominal 119.8 ps, against 90.6 to 144.9 ps for the old preamplifier |
| stability_differential | `signoff sim signoff/lvds_rx.toml stability --corner tt,ss_cold,ss_hot,ff_cold --at vcm=0.25,0.85,1.45 --at vid_mv=-200,200` | 65.7° at the least (ss_cold, 0.85 V, −200 mV) |
| stage2_delay and stage2_skew | `signoff sim signoff/lvds_rx_core.toml stage2_delay --corner tt,ss_cold,ff_cold --at vcm=0.25,0.85,1.45` | 106.7 to 292.1 ps, and 3.5 to 35.6 ps of skew |
| least preamplifier gain at ss_hot | `make build/design/preamp_sweep_ss_hot.log`, then `benches/design/preamp_sweep.py` (schematic) | 4.63 at 0.63 V, against 3.77 for the old preamplifier |
| run-length shift at ss_hot and 1.45 V | `python3 benches/design/run_length.py`, with `--preamp build/merged/rx_preamp.spice` for the extraction | 26.8 ps (rises) and 32.5 ps (falls) extracted, 16.8 and 20.0 ps on the schematic |
| offset_sigma, 30 samples a point | `signoff sim signoff/lvds_rx.toml offset --samples 30`, stopped after six points | 2.47, 2.57 and 2.12 mV at tt and 0.25, 0.85 and 1.45 V, 2.61 and 2.17 mV at ss_cold and 0.25 and 0.85 V (2.33 mV from 14 samples at 1.45 V), against up to 4.47 mV for the old preamplifier |
| model bench | `signoff sim signoff/lvds_rx.toml model --corner ss_cold,ss_hot --samples 0` | delay_error_ps 335.2 at ss_cold against the model_delay row's 60 ps, and 25.7 at ss_hot; model_tpd_ps 1057 and 974 |

The model bench decides it. At ss_cold and 0.85 V the transistors rise and fall in 870.0 and 870.6 ps, and the model, fitted to the same circuit, gives 1102.7 and 1205.8 ps. The fit of the delay against the supply at that point reads the redesign's sensitivity to the ripple edges (the tail split and the output common mode of the section Ripple against skew) as a static supply sensitivity, which the model then applies over the whole ripple. The locked model_delay row would fail, so the redesign was not released.

The planted fault `n_tail_narrow` cannot be kept as it is for the redesign, because MTN now forms one common-centroid group with its mirror diode MMD, and the layout script refuses a group of unequal devices. A narrow switch MSW (16 µm in place of 128 µm), tried in its place, gave model_tpd_ps of 921 and 1000 ps at ss_cold and ss_hot, under the 1200 ps of its row, and would not be caught.
