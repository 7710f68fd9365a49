# Self-bias loop turned positive at a high output common mode

## What failed

A trial with 30 µm fold sinks, meant to raise the common-mode loop's margin, lifted the preamplifier's output common mode to 0.909 V at ss_hot and vcm 0.25 V. There the `stability` bench stopped with "the loop is not negative feedback": the self-bias loop of rx_stage2 had 21.6 dB of gain at DC with a phase of −180°.

## Cause

rx_stage2 biases itself through VB. With its inputs high at the low supply of ss_hot, the n devices carry the current, the p tail loses control and a rise of VB no longer pulls VB back down. The stage then has two stable states instead of one.

## Fix

The fold sinks were kept wide enough (80 µm at 800 µA) to hold the output common mode between 0.77 and 0.86 V at every corner and common mode. The stability bench failing such a loop, rather than reading a margin from it, is what found the case.
