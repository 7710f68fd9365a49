# A dead receiver voided the link run instead of failing it

With the planted p-tail fault, the preamble of `benches/link.sp` found too few output edges and the deck quit before the measured period. The run then gave no figure at all, so `receive_typical` reported a broken bench rather than bit errors.

The deck now places the flip-flop clock from the preamble edges that did pair, or from a nominal 600 ps when none did, and always runs the measured period. `tools/rxmeasure.py` reports a receiver that does not follow its input as a miss: `bit_errors` is printed and the delay figures are withheld, while missing or garbled data still void the run. The fault now gives 63 bit errors at tt and 0.25 V.
