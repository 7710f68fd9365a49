# rx_bias wake

rx_bias mirrors the 20 µA of IBIAS into the tail gates VBN and VBP and the cascode gates VCN and VCP. The mirror gate VBN sits behind an RC filter (RF, a res_high_po of W 0.69 µm and L 90 µm, and CF, a 25 × 25 µm MIM capacitor). While EN is low, the switch MS2 isolates the filtered node instead of discharging it, so a short disable keeps the bias charged. After power-up with EN low, or after a long disable, the node starts near 0 V. It must then charge within the 500 ns wake budget of the block.

## Wake pulse

A one-shot in rx_bias bypasses the filter for the first few hundred nanoseconds after EN rises. The pulse is timed by the bias current itself, so no comparator or separate reference is needed.

| Device | Type | Size (µm) | Function |
|---|---|---|---|
| MW1 | nfet_01v8_lvt | W 2, L 0.15 | Connects the reference diode NX straight to VBN while WAKE is high, bypassing MS2 and RF. lvt is used so that it still passes 0.75 V from a 1.62 V gate at ss_cold |
| MW2 | pfet_01v8_lvt | W 1, L 0.5 | Charges TIMER with about 1/12 of a p unit, taken from VBP |
| CW | cap_mim_m3_1 | 20 × 20 | Timer capacitor, about 0.8 pF |
| MW3 | nfet_01v8 | W 0.42, L 0.15 | Clears TIMER while EN is low |
| MW4 to MW7 | pfet_01v8, nfet_01v8 | W 1 / 0.42, L 0.15 / 0.5 | NOR of ENB and TIMER, output WAKE. The TIMER inputs are 0.5 µm long to limit crowbar current on the slow timer ramp |

WAKE is high while EN is high and TIMER is below the NOR threshold. VBP is parked at VDD until the mirror conducts, so MW2 starts charging TIMER only once the bias comes up. The pulse therefore always covers the slew of VBN, and it ends 140 to 200 ns after the outputs have settled. No DC current flows in RF, so VBN equals NX with or without the bypass and the end of the pulse causes no visible step. TIMER also starts discharged at power-up, so the pulse runs when the supply ramps with EN already high.

When EN falls, MW6 pulls WAKE low one inverter delay later and MW3 clears TIMER, so the filtered node stays isolated as before.

## Ready signal

READY tells rx_outbuf that the bias is good. It drives the enable input of the NAND gate in place of EN, so OUT stays low from EN rising until the wake pulse has ended.

| Device | Type | Size (µm) | Function |
|---|---|---|---|
| MY1, MY2 | pfet_01v8, nfet_01v8 | W 1 / 0.42, L 0.5 | Inverter of TIMER, output TB, long to limit crowbar current on the slow timer ramp |
| MY3, MY4, MY7 | pfet_01v8 | W 1, L 0.15 | Series pull-up of the NOR of ENB, TB and WAKE, output READY |
| MY5, MY6, MY8 | nfet_01v8 | W 0.42, L 0.15 | Pull-downs of the same NOR |

READY is high only while EN is high, TIMER is above the inverter's threshold and WAKE is low. WAKE is an input of the NOR, so READY cannot rise before the pulse ends even where the inverter trips below the wake NOR. TB holds READY low at the EN edge, before WAKE has risen. In the `startup` bench READY rises 0.7 to 2.7 ns after WAKE falls at the four corners. When EN falls, MY5 drops READY one inverter delay later.

## Disabled reference

While EN is low, MS1 opens the reference branch. The diode-connected MD1 (nfet_01v8, W 10 µm, L 1 µm, one reference unit) then takes the current of IBIAS to VSS through MS7 (nfet_01v8, W 1 µm, L 0.15 µm, on ENB). The pin sits at 0.72 to 0.78 V over the four corners, instead of rising above VDD until the source junction of MS1 conducts. With EN high, MS7 is off and MD1 carries no current.

## Normal operation

With EN high and the pulse over, WAKE is at VSS, TIMER is at VDD and the one-shot draws no current. The static outputs, the supply current and the filter corner are unchanged. The filter corner is taken from NX to VBN with the preamplifier load. The disable current is taken with EN low and IBIAS at zero.

| Corner | VBN (V) | VBP (V) | VCN (V) | VCP (V) | Supply current (µA) | Filter corner before / after (MHz) | Disable current before / after (nA) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.7505 | 0.8557 | 0.8978 | 0.4682 | 908.6 | 0.463 / 0.463 | 0.015 / 0.020 |
| tt | 0.7017 | 1.2263 | 0.8938 | 0.7709 | 1103.4 | 1.417 / 1.417 | 6.49 / 6.90 |

The bias voltages and the supply current agree before and after the change to the digits shown. The filter corner is well below the 5 MHz limit. Note that it is lower than the RF and CF values alone suggest, because the tail gates add to CF and the on-resistance of MS2 adds to RF, most of all at ss_cold.

## Testbench

`benches/design/bias_wake.sp` loads `bias_wake.cir` and `bias_filter.cir` for each corner. Both use the same front end (`bias_frontend.cir`), which contains rx_bias, rx_term and rx_preamp with the wire capacitances of the top level. The inputs are held at a common mode of 0.85 V through 50 Ω, and the reference is an ideal 20 µA source that rises with the supply. The supply ramps from 0 V in 1 µs, and EN rises at 2 µs with a 100 ps edge. The run ends at 6 µs. Four copies run side by side:

| Case | EN | Trigger |
|---|---|---|
| EN high | Tied to VDD during the ramp | End of the supply ramp |
| EN late | Low from power-up, VBN left floating (10 to 14 mV just before EN rises) | EN at half of VDD |
| Drained | As EN late, with a bench switch holding VBN at VSS from 1.5 µs to 20 ns before EN rises. This stands in for a long disable | EN at half of VDD |
| Short disable | High during the ramp, low for 200 ns before 2 µs, as in the startup bench | EN at half of VDD |

A settling time is the last time after the trigger at which the output lies outside 1 % (or 5 %) of its value at the end of the run. The time step is at most 1 ns, which sets the resolution. The drift over the last microsecond is printed to show that the final value has settled (below 0.11 mV in every case). The wake time of a case is the longest of the four outputs.

The deck takes the kit's models and temperature from the sections of `benches/design/kit_corners.lib`, whose paths go through `$PDK_ROOT`, and sets the supply (1.62 V, or 1.8 V at tt and 1.98 V at ff_cold). Run it from the repository root after `make netlists`, or with the other design decks by `make design-runs`:

```
ngspice -b benches/design/bias_wake.sp
ngspice -b -D corner=ss_hot benches/design/bias_wake.sp
```

The first command runs ss_cold and tt in 10 to 13 s of CPU time (5 to 7 s for each corner). The second runs one named corner.

## Results

All figures come from the schematic netlists in `build/cells/`, without layout parasitics.

The present design, with the replica bias of the cascode gates VCN and VCP, gives the figures below (`make design-runs` at commit b3dad3e). The tables after it are from the design at the time the wake pulse was added.

| Corner | EN late, 1 % (ns) | Drained, 1 % (ns) | EN high, 1 % (ns) | Short disable, 1 % (ns) | Wake pulse (ns) | VCN (V) | VCP (V) | Supply current (µA) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 393.9 | 396.9 | 236.5 | 317.9 | 346.1 | 1.185 | 0.289 | 1557 |
| tt | 122.3 | 123.3 | 118.5 | 51.6 | 293.2 | 1.154 | 0.631 | 1797 |

VCP settles last. At ss_cold it is still inside its 5 % band but outside its 1 % band (2.9 mV) for about 50 ns after the wake pulse ends, and it drifts by up to 5.4 mV over the last microsecond of the run. The startup bench shows that the output edges are already within 1.2 ns of their timing when the pulse ends (wake_ns at most 365 ns on the extracted core), so the remaining drift of VCP costs no bit. The statement below that the pulse ends at least 140 ns after every output has settled to 1 % holds for the earlier design only.

Wake times in ns, before and after the wake pulse was added:

| Corner | Case | 5 % before | 5 % after | 1 % before | 1 % after |
|---|---|---|---|---|---|
| ss_cold | EN high | 951 | 0 | 1510 | 28 |
| ss_cold | EN late | 1128 | 115 | 1686 | 137 |
| ss_cold | Drained | 1129 | 116 | 1688 | 138 |
| ss_cold | Short disable | 274 | 31 | 833 | 38 |
| tt | EN high | 184 | 0 | 380 | 38 |
| tt | EN late | 456 | 95 | 651 | 108 |
| tt | Drained | 458 | 97 | 653 | 109 |
| tt | Short disable | 26 | 26 | 132 | 31 |

A zero means that the outputs were already inside the band when the supply ramp ended.

Settling of each output in the drained case, in ns:

| Corner | Output | 5 % before | 5 % after | 1 % before | 1 % after |
|---|---|---|---|---|---|
| ss_cold | VBN | 562 | 96 | 1075 | 108 |
| ss_cold | VBP | 592 | 111 | 1107 | 117 |
| ss_cold | VCN | 675 | 114 | 1211 | 118 |
| ss_cold | VCP | 1129 | 116 | 1688 | 138 |
| tt | VBN | 311 | 84 | 503 | 90 |
| tt | VBP | 285 | 93 | 475 | 100 |
| tt | VCN | 360 | 97 | 555 | 105 |
| tt | VCP | 458 | 96 | 653 | 109 |

The same deck was also run at ss_hot and ff_cold with the change in place:

| Corner | EN late, 1 % (ns) | Drained, 1 % (ns) | Short disable, 1 % (ns) | EN high, 1 % (ns) | Wake pulse (ns) | Filter corner (MHz) |
|---|---|---|---|---|---|---|
| ss_hot | 147 | 148 | 56 | 0 | 344 | 1.01 |
| ff_cold | 93 | 94 | 28 | 59 | 233 | 1.84 |

The wake pulse is measured from EN to WAKE crossing half of VDD. At every corner it ends at least 140 ns after the last output has settled to 1 %. The ss_hot run was repeated on the present preamplifier (p-pair of 256 µm, fold sinks of 60 µm, whose gates do not load the bias nodes) and gave the same figures to within 1 ns.

## Cause

Without the pulse, the only path into the filtered node ran from the reference diode NX through MS2 and RF. The 20 µA reference first slews CF and the tail gates, and the node then settles with the full filter time constant. At ss_cold, MS2 passes 0.75 V from a 1.62 V gate and adds a large on-resistance, so the corner drops to 0.46 MHz (a time constant near 340 ns). VCP settles last, because a small error on VBN shifts the mirror current by several times as much in relative terms, and the weak VCP diode turns that into a voltage error. To bring VCP within 1 %, VBN must therefore settle far more closely than 1 %. The uncharged node thus took 1.7 µs at ss_cold and 0.65 µs at tt, against the 500 ns budget. The existing case with EN high during the ramp also took 1.5 µs after the end of the ramp at ss_cold.

With MW1 closed, the node slews at the reference current and then settles with the much shorter time constant of the reference diode alone. The slew at 20 µA now sets most of the wake time, which is 93 to 148 ns over the four corners.

MW1 is an lvt device, so its off leakage adds to the discharge of the held node during a disable. The disable current at tt rose from 6.49 to 6.90 nA. The hold time of the node was not simulated.

The ready signal and the diode of the disabled reference were added later. With them the same deck (`ngspice -b benches/design/bias_wake.sp`) gives a wake pulse of 338.6 ns at ss_cold and 288.3 ns at tt, against 332.0 and 284.4 ns on the same netlists without them, because MY1 and MY2 add to the load of TIMER. The 1 % wake times of the EN late case moved from 137.6 to 139.2 ns (ss_cold) and from 108.1 to 109.6 ns (tt), and the static outputs and supply current did not change.
