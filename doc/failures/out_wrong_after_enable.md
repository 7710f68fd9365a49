# OUT wrong after EN rises

## What failed

rx_outbuf took EN straight into its NAND gate, so OUT followed rx_stage2 from the moment EN rose, while the bias was still coming up. In the `startup` bench (schematic, vcm 0.85 V, 50 Mb/s toggling input, OUT sampled every nanosecond against the input 1.2 ns earlier) OUT went high within 0.3 ns of EN in most cases and stayed high until the bias had settled:

| Corner | Case | Last wrong level after EN (ns) | Time OUT was high on a low input (ns) |
|---|---|---|---|
| tt | EN low for 200 ns | 22 | 11 |
| tt | EN raised 1 µs after a ramp with EN low | 85 | 45 |
| ss_cold | EN low for 200 ns | 25 | 3 |
| ss_cold | EN raised 1 µs after a ramp with EN low | 105 | 55 |
| ff_cold | EN low for 200 ns | 23 | 13 |
| ff_cold | EN raised 1 µs after a ramp with EN low | 85 | 45 |

A flip-flop behind the receiver would have captured these wrong bits.

## Cause

After EN rises, VBN, VCN and VCP take 30 to 150 ns to settle (see rx_bias wake), and until then rx_stage2 sits on one side. Nothing in the receiver knew when its bias was good.

## Fix

rx_bias now has an output READY, which feeds the EN input of the NAND gate in rx_outbuf in place of EN. READY is a NOR of ENB, the inverted wake timer (TB) and WAKE itself, so it is low while EN is low, while the timer is still charging and while the wake pulse runs. WAKE is in the NOR so that READY cannot rise before the pulse ends, whatever the thresholds of the two gates that watch the timer. TB keeps READY low at the EN edge, before WAKE has risen. READY rises 0.7 to 2.7 ns after WAKE falls at the four corners, and OUT is then correct data or a steady low.

The cost is wake time. OUT now waits for the whole wake pulse, which ends 140 to 200 ns after the bias has settled, so `wake_ns` is 245 ns at ff_cold to 355 ns at ss_hot, against 95 to 115 ns before, still within the specification's 1000 ns.

READY is asynchronous to the data, so the first OUT edge can fall anywhere in a bit. When READY rises just before a data edge, OUT can show the last part of the bit before it as a short pulse (0.3 ns at ss_cold in one case of the bench).

Through a supply ramp, READY stays within a few mV of VSS until the timer runs out once VDD is above 0.9 V (1.2 V at ss_cold). Below that, like every node of the receiver's logic, it sits near half of VDD, and OUT stays below 72 mV at every corner.
