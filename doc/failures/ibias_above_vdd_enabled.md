# IBIAS pin above VDD with EN high at ss_cold

This failure is only partly fixed. The pin now sits below VDD at every corner, but with little headroom at ss_cold.

With EN high, the 20 µA of IBIAS flows through MS1 into the reference diode MR1 and its cascode MR2, two stacked nfet_01v8 diodes. The `startup` bench (schematic, read over the last 200 ns of the run with EN raised after the ramp) gives these pin voltages at every link common mode:

| Corner | VDD (V) | IBIAS with EN high (V) | Below VDD (mV) |
|---|---|---|---|
| tt | 1.80 | 1.589 | 211 |
| ss_cold | 1.62 | 1.693 | −73 |
| ss_hot | 1.62 | 1.560 | 60 |
| ff_cold | 1.98 | 1.618 | 362 |

At ss_cold the two gate-source voltages, MR2's with its body effect, add up to more than the supply, so the pin sits 73 mV above VDD and a reference on the same supply has no headroom at all. At tt and ss_hot it has 60 to 211 mV, which few current sources can work in.

The fix must lower the working voltage of the reference branch, for example by a low-voltage cascode whose gate is biased apart from its own drain, so that the pin sits one gate-source voltage and one Vdsat above VSS. That changes the gate voltage of the cascodes MA2 and MC2, which rx_bias takes from the same node, so it was not made together with the enable fixes. The figure `ibias_on_v` of the `startup` bench shows the pin at every corner, and no row holds it yet.

The reference cascode MR2 is now an nfet_01v8_lvt of the same size, which lowers its gate-source voltage by about 140 mV while the output cascodes MA2 and MC2 keep enough drain voltage on their mirror devices. The `startup` bench at vcm 0.85 V now gives 1.557 V at ss_cold (63 mV below VDD) and 1.451 V at tt (349 mV below VDD). A low-voltage cascode, which would put the pin one gate-source voltage and one Vdsat above VSS, is still to be built, and the item stands in `signoff/pending`.
