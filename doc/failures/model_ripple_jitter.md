# Model overstates the ripple jitter at ss_cold

## What failed

`make eyes` on the tables of the `model` bench (100,000 bits at 0.85 V with the 100 mV, 50 MHz ripple) gives 233 ps of peak-to-peak jitter for PRBS7 at ss_cold, against 143 ps in the `link` bench on transistors at the same point (extracted core, CI run of commit 95375ad). At the other corners the model and the transistors are close:

| Corner | Model, PRBS7 (ps) | Transistors, `link` at 0.85 V (ps) |
|---|---|---|
| tt | 102 | 89 |
| ss_cold | 233 | 143 |
| ss_hot | 128 | 133 |
| ff_cold | 64 | 71 |

The `model_delay` row compares only the mean rising and falling delays, so it does not see this. The model meets it at ss_cold with 36 ps.

## Cause

The model applies its supply sensitivity S(vcm) to the instantaneous supply. The bench measures S from a run with a DC supply 50 mV low, so it includes the full DC drop of VDDL, the filtered rail of rx_stage2 and the NAND gate. The rail's filter (about 100 Ω and 250 pF) passes only about a fifth of the 50 MHz ripple, so the transistors see much less of it than the model does. At ss_cold S is largest, −0.85 to −1.85 ps/mV, so 100 mV of ripple moves the model's edges by up to 185 ps. The same eye run at ss_cold with S set to zero in a copy of the table (10,000 bits of PRBS7, not a committed run) gives 131 ps, which is the model's jitter from the line, its memory term and its offset alone.

## Fix

Not made in this release. The model needs two supply terms: a fast one for the blocks on VDD (rx_preamp, rx_bias and the output inverter) and one through a first-order filter for the blocks on VDDL, and the bench must measure the two parts apart, for example from a step of VDD with the delay read before and after VDDL settles. Until then the model's eyes at ss_cold are pessimistic, and the item stands in `signoff/pending`.
