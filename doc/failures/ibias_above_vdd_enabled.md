# IBIAS pin above VDD with EN high at ss_cold

## What failed

With EN high, the 20 µA of IBIAS flowed through MS1 into the reference diode MR1 and its cascode MR2, two stacked nfet_01v8 diodes. The `startup` bench (schematic, read over the last 200 ns of the run with EN raised after the ramp) gave these pin voltages at every link common mode:

| Corner | VDD (V) | IBIAS with EN high (V) | Below VDD (mV) |
|---|---|---|---|
| tt | 1.80 | 1.589 | 211 |
| ss_cold | 1.62 | 1.693 | −73 |
| ss_hot | 1.62 | 1.560 | 60 |
| ff_cold | 1.98 | 1.618 | 362 |

## Cause

At ss_cold the two gate-source voltages, MR2's with its body effect, add up to more than the supply, so the pin sat 73 mV above VDD and a reference on the same supply had no headroom at all. At tt and ss_hot it had 60 to 211 mV, which few current sources can work in.

## First step, an lvt reference cascode

MR2 was first made an nfet_01v8_lvt of the same size. This lowered its gate-source voltage by about 140 mV while the output cascodes MA2 and MC2 kept enough drain voltage on their mirror devices. The `startup` bench at vcm 0.85 V then gave 1.557 V at ss_cold (63 mV below VDD) and 1.451 V at tt (349 mV below VDD), still two gate-source voltages above VSS.

## Fix, a low-voltage cascode

The reference branch is now a low-voltage cascode. MS1 feeds NIN, which is the gate of MR2 and of the output cascodes MA2 and MC2. A poly resistor RCB (res_high_po, W 0.69 µm and L 32 µm, about 15.6 kΩ) carries the 20 µA from NIN down to NX, which is the drain of MR2 and the gate of MR1. MR1's drain is the new node NR under MR2. The pin therefore sits one gate-source voltage of MR1, the drop of RCB and the drop of MS1 above VSS.

| Device | Type | Size (µm) | Change |
|---|---|---|---|
| RCB | res_high_po | W 0.69, L 32 | New. Its 0.26 to 0.37 V sets MR1's drain 0.23 to 0.29 V above its Vdsat |
| MR2 | nfet_01v8_lvt | W 10, L 1 | Gate moved from its drain to NIN. lvt keeps MR1's drain about 0.1 V above MA1's |
| MR1 | nfet_01v8 | W 10, L 1 | Gate moved to NX, drain on NR |
| MS1 | pfet_01v8 | W 8, L 0.15, 2 fingers | Was W 2. At 1.1 V its gate has less overdrive, and it now drops 70 mV at ss_cold |

The bias of the cascode gate needs no branch of its own, because the reference current itself flows through RCB. With EN low, MS1 is open and MS3 pulls NIN to VSS as before, and NX follows it through RCB, so MR1, MR2 and every output cascode are off and no gate of the branch floats. The diode MD1 still takes IBIAS while EN is low.

The `startup` bench now gives the figures below, on the extracted core with the schematic of rx_bias at vcm 0.85 V, from `signoff sim signoff/lvds_rx.toml startup --corner CORNER --at vcm=0.85`. The pin voltages before the change at tt and ss_cold are the bench's figures above. At ss_hot and ff_cold they come from `benches/design/bias_reference.sp` on the netlist of the parent commit, which reads the same pin voltage as the bench to 1 mV wherever both were run.

| Corner | VDD (V) | IBIAS with EN high, before (V) | IBIAS with EN high, after (V) | Below VDD, after (mV) | IBIAS with EN low (V) | Supply current with EN low (µA) | wake_ns |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 1.451 | 1.066 | 734 | 0.726 | 0.030 | 305 |
| ss_cold | 1.62 | 1.557 | 1.163 | 457 | 0.775 | 0.027 | 355 |
| ss_hot | 1.62 | 1.430 | 1.086 | 534 | 0.723 | 0.211 | 365 |
| ff_cold | 1.98 | 1.472 | 1.077 | 903 | 0.735 | 0.017 | 245 |

The pin now sits at least 457 mV below VDD at vcm 0.85 V, and the item `ibias_enabled_headroom` is closed. The other common modes were not run, but the branch sees only the supply and the reference, and the pin read the same at every link common mode before. The readings with EN low and the wake times match those recorded for the previous design (0.723 to 0.775 V with EN low, 245 to 365 ns of wake).

## Mirror outputs

MR1 now works at a drain voltage of 0.33 to 0.41 V instead of its own gate voltage, so VBN rises by 2.2 to 2.9 mV. The n-tail of rx_preamp, whose drain sits near 0.2 V at vcm 0.85 V, gains 2.5 to 4.6 %. This is less than the change of that tail over the common-mode range (242 to 263 µA at ss_cold in the design runs). The p-tail, the fold sources, the supply current and VBP, VCN and VCP move by less than 1 %, except VCP at ss_cold and ss_hot. There MC1 and MC2 are near triode, as they were before, and VCP drops by 17 and 9 mV. `ngspice -b benches/design/bias_reference.sp` (schematic, vcm 0.85 V) gives:

| Corner | VBN (mV) | VBP (mV) | VCN (mV) | VCP (mV) | Supply current (µA) | n-tail (µA) | p-tail (µA) | Fold source (µA) |
|---|---|---|---|---|---|---|---|---|
| tt, before | 701.7 | 1227.4 | 1154.2 | 630.6 | 1796.7 | 240.2 | 303.6 | 706.7 |
| tt, after | 704.2 | 1228.0 | 1152.0 | 633.2 | 1786.6 | 248.3 | 301.9 | 702.7 |
| ss_cold, before | 750.6 | 856.6 | 1185.2 | 288.7 | 1557.4 | 241.8 | 215.6 | 633.4 |
| ss_cold, after | 753.1 | 856.9 | 1184.0 | 271.6 | 1564.6 | 251.1 | 214.9 | 637.2 |
| ss_hot, before | 685.7 | 1081.1 | 1223.9 | 369.0 | 1839.7 | 238.1 | 291.4 | 735.4 |
| ss_hot, after | 687.8 | 1081.6 | 1222.1 | 360.1 | 1838.0 | 244.0 | 290.2 | 735.2 |
| ff_cold, before | 717.6 | 1387.7 | 1091.1 | 907.3 | 1738.1 | 241.3 | 321.6 | 667.4 |
| ff_cold, after | 720.5 | 1388.4 | 1088.6 | 911.5 | 1724.4 | 252.3 | 319.4 | 662.0 |

## Link and stability

The `link` bench at ss_cold and vcm 0.25 V (600 Mb/s, 200 mV, with the ripple) and the `stability` bench at ff_cold were run on the extracted core, once on this design and once on the parent commit, one ngspice process at a time:

```
signoff sim signoff/lvds_rx.toml link -j 1 --samples 0 --corner ss_cold --at vcm=0.25 --at rate_mbps=600 --at vid_mv=200
signoff sim signoff/lvds_rx.toml stability -j 1 --corner ff_cold
```

| Figure | Before | After |
|---|---|---|
| link, bit errors | 0 | 0 |
| link, tpd_ps | 784.5 | 786.2 |
| link, pwd_ps | 12.3 | 10.5 |
| link, jitter_pp_ps | 111.7 | 112.0 |
| link, power_mw | 2.674 | 2.684 |
| stability, least phase margin at ff_cold (°) | 47.6 (0.85 V) | 47.5 (0.85 V) |

The other corners of `link` and `stability`, the mismatch samples and the other rows were not run on this change.
