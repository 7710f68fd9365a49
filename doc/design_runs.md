# Design runs

rx_preamp folds an n-pair and a p-pair into one cascoded load, so that at least one pair conducts at every input common mode from 0.25 to 1.45 V. Near the middle of that range both pairs conduct and the gain rises. rx_stage2 is self-biased, so its current and its delay follow the supply. The two design runs below measure these properties at the slow cold corner. Every figure comes from the schematic netlists written by `make netlists` and the wire estimates in `spice/lvds_rx.spice`. There is no layout and no extracted parasitic in these runs.

## Running the decks

The decks are plain ngspice decks under `benches/design/`. You run them from the repository root and redirect their output to a scratch folder, because they print their tables to standard output and write no files.

```
make netlists
mkdir -p /tmp/design_runs
ngspice -b benches/design/preamp_gain_cm.sp > /tmp/design_runs/preamp_gain_cm.log
ngspice -b benches/design/tail_handover_tt.sp > /tmp/design_runs/tail_handover_tt.log
ngspice -b benches/design/tail_handover_ss_hot.sp > /tmp/design_runs/tail_handover_ss_hot.log
ngspice -b benches/design/tail_handover_ff_cold.sp > /tmp/design_runs/tail_handover_ff_cold.log
ngspice -b benches/design/stage2_supply.sp > /tmp/design_runs/stage2_supply.log
ngspice -b benches/design/rail_ripple.sp > /tmp/design_runs/rail_ripple.log
ngspice -b -D corner=ff_cold benches/design/loop_steps.sp > /tmp/design_runs/loop_steps_ff_cold.log
python3 benches/design/preamp_sweep.py /tmp/design_runs/preamp_gain_cm.log /tmp/design_runs/tail_handover_*.log
```

| Deck | Corner | Supply | CPU time, one thread |
|---|---|---|---|
| `preamp_gain_cm.sp` | ss_cold (ss, −40 °C, res and cap high) | 1.57 V | 7 s |
| `tail_handover_tt.sp` | tt (27 °C) | 1.8 V | 11 s |
| `tail_handover_ss_hot.sp` | ss_hot (ss, 105 °C, res and cap high) | 1.62 V | 16 s |
| `tail_handover_ff_cold.sp` | ff_cold (ff, −40 °C, res and cap low) | 1.98 V | 12 s |
| `stage2_supply.sp` | ss_cold | 1.57 and 1.67 V | 8 s |
| `rail_ripple.sp` | ss_cold | 1.57 to 1.67 V at 50 MHz | 23 s |
| `loop_steps.sp` | ff_cold (ff, −40 °C, res and cap low), or any corner by `-D corner=NAME` | 1.98 V | 3.5 s |

Each `corner_<name>.inc` holds the kit model files of one corner, in the list that the sign-off tool writes, and `sc_hd.inc` loads the standard cells for the flip-flop load. `loop_steps.sp` takes the same model files from the sections of `kit_corners.lib`, whose paths go through `$PDK_ROOT`, so that deck needs `PDK_ROOT` set in the environment. The four preamplifier decks share the test circuit in `preamp_dc.inc`, which powers the rx_stage2 load from VDD directly; in the macro rx_stage2 sits on the filtered rail of rx_rail, which drops 2 to 3 mV at DC (see the last run). `preamp_sweep.py` reads their logs and prints the gain, tail and handover figures.

Note that ngspice reads `benches/design/.spiceinit` from the folder of the deck. That file turns on HSPICE compatibility, as the sign-off tool does. Without it the kit models give multi-finger devices different currents (at ss_cold, 1.57 V and 0.85 V the n-tail of rx_preamp is 6 % lower), so keep the file next to the decks if you move them.

## Preamplifier gain against common mode

The preamplifier is driven through rx_term by two ideal sources at vcm ± vid/2. rx_bias supplies its gates from 20 µA into IBIAS with EN high, and rx_stage2 with EN high loads PP and PN. At each common mode from 0.25 to 1.45 V in 10 mV steps, vid is set to −5, 0 and +5 mV. The gain is the change of V(PP) − V(PN) over that 10 mV step. The tail currents are the drain currents of XMTN and XMTP, read from the ngspice device vectors at vid = 0, and the output common mode is the mean of PP and PN.

Results at ss_cold and a DC supply of 1.57 V (`preamp_gain_cm.sp`):

| vcm (V) | Gain | n-tail (µA) | p-tail (µA) | Output common mode (V) |
|---|---|---|---|---|
| 0.25 | 5.15 | 0.0 | 301.1 | 0.851 |
| 0.45 | 4.96 | 0.8 | 273.8 | 0.848 |
| 0.55 | 5.51 | 16.4 | 259.7 | 0.844 |
| 0.65 | 8.60 | 106.8 | 245.0 | 0.831 |
| 0.70 | 10.72 | 178.7 | 237.2 | 0.821 |
| 0.75 | 12.36 | 243.4 | 228.8 | 0.811 |
| 0.80 | 13.19 | 283.2 | 219.4 | 0.805 |
| 0.85 | 13.40 | 299.9 | 208.1 | 0.802 |
| 0.95 | 13.02 | 311.2 | 172.1 | 0.795 |
| 1.15 | 9.78 | 320.2 | 30.5 | 0.772 |
| 1.45 | 8.78 | 328.8 | 0.0 | 0.765 |

| Figure | Value |
|---|---|
| Minimum gain | 4.96 at 0.45 V |
| Range with gain below 4 | none |
| Maximum gain | 13.4 at 0.86 V |
| Range where both tails carry more than 10 % of their full current | 0.58 to 1.15 V |
| Full n-tail current (at 1.45 V) | 329 µA |
| Full p-tail current (at 0.25 V) | 301 µA |
| Output common mode | 0.765 to 0.851 V |

The gain meets the budget of 4 or more at every common mode, with 24 % to spare where the p-pair works alone. It varies by a factor of 2.7 across the common mode, and the overlap of the two pairs (0.58 to 1.15 V) is much wider than the 0.64 to 0.80 V estimated in the architecture. The output common mode follows the current of the fold sinks, which is largest where the p-pair conducts, so it moves by 86 mV across the range.

The first design had a p-pair of 64 µm and fold sinks of 30 µm. Its gain in the same run was 3.06 at its minimum (0.42 V), below 4 from 0.25 to 0.57 V and 11.19 at its maximum, with an output common mode from 0.811 to 0.943 V. The p-pair was widened to 256 µm because the input offset at low common mode, where the mismatch of the fold devices is referred through the p-pair's gm alone, was over the specification's limit (see the offset note). The fold sinks were widened to 60 µm, which lowers the output common mode and its movement, because the rise and fall of rx_stage2 balance near 0.8 V.

## p-pair handover at each corner

The same circuit and sweep run at the other three corners. The handover is given as the common mode at which the p-tail current falls to 50 % and to 10 % of its value at 0.25 V. The n-tail columns give where that tail reaches 10 % and 50 % of its value at 1.45 V. The ss_cold row is from `preamp_gain_cm.sp`, the others from the `tail_handover_*.sp` decks.

| Corner | Supply (V) | p-tail at 0.25 V (µA) | p-tail 50 % (V) | p-tail 10 % (V) | n-tail 10 % (V) | n-tail 50 % (V) | Minimum gain |
|---|---|---|---|---|---|---|---|
| ss_cold | 1.57 | 301 | 0.99 | 1.15 | 0.58 | 0.69 | 4.96 at 0.45 V |
| tt | 1.8 | 380 | 1.41 | not reached (43 % at 1.45 V) | 0.50 | 0.63 | 5.33 at 0.33 V |
| ss_hot | 1.62 | 360 | 1.28 | not reached (16 % at 1.45 V) | 0.48 | 0.64 | 4.13 at 0.26 V |
| ff_cold | 1.98 | 409 | not reached (57 % at 1.45 V) | not reached | 0.52 | 0.63 | 6.40 at 0.39 V |

The p-pair hands over at the lowest common mode at ss_cold and 1.57 V. At tt and ff_cold it still carries 43 % and 57 % of its current at 1.45 V, so the gain peak of the overlap spreads over most of the range at those corners. The gain budget is met at all four corners, with the least margin at ss_hot and 0.26 V, where the hot p-pair has its lowest gm.

## Second stage and output buffer against supply

`stage2_supply.sp` drives the whole `lvds_rx` macro, so that rx_stage2 sees the swing, common mode and edge rate that rx_preamp really delivers. The pins get a 200 mV differential square wave with 150 ps edges and a 2 ns half period, at pin common modes of 0.25, 0.85 and 1.45 V. VDD is a DC supply of 1.57 V or 1.67 V, and EN is tied to it. OUT carries 20 fF and the D pin of one `sky130_fd_sc_hd__dfxtp_1`, whose supply is a clean 1.62 V and whose clock is held low. The delays are taken on the second rising and second falling edge, from the zero crossing of V(PP) − V(PN) to S2 and to OUT crossing VDD/2.

The drive from rx_preamp is given below. The amplitude is the peak of V(PP) − V(PN), and the slew is its mean slope between −0.1 and +0.1 V.

| vcm (V) | VDD (V) | Amplitude (V) | Common mode (V) | Slew (V/ns) |
|---|---|---|---|---|
| 0.25 | 1.57 | 0.634 | 0.854 | 3.7 |
| 0.25 | 1.67 | 0.693 | 0.855 | 4.2 |
| 0.85 | 1.57 | 1.272 | 0.796 | 5.9 |
| 0.85 | 1.67 | 1.353 | 0.803 | 7.4 |
| 1.45 | 1.57 | 0.962 | 0.764 | 4.1 |
| 1.45 | 1.67 | 1.008 | 0.766 | 4.4 |

Delays at ss_cold, with rx_stage2 and the NAND gate of rx_outbuf on the filtered rail of rx_rail (at DC the rail only drops 2 to 3 mV, so these are the delays against the supply itself):

| vcm (V) | VDD (V) | To S2, rise / fall (ps) | To S2, mean (ps) | To OUT, rise / fall (ps) | To OUT, mean (ps) |
|---|---|---|---|---|---|
| 0.25 | 1.57 | 235.7 / 238.6 | 237.1 | 449.4 / 411.4 | 430.4 |
| 0.25 | 1.67 | 193.0 / 151.4 | 172.2 | 366.5 / 302.4 | 334.4 |
| 0.85 | 1.57 | 174.2 / 222.0 | 198.1 | 373.1 / 385.7 | 379.4 |
| 0.85 | 1.67 | 153.8 / 147.1 | 150.5 | 320.1 / 289.9 | 305.0 |
| 1.45 | 1.57 | 224.8 / 183.4 | 204.1 | 426.5 / 356.0 | 391.2 |
| 1.45 | 1.67 | 203.6 / 148.8 | 176.2 | 371.6 / 303.0 | 337.3 |

The supply sensitivity is the mean delay at 1.57 V minus that at 1.67 V, divided by 100 mV. The rx_outbuf column is the difference of the other two.

| vcm (V) | rx_stage2 (ps/mV) | rx_outbuf (ps/mV) | Both (ps/mV) |
|---|---|---|---|
| 0.25 | 0.649 | 0.310 | 0.959 |
| 0.85 | 0.477 | 0.267 | 0.744 |
| 1.45 | 0.279 | 0.260 | 0.539 |
| Budget at ss_cold | 0.3 | 0.15 | |

The first design, with a p-pair of 64 µm, fold sinks of 30 µm, no rx_rail and the NAND gate at 0.84 µm, gave 1.148, 0.486 and 0.416 ps/mV for rx_stage2 and 0.456, 0.319 and 0.312 ps/mV for rx_outbuf in the same run.

rx_stage2 meets its budget only at 1.45 V (0.28 ps/mV) and misses it at 0.25 and 0.85 V (0.65 and 0.48 ps/mV). rx_outbuf at 0.26 to 0.31 ps/mV misses its budget at every common mode. The two blocks together exceed the 0.5 ps/mV that the ripple share allows for the whole chain. At 1.57 V the rx_stage2 delay of 198 to 237 ps is also above its slow budget of 150 ps, while rx_outbuf (181 to 193 ps) is inside its 300 ps.

The DC sensitivity is a property of the self-biased stage and the rail does not change it. What the rail changes is how much of the 50 MHz ripple reaches the stage, which the next run measures.

## Filtered rail against ripple

`rail_ripple.sp` drives the whole `lvds_rx` macro at ss_cold from the `link` bench's supply: a trapezoid from 1.57 to 1.67 V at 50 MHz with 1 ns edges, through 1 Ω. The pins get a 200 mV square wave at 300 MHz (a 0101 pattern at 600 Mb/s) with 150 ps edges, and OUT carries 20 fF and one flip-flop D pin as above. The run lasts 220 ns, and the figures are taken over the last 80 ns, after five time constants of the rail.

| vcm (V) | VDD peak to peak (mV) | VDDL peak to peak (mV) | Attenuation | Mean VDDL (V) | Mean drop across the rail (mV) | Macro supply current (mA) |
|---|---|---|---|---|---|---|
| 0.25 | 99.4 | 21.0 | 4.7 | 1.617 | 2.4 | 1.03 |
| 0.85 | 99.6 | 21.1 | 4.7 | 1.617 | 2.5 | 0.94 |
| 1.45 | 99.5 | 21.0 | 4.7 | 1.617 | 2.5 | 0.75 |

The 21 mV on VDDL include the switching current of rx_stage2 and the NAND gate. With the 0.96 ps/mV of rx_stage2 and rx_outbuf at 0.25 V, the remaining ripple is worth about 20 ps of edge movement, against the 50 ps ripple share of the jitter budget.

## Loop steps

The receiver has two feedback loops. The common-mode feedback of rx_preamp senses the output common mode on CMS, the midpoint of RL1 and RL2, and drives the gates of the fold sinks MNS1 and MNS2. The self-bias of rx_stage2 takes VB, the drains of MNA and MPA, to the tail gates MNT and MPT. The `stability` bench reads the phase margin of each loop from its AC loop gain. `loop_steps.sp` checks those margins in the time domain by stepping each closed loop once.

The deck drives the whole `lvds_rx` macro as the `stability` bench does: the pins sit at vcm = 0.85 V through 50 Ω with vid = 0, IBIAS carries 20 µA, EN is high and OUT carries 20 fF and one flip-flop D pin. A current source steps 20 µA into each of PP and PN at 2 ns, and a second one steps 2 µA into VB at 12 ns, both with 10 ps edges. The sources reach these inner nets by their flattened names (`xdut.pp`, `xdut.xstage2.vb`), so the macro's netlist is simulated unchanged. Each loop is read at its own sense node, CMS and VB, and the response is normalised from the mean level over the 1 ns before the step to the mean level 7 to 8 ns after it. The ringing frequency is the inverse of the time between the first two peaks. The damping ratio is taken from the decay between those peaks, and a second value from the first overshoot as for a second-order step. Steps of a quarter of these sizes gave the same damping to within 0.01 at ff_cold, so the runs are small-signal.

| Corner | Loop | Step at the sense node (mV) | Overshoot (%) | Ringing (GHz) | Damping from decay | Damping from overshoot | AC margin at 0.85 V (°) | AC unity gain (GHz) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | CMFB | 4.30 | 52.8 | 1.60 | 0.158 | 0.199 | 21.7 | 1.50 |
| ff_cold | self-bias | 1.64 | 42.3 | 1.69 | 0.147 | 0.264 | 36.3 | 1.57 |
| tt | CMFB | 5.45 | 45.2 | 1.19 | 0.222 | 0.245 | 28.1 | 1.13 |
| tt | self-bias | 2.72 | 33.9 | 1.26 | 0.206 | 0.325 | 44.0 | 1.13 |
| ss_cold | CMFB | 5.67 | 38.3 | 1.01 | 0.318 | 0.292 | 35.8 | 0.99 |
| ss_cold | self-bias | 3.59 | 20.0 | no second peak | none | 0.456 | 68.0 | 0.96 |
| ss_hot | CMFB | 7.51 | 31.2 | 0.77 | 0.404 | 0.347 | 43.7 | 0.76 |
| ss_hot | self-bias | 4.59 | 22.2 | 0.84 | 0.319 | 0.432 | 60.0 | 0.73 |

The CMFB loop rings within 7 % of the unity-gain frequency that the `stability` bench finds at the same corner and common mode. Its damping ratio, taken as a phase margin of about 100 degrees times the damping of a two-pole loop, gives 2 to 9 degrees less than the AC margin at every corner (16 to 20° at ff_cold against 21.7°). The self-bias loop rings 8 to 15 % above its unity-gain frequency. Its two damping values differ by up to 0.14, so its response at VB is not a pure second-order one, and its decay gives a lower damping than its AC margin implies. Its overshoot orders the four corners exactly as its AC margin does, with the largest at ff_cold. At every corner the CMFB overshoots more than the self-bias, as its smaller AC margin predicts.

The deck ran with

```
make netlists
ngspice -b -D corner=ff_cold benches/design/loop_steps.sp
```

and once more with `-D corner=tt`, `ss_cold` and `ss_hot`. Each run took 3.5 to 4.3 s of CPU on one thread. The AC margins in the table are from `signoff sim signoff/lvds_rx.toml stability --corner CORNER --at vcm=0.25,0.85,1.45` on the schematic netlists, at the corner's own supply.
