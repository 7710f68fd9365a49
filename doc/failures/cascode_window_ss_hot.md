# Cascode window short at ss_hot with a full input

The redesigned preamplifier in this note (current switch, 64 µm n-pair, 340 µA fold, slow common-mode amplifier on the fold sinks, small fast sinks on PP and PN, VREF from rx_bias) is not in this release, whose preamplifier is the one of the "before" rows (failure note: Redesigned preamplifier with the refitted second stage).

## What failed

Every cascode and fold device of rx_preamp must keep 50 mV of Vds beyond its Vdsat over the whole output swing at vid ±200 mV. The design run `benches/design/cascode_window.py` takes a DC operating point of the macro at 16 common modes from 0.25 to 1.45 V at both signs of a 200 mV input, at the 1.57 V trough of the ripple, and prints Vds − Vdsat of every device of rx_preamp. These are the least margins:

| Device | Before, ss_hot | Before, ss_cold | VREF 0.48 of VDD, ss_hot | Redesign, ss_hot | Redesign, ss_cold |
|---|---|---|---|---|---|
| fold sources MPS1/MPS2 | −16 mV | 63 mV | 29 mV | 17 mV | 67 mV |
| top cascodes MPC1/MPC2 | −437 mV | −303 mV | −9 mV | −65 mV | 60 mV |
| bottom cascodes MNC1/MNC2 | −146 mV | −21 mV | 0 mV | 59 mV | 183 mV |
| fold sinks MNS1/MNS2 | 94 mV | 173 mV | 44 mV | 63 mV | 84 mV |

The figures come from `python3 benches/design/cascode_window.py --corner ss_hot` and `--corner ss_cold`, the "before" columns on the netlists before the change. ss_cold passes. At ss_hot the worst point is 0.25 V, where the p-pair receives alone. With VREF at 0.48 of VDD the top and bottom cascodes both reached the edge of triode there. VREF now sits at 0.52 of VDD because rx_stage2 needs the higher input common mode (failure note: Output common mode pushed by the ripple at ss_cold), which moves the whole shortfall to the top cascodes.

## Cause

At 0.25 V the p tail MTP carries 352 µA at ss_hot instead of its 300 µA, because its source-drain voltage is largest there and the 0.5 µm device has strong channel-length modulation. With the poly loads at their high corner the outputs then swing over 0.67 V, a little more than the 0.62 V left between the two stacks. Through the handover the current switch holds the tail sum at 273 to 352 µA, so the swing stays near 0.7 V at every common mode.

## Attempts

| Variant | Least margin at ss_hot | Side effect |
|---|---|---|
| loads at 2.0 kΩ | 28 mV (MPS1) | least gain 3.55 at ff_cold |
| p tail 576 µm by 1 µm on VBP | 20 mV (MNC1) | tail flat at 265 to 296 µA, but least gain 3.38 at ff_cold and 3.80 at tt |
| clamp of two lvt diodes across PP and PN | no change | the diodes clamp only 3 % of the swing |

## Fix

Not fixed to 50 mV. The cascodes now run at about 0.2 V of overdrive and VCP and VCN come from replicas at the cascodes' own density, so that the window grew from a deficit of up to 437 mV to a deficit of about 115 mV for the top cascodes at one corner and one common mode. A tail current set by a poly-resistor reference would hold the swing as the loads move with their corner and remove the rest.
