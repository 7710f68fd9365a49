# Preamplifier gain under its budget at ss_hot

## What fails

The plan gives rx_preamp a least gain of 4 over the input common mode from 0.25 to 1.45 V. At ss_hot (1.62 V, 105 °C) the design run `preamp_sweep` gives 3.77 at vcm 0.25 V, and the gain reaches 4 only at 0.35 V. The other three corners meet the budget. The block row of the core configuration covers tt, ss_cold and ff_cold only, so the miss stands as `preamp_gain_ss_hot` in `signoff/pending`.

Every figure in this note is from the schematic netlists of commit 1fba2ea. No extracted core was simulated, and no `link`, `stability` or `offset` run was made. Each corner was run as follows, after `make netlists`:

```
rm -f build/design/preamp_sweep_CORNER.log
make build/design/preamp_sweep_CORNER.log
python3 benches/design/preamp_sweep.py build/design/preamp_sweep_CORNER.log
```

The sweep runs at 1.62 V at ss_hot, 1.8 V at tt, 1.57 V at ss_cold and 1.98 V at ff_cold. The headroom of the fold devices came from `make build/design/fold_margin_ss_hot.log` and `make build/design/fold_margin_ss_cold.log`, both at 1.57 V. On the unchanged schematic these runs give 4.49 at tt, 4.52 at ss_cold and 4.62 at ff_cold, a few hundredths under the table in Design runs, which was made at commit b3dad3e.

## Cause

At vcm 0.25 V the n-pair is off and the p-pair carries the whole signal into the fold nodes FN1 and FN2. An operating point of the same harness (`benches/design/preamp_sweep.cir`) at vid = 0 gives the figures below. It was taken with a one-off ngspice deck that reads the device vectors and is not kept. The resistance into the cascodes at PN is estimated from the gm and output conductance of MPS1, MPC1, MNC1, MNS1 and MP1.

| Figure at vcm 0.25 V and vid = 0 | ss_hot, 1.62 V | ss_cold, 1.57 V |
| --- | --- | --- |
| p-pair current per side | 176 µA | 147 µA |
| p-pair gm | 1.93 mS | 2.28 mS |
| p-pair gm/Id | 11.0 /V | 15.5 /V |
| p-pair Vsd above Vdsat | 68 mV | 420 mV |
| top cascode MPC1, Vsd above Vdsat | −58 mV | 61 mV |
| RL1 at the corner | 2.79 kΩ | 2.79 kΩ |
| resistance into the cascodes at PN, estimated | 7.1 kΩ | 10.7 kΩ |
| gain at 0.25 V | 3.77 | 4.82 |

The gain at ss_hot is 22 % under that at ss_cold. The hot p-pair has 15 % less gm, although it carries more current, because it runs at a lower gm/Id. The rest is lost at the fold. The hot lvt p-pair needs less Vsg, so its common source sits only 204 mV above FN1 and its own output conductance (0.38 mS) shunts the fold node. The top cascode is 58 mV into triode at this supply and 101 mV at the 1.57 V trough, so the fold side adds only about 7 kΩ beside each load.

## Attempts

Each attempt changed the size of one device, or of both devices of a matched pair, in one schematic. It was run with the commands above at all four corners and was reverted. `layout/core.tcl` was not changed.

| Attempt | Change | ss_hot | tt | ss_cold | ff_cold | Greatest gain, ss_hot and ss_cold | Output common mode, four corners |
| --- | --- | --- | --- | --- | --- | --- | --- |
| unchanged | | 3.77 at 0.25 V | 4.49 at 0.25 V | 4.52 at 0.47 V | 4.62 at 0.39 V | 7.05, 8.25 | 0.791 to 0.855 V |
| 1. p-tail at 18 units | MTP W 216 µm, nf 18 (360 µA nominal, 421 µA at ss_hot and 0.25 V) | 4.25 at 0.25 V | 5.08 at 0.25 V | 4.91 at 1.32 V | 5.25 at 0.39 V | 7.54, 8.81 | 0.792 to 0.858 V |
| 2. longer loads | RL1 and RL2 W 1.41 µm, L 10.5 µm instead of 9.5 µm (2.70 kΩ at tt instead of 2.47 kΩ) | 4.02 at 0.25 V | 4.84 at 0.25 V | 4.86 at 0.47 V | 4.99 at 0.39 V | 7.55, 8.89 | 0.791 to 0.855 V |
| 3. lower VCN | RSH of rx_bias L 24 µm instead of 32 µm (FN1 64 mV lower at ss_hot and 0.25 V) | 3.89 at 0.25 V | 4.50 at 0.35 V | 4.49 at 0.47 V | 4.59 at 0.40 V | 6.99, 8.23 | 0.793 to 0.856 V |

The gain columns give the least gain over the common mode and where it occurs. `fold_margin` at vcm 0.25 V, where every attempt moves the headroom most, gives Vds above Vdsat in mV:

| Attempt | ss_hot, 1.57 V: sink, bottom cascode, top cascode, source | ss_cold, 1.57 V: sink, bottom cascode, top cascode, source |
| --- | --- | --- |
| unchanged | 163, 235, −101, 126 | 201, 403, 61, 212 |
| 1 | 160, 240, −106, 125 | 199, 406, 58, 211 |
| 2 | 163, 235, −101, 126 | 201, 403, 61, 212 |
| 3 | 100, 300, −104, 126 | 149, 456, 60, 211 |

At 0.85 and 1.45 V no attempt moves the top cascode by more than 5 mV. The top cascode at ss_hot is already under the 50 mV of the plan in the unchanged design, as Design runs records under Fold headroom, and no attempt changes that.

Attempt 1 meets the budget at every corner with 6 % to spare at ss_hot. The output common mode moves by about 5 mV at most. The supply current grows by about 72 µA at tt and 0.25 V, which adds 0.13 mW to the 3.56 mW of the schematic against the limit of 5.5 mW. More p-pair gm lowers the input offset at low common mode. The note on jitter under mismatch records 3.10 instead of 3.81 mV of offset sigma at 0.35 V with both tails at 400 µA, and for the same change a rise of the jitter at ss_cold and 0.25 V from 107 to 144 ps, so that point would need a `link` run. At ff_cold and 0.85 V the p-tail carries 381 instead of 319 µA, and each fold sink about 31 µA more, which raises the gain of the common-mode loop a little. Its extracted margin there is 47.6°, against the limit of 45°. The handover at ss_cold moves by 9 mV. The top cascode at ss_cold keeps 58 mV, 8 mV above the plan's 50 mV.

Attempt 2 meets the budget with only 0.02 to spare at ss_hot, and it leaves every DC operating point as it was. The loads were shortened from 11.2 to 9.5 µm for the drawn wiring, which took the extracted jitter at ss_hot and 1.45 V from 181 to 159 ps (note on the wiring of the drawn core). That point now reads 146 ps on the extracted core, and a longer load gives back part of that step. The note on the loop phase margin records 42.0° with loads of 2.55 kΩ at the earlier fold current, and a longer load slows the pole at CMS, so the common-mode margin at ff_cold would fall as well.

Attempt 3 misses. The lower fold node gives the p-pair 55 mV more Vsd. Its output conductance falls from 0.38 to 0.28 mS and its gm rises by 3 %, but the fold sinks' output conductance rises from 0.21 to 0.32 mS. Above 0.3 V, where the p-pair already has headroom, the gain falls slightly (4.21 instead of 4.27 at 0.45 V), so the range under 4 widens to 0.37 V. The sinks lose 63 mV of headroom at ss_hot.

Three knobs were not run. A wider p-pair has more gm/Id at the same current, but its common source then falls toward FN1, and it adds gate capacitance on the pins, which carry 0.8 pF each already, and on the fold nodes, whose pole sets the margin of the common-mode loop. A longer p-pair has less gm/Id at this current and more capacitance. A smaller fold current lowers the Vdsat of the top cascode and raises the output resistance of the fold, but it also lowers the gm of the bottom cascodes, which the loop margin at ff_cold needs. The lower sink current then lowers the output common mode as well. From the conductances above, a fold of 700 µA would add about 2 % of gain.

## Status

Open, and the design is unchanged. A later release should take attempt 1, the p-tail at 18 units. It is the only attempt with margin at every corner, it keeps the fold current and the output common mode, and it should lower the offset at low common mode. MTP must then change in the device table of `layout/core.tcl`, and the extracted core needs `link` at ss_cold and 0.25 V and at ss_hot and 1.45 V, `stability` at ff_cold and 0.85 V and `offset` at 0.25 V before it is kept. A tail of 17 units would give about 4.1 at ss_hot by interpolation between the unchanged design and attempt 1, at a smaller cost. It was not run.
