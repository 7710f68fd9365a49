# Jitter at other phases of the supply ripple

## What failed

The `link` bench starts its 50 MHz ripple together with the pattern, so every run meets the same pairing of ripple level and run length. A supply's ripple runs free against the data. The parameter `ripple_delay_ns` of `link` delays the ripple against the pattern, and the project row `jitter_ripple_phase` holds the jitter to the specification's 150 ps at eight phases, 2.5 ns apart, at ss_hot and ss_cold and the three link common modes.

On the circuit of commit 61d8d9c (extracted core) the row missed at ss_hot and 1.45 V, with every bit received:

| Ripple delay (ns) | 0 | 2.5 | 5 | 7.5 | 10 | 12.5 | 15 | 17.5 |
|---|---|---|---|---|---|---|---|---|
| Jitter, ss_hot, 1.45 V (ps) | 143.7 | 151.3 | 160.3 | 151.1 | 153.7 | 151.2 | 139.8 | 132.4 |

The command was `signoff sim signoff/lvds_rx.toml link --corner ss_hot --samples 0 -j 8 --at vcm=1.45 --at ripple_delay_ns=0,2.5,5,7.5,10,12.5,15,17.5 --at rate_mbps=600 --at vid_mv=200`. The other five points of the row read 66.0 to 100.8 ps over the eight phases.

## Cause

`benches/design/ripple_split.py` reruns a written `link` deck with the ripple on, off, or kept off some blocks, and measures the spread of the PP − PN crossings against the bit clock. At ss_hot, 1.45 V and 5 ns of delay, on the same circuit:

| Case | Jitter | PP − PN spread |
|---|---|---|
| ripple as in `link` | 160.3 ps | 122.5 ps |
| no ripple | 87.7 ps | 88.5 ps |
| rx_preamp and rx_bias on a clean supply | 87.4 ps | 89.0 ps |
| rx_rail on a clean supply (rx_stage2 and rx_outbuf clean) | 160.9 ps | 122.1 ps |

The whole of the ripple's share enters through the preamplifier. At 1.45 V the p pair should be off, but at ss_hot its threshold is low enough that it still takes about 55 µA of the p tail. PT then sits about 0.1 V under VDD, MTP is in triode, and its current follows VDD − PT. Each ripple edge therefore moves the p pair's current, its share of the gain and the output common mode, and rx_stage2 turns the common-mode step into edge shifts. The same deck with the gate of MTP tied to VDD in the extracted netlist (no p tail) gave 110.3 ps with the ripple and 101.9 ps without it, with the PP − PN spread at 86.4 and 84.6 ps.

## Attempts

Each trial is the 5 ns deck above with its netlist edited. The first four change the cascode bias or clamp the output and leave the cause in place.

| Trial | Jitter at ss_hot, 1.45 V, 5 ns |
|---|---|
| VCP decoupled to VDD by 2 pF | 173.1 ps |
| VCP and VBP decoupled to VDD by 2 pF each | 169.3 ps |
| VCP decoupled to VSS by 2 pF, by 10 pF | 160.0 ps, 162.6 ps |
| two lvt NMOS diodes (2 / 0.15 µm) across PP and PN | 158.5 ps |
| a PMOS switch (64 / 0.35 µm, well on PT) from PT to VSS, gate at a fixed 0.95, 1.05 and 1.15 V | 109.1, 111.1 and 120.4 ps |
| the same switch, gate 0.55 V under VDD through a 40 ns RC filter | 95.3 to 114.7 ps over the eight phases |

## Fix

rx_preamp carries the current switch MSW (pfet_01v8_lvt, 64 / 0.35 µm, 16 fingers, in the p pair's well on PT). Its gate VSW comes from a new branch of rx_bias: RSW (res_high_po, 0.69 by 110 µm, 52 kΩ at tt) from VDD, a sink MSK of half a bias unit (about 9 µA) on VBN with MSE in series on EN, and CSW (cap_mim_m3_1, 22 by 22 µm, about 1 pF) from VSW to VSS. VSW sits the key current times RSW under VDD at DC, 0.44 V at ff_cold to 0.53 V at ss_hot, and the capacitor holds it against the ripple, so the point where the switch takes the tail depends on the pins and not on the ripple. At ss_hot and 1.45 V the switch takes 174 µA of the 183 µA tail and the p pair is off, whatever the ripple does to MTP. At tt it takes half of the tail at 1.45 V and under 3 µA below 1.15 V. At ss_cold it takes at most 26 µA, what the starved tail still gives at 1.45 V, and 6 µA at 1.05 V, and at ff_cold at most 6 µA, so the handover at ss_cold is unchanged. With EN low the key carries no current and VSW rests at VDD. The switch's row is drawn in the p pair's well, and DRC and LVS are clean.

## Result

`signoff run signoff/lvds_rx.toml` of the CI run of commit 1ab8c7a (extracted core) gives the row 96.3 to 116.7 ps at ss_hot and 1.45 V over the eight phases, and at most 102.4 ps at the other five points. The 12 locked link points read 68.5 to 115.4 ps, so the project's 120 ps target is met there as well. At ss_hot and 1.45 V the delay grows from 924 to 966 ps, the pulse-width distortion from 6 to 17 ps and the power from 2.76 to 2.98 mW, because the tail's current now flows through the switch. The delay variation over the common mode at ss_hot grows from 90 to 137 ps, and the preamplifier's gain at ss_hot and 1.45 V falls from 4.55 to 3.80 on the schematic (`make build/design/preamp_sweep_ss_hot.log`), under the plan's budget of 4 as its least gain at 0.25 V already was.

The new layout changes the order in which Magic writes the devices, so every mismatch sample of this release is drawn afresh, and the samples' figures cannot be set against those of the last release. The effect of the switch was therefore measured on the same samples, by rerunning copies of the sign-off run's `offset` and `link` folders with the gate of MSW tied to VDD in their netlist. At ss_hot and 1.45 V, where it takes the p pair out, the switch raises the offset sigma of the 30 samples from 4.65 to 5.49 mV. At ss_cold and 0.25 V it leaves the offset of each of the 30 samples unchanged. With the new draw the ten-sample row `jitter_mismatch` misses. Its sample 5 carries −13.4 mV of offset at ss_cold, 6.1 mV of it from a Vt shift of 3.2 sigma in the fold sink MNS1 (each device's Vt shift set back to its value without mismatch in turn), and gives 177.4 ps at 0.35 V, also with the switch held off. That miss belongs to the fold devices' mismatch and stands in `signoff/pending`.
