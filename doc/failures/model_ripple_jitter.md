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

The model now has two supply terms. The part R of the sensitivity that acts through the rail sees the supply through a first-order filter of time constant rail_tau_ns, and the rest, S − R, sees the supply at once (the model's document gives the equations). The `model` bench measures both parts on the transistors at each corner:

- rail_tau_ns from a 50 mV step of VDD after the wake run, as the time that VDDL takes to reach 1 − 1/e of its change. It is 19.3 ns at tt, 22.2 ns at ss_cold, 24.3 ns at ss_hot and 15.3 ns at ff_cold.
- R from a fit run at 200 mV whose supply is 50 mV low only from a lead before each pair of edges to 1.5 ns after them, and 50 mV high between, so that the rail stays near VDD. Its edges see the same supply as those of the run with the supply held 50 mV low, but a rail that has not followed. The difference of their delays over the difference of the filtered supplies at the edges is R.

## Attempts

The lead sets which part of the faster dynamics counts as direct, because the p-source bias VBP follows VDD through a diode-connected device with a time constant of its own, which is longest at ss_hot. The table gives the model's peak-to-peak jitter from `make eyes` (PRBS7, 0.85 V) against the transistors' `link` jitter at 0.85 V (extracted core, CI run of commit 95375ad):

| Model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Transistors, `link` | 89 ps | 143 ps | 133 ps | 71 ps |
| One supply term from DC (the first release) | 102 ps | 233 ps | 128 ps | 64 ps |
| Rail filter, lead 2 ns | 114 ps | 155 ps | 199 ps | 64 ps |
| Rail filter, lead 5 ns (kept) | 115 ps | 175 ps | 179 ps | 69 ps |

With a 2 ns lead the split at ss_hot came out as a direct part of up to +1.8 ps/mV against a rail part of up to −1.9 ps/mV, and the model's eye there grew by 70 ps. The runs with the 2 ns lead are 10^5 bits at each corner on tables of `signoff sim signoff/lvds_rx.toml model --corner C --samples 0 -j 1` with that lead, those with the 5 ns lead the same on the bench of commit 348475f (`make eyes`). The 5 ns lead is half the ripple's half-period, the mean time from a supply change to a link edge, and it gives the smallest worst-case difference of the three.

## Result

The model's ripple jitter is now within 46 ps of the transistors' at every corner, on the pessimistic side except at ff_cold. A model with a third term for the bias path would follow ss_hot more closely, and it is not built. The transistors' figure comes from one PRBS7 period of the `link` bench, which sees fewer phases of the ripple than the model's 10^5 bits, so part of the difference is the shorter run.
