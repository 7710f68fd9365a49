# Supply current with EN low at the ff_hot_lv crossing

## What failed

With EN low, rx_bias parks VBP and VCP at VDD and VCN at VSS, so the receiver should draw only leakage. The row idd_disabled holds that current to 2 µA. At the crossing ff_hot_lv (ff, 105 °C, 1.62 V, poly and MIM low) the startup bench reads 5.70, 4.51 and 3.23 µA at vcm 0.25, 0.85 and 1.45 V. Corner crossings gives the same figures from commit 9f1618a, and the item stands as `crossing_ff_hot_lv_idd` in `signoff/pending`. At the four sign-off corners the same bench reads at most 0.23 µA, at ss_hot.

Every figure in this note is from the schematic netlists with the wire estimates of the top level, at commit d52c26c or at d52c26c with the change of one attempt. No extracted core and no model was simulated. You repeat the crossing run with

```
make netlists
signoff sim crossings/lvds_rx_crossings.toml startup --schematic --corner ff_hot_lv --samples 0 --at vcm=0.25,0.85,1.45 -j 2
```

and the sign-off corners with

```
signoff sim signoff/lvds_rx.toml link startup stability --schematic --samples 0 -j 2 --corner CORNER
```

for CORNER in tt, ss_cold, ss_hot and ff_cold. The least preamplifier gain of the core configuration comes from

```
signoff sim signoff/lvds_rx_core.toml preamp_gain --schematic --samples 0 -j 1 --corner CORNER
```

at tt, ss_cold and ff_cold. Without `--schematic` the tool simulates the extracted core, which these runs did not. The `-j` option sets only how many runs share the machine, and a few of the runs below used `-j 1`.

## Cause

The device currents below come from an operating point with EN low at ff_hot_lv. It was taken with a one-off ngspice deck that is not kept. The deck loads the kit's ff models at 105 °C through `$PDK_ROOT`, includes the cell netlists and the top level, holds the input at vcm ± 100 mV behind the 50 Ω sources and drives 20 µA into IBIAS. Its supply current is 5.63, 4.41 and 3.12 µA, within 0.11 µA of the bench, which averages over a toggling input. Currents are in µA at vcm 0.25, 0.85 and 1.45 V, and sizes are W/L in µm.

| Device | Cell | Role and bias with EN low | 0.25 V | 0.85 V | 1.45 V |
|---|---|---|---|---|---|
| MTP, pfet_01v8_lvt 180/0.5 | rx_preamp | p tail, gate at VDD | 4.81 | 3.59 | 2.30 |
| MP1 and MP2 | rx_preamp | p pair, carries the tail leakage | 4.80 | 3.58 | 2.30 |
| MNS1 and MNS2 | rx_preamp | folding sinks, gate on CMS at 1.616 V | 5.01 | 3.80 | 2.51 |
| MPS1 and MPS2 | rx_preamp | folding sources, gate at VDD, through the cascodes | 0.21 | 0.21 | 0.21 |
| MPN | rx_bias | source of the VCN replica, lvt, against MS6 | 0.34 | 0.34 | 0.34 |
| MPO | rx_outbuf | output pull-up, OUT held low | 0.14 | 0.14 | 0.14 |
| MW2 | rx_bias | timer source, lvt, against MW3 | 0.11 | 0.11 | 0.11 |
| all others | | | under 0.05 | under 0.05 | under 0.05 |

The lvt p tail leaks with its gate at VDD. With VCN at VSS the bottom cascodes are off, so the small leakage of the folding sources and top cascodes lifts PP and PN to within 5 mV of VDD. The loads tie CMS to them, which turns the folding sinks fully on. The tail leakage therefore has a path through the p pair and the sinks to VSS. At vcm 0.25 V the p pair holds PT at 0.11 V, and MTP has 1.51 V across it, where drain-induced barrier lowering raises its leakage. At 1.45 V PT sits at 1.19 V, and the leakage falls to 2.30 µA. The rest of the receiver draws 0.82 µA, so the tail path must stay under about 1.2 µA.

## Attempts

Each attempt changed the schematic cells and, where a port was added, the top level. Each was run at the crossing with the command above and then reverted. Only an attempt that met 2 µA at the crossing was run at the sign-off corners, and the unchanged design was run there as well. The figure at the crossing is `startup.idd_off_ua` at vcm 0.25, 0.85 and 1.45 V.

| Attempt | Change | Figure at the crossing | Cost at the sign-off corners |
|---|---|---|---|
| unchanged | | 5.70, 4.51, 3.23 µA | ss_cold: jitter 138.7 ps at 0.85 V, jitter_handover 151.0 ps at 0.65 V with 1 of 8 points over 150 ps. CMFB margin at least 50.6° (ff_cold). Least preamplifier gain 4.49 at tt, 4.74 at ss_cold and 4.62 at ff_cold |
| 1. CMS parked at VSS | MCL, nfet_01v8 1/0.15 from CMS to VSS, gate on ENB, which rx_bias brings out as a new port | 6.82, 6.81, 6.80 µA | not run |
| 2. longer p tail | MTP W 720 µm, L 1 µm, nf 60, instead of W 180 µm, L 0.5 µm, nf 15 | 2.60, 2.36, 2.08 µA | not run |
| 3a. switch under the sinks | MNE, nfet_01v8 80/0.15, nf 16, between the sources of MNS1 and MNS2 and VSS, gate on EN, a new port of rx_preamp | 0.625, 0.623, 0.616 µA | jitter at ss_cold 157.6 ps at 0.85 V, over 150 ps. jitter_handover at ss_cold 173.2 ps with 7 of 8 points over. CMFB margin 4 to 6° lower, 47.0° at ff_cold |
| 3b. the same, wider | MNE 320/0.15, nf 64, and two rows in the layout table | 0.647, 0.643, 0.641 µA | jitter at ss_cold 143.6 ps. jitter_handover at ss_cold 156.7 ps with 2 of 8 points over. CMFB margin 1 to 2° lower, 49.5° at ff_cold. Least preamplifier gain 4.48 at tt. Other rows within a few ps or mV of the unchanged design |
| 3c. switch above the p tail | MPE, pfet_01v8 80/0.15, nf 16, between VDD and the source of MTP, gate on ENB from rx_bias as in attempt 1 | 0.931, 0.926, 0.926 µA | every row of the four runs that the unchanged design meets is met, and jitter_handover at ss_cold falls to 139.4 ps with no point over. Jitter at 0.25 V 90.5 instead of 80.6 ps at tt and 89.4 instead of 80.6 ps at ff_cold. CMFB margin within 0.6° of the unchanged design. The least preamplifier gain of the core configuration falls to 3.97 at tt, 4.03 at ss_cold and 4.09 at ff_cold, so the row preamp_gain misses at tt |

Attempt 1 moves the leakage instead of stopping it. Parking CMS at VSS also pulls PP and PN to VSS through the loads. The folding sources MPS1 and MPS2, lvt devices of 480 µm each, then leak through the top cascodes with the whole supply across them. The operating point gives 3.03 µA in each and 6.2 µA in MCL.

Attempt 2 lowers the leakage for each µA of tail current by about 2.5 times, because the longer lvt channel has less threshold roll-off and less drain-induced barrier lowering. The mirror diode MPD keeps L 0.5 µm, so MTP needs four times its width to carry about the same current. With W 360 µm the tail gave only 175 instead of 373 µA at tt and 0.25 V. At 720 µm it gives 348 µA there, and the leakage grows with the width to 1.76 µA in MTP at 0.25 V. The wake at the crossing grew from 245 to 255 ns.

Attempt 3 puts a second device that is off in series with the leaking path. With EN low the node between the two floats, and the tail path then carries 0.008 µA with the switch under the sinks and about 0.1 µA with the switch above the tail. The switch under the sinks carries the whole fold current, about 1.8 mA, and with EN high its node NS sits above VSS. At 80 µm that is 10 to 29 mV, and the sinks need as much more gate voltage, so CMS and the output common mode rise by 12 to 36 mV, highest at ss_hot and ff_hot_lv. At 320 µm the drop is 3 to 7 mV and CMS moves by 3 to 8 mV. In both sizes the common-mode loop loses margin, and the ripple jitter at ss_cold grows with the drop. These drops are from operating points of the same one-off deck with EN high. The switch above the p tail carries only the tail current and leaves the common-mode loop alone. It drops up to 17 mV, and because VBP is referred to VDD, the tail loses as much of its gate voltage. The tail current falls by about 16 %, for example from 373 to 315 µA at tt and 0.25 V.

The lower tail current costs the p pair its gm at the bottom of the common-mode range, where it receives alone. Why it also lowers the handover jitter at ss_cold was not studied.

Attempts 3b and 3c were also drawn in `layout/core.tcl` with the same W, L and number of fingers, 3b with NS and EN as trunks and 3c with PS and ENB, each with its new port. `make netlists layout` ran without error for both, but the extracted core was not simulated.

## Result

No attempt meets the row at the crossing without a cost at the sign-off corners, so the circuit files are as they were at d52c26c and `crossing_ff_hot_lv_idd` stays open.

A switch in series with the leaking path is the only kind of change that met 2 µA, with 0.62 to 0.93 µA left at the crossing. Under the folding sinks it must be wide, because every millivolt across it lifts the output common mode and costs common-mode loop margin and ripple jitter at ss_cold. At 320 µm it still adds 5.7 ps to the open handover jitter at ss_cold, on the schematic. Above the p tail it leaves the loops alone but takes 16 % of the tail current, and with it the gain budget at tt. That switch would need a matching drop in the mirror, for example a scaled copy of it in series with MPD in rx_bias, so that VBP follows PS. The folding sources share VBP and would need the same. This was not tried. Neither placement has been run on the extracted core.
