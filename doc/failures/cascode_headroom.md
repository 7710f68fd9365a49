# Fold sinks and sources out of saturation at the slow corners

## What failed

VCN came from a standard-threshold diode carrying 20 µA, which does not track the fold sinks. At vcm 0.25 V and vid = 0 the sink MNS1 had 0.111 V of Vds against a Vdsat of 0.132 V at ss_cold (1.57 V) and 0.150 V against 0.232 V at ss_hot. The preamplifier gain there fell to 5.15 and 4.14, near the plan's budget of 4. When the fold current was later raised to 800 µA, the same kind of weak diode on VCP left the fold sources MPS1/MPS2 5 mV out of triode at ss_hot and 0.25 V, and the least gain over the common mode fell to 3.94.

## Cause

At 0.25 V the sink carries the whole fold current plus half of the p-tail, 550 µA before and 900 µA after the change, so its Vdsat is highest there. The bias diodes ran at a much lower current density than the cascodes, so their gate voltages fell with temperature while the cascodes' Vgs rose with it.

## Fix

VCN is now the gate of a replica of the bottom cascode (nfet_01v8_lvt, 0.6 µm by 0.15 µm, at the cascode's density for 900 µA) on top of 15.6 kΩ of res_high_po, which lifts VCN by 0.3 V. VCP is the mirror image: a replica of the top cascode (pfet_01v8_lvt, 1 µm by 0.35 µm) under 15.6 kΩ from VDD. A DC operating point of the macro at vid = 0 (1.57 V at ss_cold and ss_hot, each corner's own supply at tt and ff_cold) now gives at least 166 mV of margin above Vdsat for the sinks, 179 mV for the bottom cascodes and 114 mV for the fold sources, all at ss_hot. The design runs give the table.
