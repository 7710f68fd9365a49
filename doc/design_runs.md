# Design runs

rx_preamp folds an n-pair and a p-pair into one cascoded load, so that at least one pair conducts at every input common mode from 0.25 to 1.45 V. Near the middle of that range both pairs conduct and the gain rises. rx_stage2 is self-biased, so its current and its delay follow the supply. The design runs below measure these properties and the headroom and loops of the core. Every figure comes from the schematic netlists written by `make netlists` and the wire estimates in `spice/lvds_rx.spice`. These decks do not use the drawn core, so no extracted parasitic is in these runs.

## Running the decks

The decks are plain ngspice decks under `benches/design/`. `make design-runs` runs every deck at the corners recorded in this document, one ngspice process for each deck and corner, and writes the logs to `build/design/`. It then runs `preamp_sweep.py` on the four preamplifier logs and writes its figures to `build/design/preamp_sweep.txt`. The target fails if ngspice exits with an error, if a log contains an error or a warning, or if a deck stops before its last line (`NAME: done`). A failed log is kept as `build/design/NAME.log.part`.

```
make -j2 design-runs
```

You can also run one deck at one corner by hand. Run it from the repository root after `make netlists`, with `PDK_ROOT` set in the environment, and redirect its output, because the decks print their tables to standard output and write no files.

```
make netlists
ngspice -b -D corner=tt benches/design/preamp_sweep.sp > preamp_sweep_tt.log
ngspice -b -D corner=ss_hot -D supply=1.57 benches/design/preamp_sweep.sp > preamp_sweep_ss_hot_trough.log
python3 benches/design/preamp_sweep.py preamp_sweep_tt.log preamp_sweep_ss_hot_trough.log
ngspice -b -D corner=ff_cold benches/design/loop_steps.sp
```

The corners are tt (27 °C), ss_cold (ss, −40 °C, res and cap high), ss_hot (ss, 105 °C, res and cap high) and ff_cold (ff, −40 °C, res and cap low). Every deck takes its corner from `-D corner=NAME` and falls back to the default below.

| Deck | Default corner | Corners in `make design-runs` | Supply | CPU time, one thread |
|---|---|---|---|---|
| `preamp_sweep.sp` | ss_cold | ss_cold, tt, ss_hot, ff_cold | 1.57 V at ss_cold, 1.8 V at tt, 1.62 V at ss_hot, 1.98 V at ff_cold, or `-D supply=V` | 7 to 16 s |
| `stage2_supply.sp` | ss_cold | ss_cold | 1.57 and 1.67 V | 8 s |
| `rail_ripple.sp` | ss_cold | ss_cold | 1.57 to 1.67 V at 50 MHz | 23 s |
| `loop_steps.sp` | ff_cold | ff_cold, tt, ss_cold, ss_hot | 1.98 V at ff_cold, 1.8 V at tt, 1.62 V at ss_cold and ss_hot | 3.5 to 4.3 s |
| `fold_margin.sp` | ss_hot | ss_cold, ss_hot, tt, ff_cold | 1.57 V at ss_cold and ss_hot, 1.8 V at tt, 1.98 V at ff_cold | 1 s |
| `bias_wake.sp` | ss_cold and tt in one run | ss_cold and tt | 1.62 V, 1.8 V at tt, 1.98 V at ff_cold | 10 to 13 s |
| `bias_reference.sp` | all four in one run | tt, ss_cold, ss_hot, ff_cold | 1.62 V, 1.8 V at tt, 1.98 V at ff_cold | 2 s |

`kit_corners.lib` holds the kit model files of each corner as a `.lib` section, in the list that the sign-off tool writes, and the standard cells for the flip-flop load in its section `sc_hd`. Its paths go through `$PDK_ROOT`, which the Makefile passes to ngspice. A `.lib` section cannot be chosen by a variable, so each deck builds a small netlist with `circbyline` in its control block, from the section of its corner and its test circuit (`NAME.cir`). The preamplifier test circuit in `preamp_sweep.cir` powers the rx_stage2 load from VDD directly. In the macro rx_stage2 sits on the filtered rail of rx_rail, which drops about 5 mV (see the last run). `preamp_sweep.py` reads the sweep logs and prints the gain, tail and handover figures. The figures of `bias_wake.sp` are given in the rx_bias wake document, section Results. `bias_reference.sp` prints the operating point of the reference branch of rx_bias with EN high, its outputs and the tail currents of rx_preamp at vcm 0.85 V, and its figures are in the failure note on the IBIAS pin with EN high.

Every deck turns on HSPICE compatibility (`set ngbehavior=hsa`) in its control block before it loads its circuit, as the sign-off tool does. Without it the kit models give multi-finger devices different currents (at ss_cold, 1.57 V and 0.85 V the n-tail of rx_preamp is 6 % lower). `benches/design/.spiceinit` sets the same options and ngspice 45 reads it from the folder of the deck, but the decks do not rely on it.

## Preamplifier gain against common mode

The preamplifier is driven through rx_term by two ideal sources at vcm ± vid/2. rx_bias supplies its gates from 20 µA into IBIAS with EN high, and rx_stage2 with EN high loads PP and PN. At each common mode from 0.25 to 1.45 V in 10 mV steps, vid is set to −5, 0 and +5 mV. The gain is the change of V(PP) − V(PN) over that 10 mV step. The tail currents are the drain currents of XMTN and XMTP, read from the ngspice device vectors at vid = 0, and the output common mode is the mean of PP and PN.

Results at ss_cold and a DC supply of 1.57 V (`preamp_sweep.sp` at its default corner):

| vcm (V) | Gain | n-tail (µA) | p-tail (µA) | Output common mode (V) |
|---|---|---|---|---|
| 0.25 | 4.86 | 0.0 | 295.9 | 0.855 |
| 0.45 | 4.57 | 0.8 | 269.1 | 0.853 |
| 0.55 | 4.81 | 15.8 | 255.3 | 0.851 |
| 0.65 | 6.34 | 96.4 | 240.8 | 0.846 |
| 0.70 | 7.27 | 155.5 | 233.0 | 0.842 |
| 0.75 | 7.91 | 204.4 | 224.6 | 0.839 |
| 0.80 | 8.17 | 231.1 | 215.2 | 0.836 |
| 0.85 | 8.17 | 241.8 | 203.7 | 0.835 |
| 0.95 | 7.75 | 249.6 | 166.3 | 0.832 |
| 1.15 | 5.42 | 256.4 | 27.4 | 0.821 |
| 1.45 | 4.82 | 263.3 | 0.0 | 0.819 |

| Figure | Value |
|---|---|
| Minimum gain | 4.56 at 0.47 V |
| Range with gain below 4 | none |
| Maximum gain | 8.19 at 0.82 V |
| Range where both tails carry more than 10 % of their full current | 0.57 to 1.15 V |
| Full n-tail current (at 1.45 V) | 263 µA |
| Full p-tail current (at 0.25 V) | 296 µA |
| Output common mode | 0.819 to 0.855 V |

The gain meets the budget of 4 or more at every common mode at ss_cold, with 14 % to spare where the p-pair works alone. It varies by a factor of 1.8 across the common mode, much less than the 2.7 of the first cut, because the 2.4 kΩ loads and the 240 µA n tail keep the overlap from doubling the gain. The output common mode now moves by only 36 mV across the range, because the fold current of 800 µA dwarfs the change of the p-tail share in the sinks.

The first design had a p-pair of 64 µm and fold sinks of 30 µm, and a gain of 3.06 at its minimum in this run. The p-pair was widened to 256 µm for the input offset at low common mode (see the offset note). The fold current was doubled and the loads lowered for the common-mode loop and for the drawn wiring (see the failure notes on the loop phase margin and on the wiring of the core). The tables of this section and the next were made on the schematic netlists of this release, and `make design-runs` at commit b3dad3e gave the same figures.

## p-pair handover at each corner

The same circuit and sweep run at the other three corners. The handover is given as the common mode at which the p-tail current falls to 50 % and to 10 % of its value at 0.25 V. The n-tail columns give where that tail reaches 10 % and 50 % of its value at 1.45 V. Every row is from `preamp_sweep.sp` at the supply of its corner.

| Corner | Supply (V) | p-tail at 0.25 V (µA) | p-tail 50 % (V) | p-tail 10 % (V) | n-tail 10 % (V) | n-tail 50 % (V) | Minimum gain |
|---|---|---|---|---|---|---|---|
| ss_cold | 1.57 | 296 | 0.98 | 1.15 | 0.57 | 0.68 | 4.56 at 0.47 V |
| tt | 1.8 | 374 | 1.41 | not reached | 0.49 | 0.62 | 4.50 at 0.25 V |
| ss_hot | 1.62 | 354 | 1.27 | not reached | 0.47 | 0.62 | 3.78 at 0.25 V |
| ff_cold | 1.98 | 402 | not reached | not reached | 0.51 | 0.62 | 4.64 at 0.39 V |

The p-pair hands over at the lowest common mode at ss_cold and 1.57 V. At tt the p-tail falls to half only at 1.41 V, and at ff_cold it stays above half through 1.45 V, so the overlap spreads over most of the range at those corners. The gain budget is missed at ss_hot and 0.25 V, where the hot p-pair has its lowest gm, and met at the other three corners. The block row of the core configuration holds the extracted preamplifier at tt, ss_cold and ff_cold, and the ss_hot case stands in `signoff/pending`.

## Fold headroom

`fold_margin.sp` takes a DC operating point of rx_bias, rx_preamp, rx_rail and rx_stage2 with both inputs at vcm through 50 Ω and vid = 0, at the ripple trough of 1.57 V for the slow corners. It prints Vds less Vdsat of MNS1 (fold sink), MNC1 (bottom cascode), MPC1 (top cascode) and MPS1 (fold source), in mV, with the sink current and CMS. Results on the schematic of this release, which `make design-runs` at commit b3dad3e repeated to the digits shown:

| Corner | vcm (V) | Sink (mV) | Bottom cascode (mV) | Top cascode (mV) | Source (mV) | Sink current (µA) | CMS (V) |
|---|---|---|---|---|---|---|---|
| ss_cold, 1.57 V | 0.25 / 0.85 / 1.45 | 203 / 225 / 235 | 401 / 378 / 362 | 76 / 91 / 106 | 200 / 232 / 237 | 762 / 610 / 500 | 0.855 / 0.835 / 0.819 |
| ss_hot, 1.57 V | 0.25 / 0.85 / 1.45 | 164 / 192 / 208 | 233 / 209 / 187 | −94 / −77 / −55 | 120 / 158 / 166 | 885 / 753 / 620 | 0.834 / 0.812 / 0.789 |
| tt, 1.8 V | 0.25 / 0.85 / 1.45 | 196 / 219 / 227 | 298 / 276 / 265 | 246 / 261 / 272 | 158 / 192 / 195 | 878 / 738 / 659 | 0.830 / 0.811 / 0.799 |
| ff_cold, 1.98 V | 0.25 / 0.85 / 1.45 | 229 / 248 / 253 | 346 / 327 / 320 | 535 / 548 / 554 | 160 / 190 / 193 | 853 / 708 / 653 | 0.828 / 0.811 / 0.804 |

The sinks keep at least 164 mV above Vdsat, against the 50 mV that the plan asks at the slow corners. The top cascodes run 55 to 94 mV into triode at ss_hot and the trough, because the output common mode of about 0.83 V and the 800 µA fold leave only 0.74 V for the fold sources and the top cascodes together. The link bench at ss_hot, which dips to this trough with the ripple, meets its rows on the extracted core, so this is left as it is and noted in the failure note on cascode headroom.

## Second stage and output buffer against supply

The tables of this section and the next come from `make design-runs` at commit b3dad3e, on the schematic netlists of this release. rx_stage2 is half as wide again as in the first cut and its output inverter now sits on VDDL. The first cut's figures are given after the tables.

`stage2_supply.sp` drives the whole `lvds_rx` macro, so that rx_stage2 sees the swing, common mode and edge rate that rx_preamp really delivers. The pins get a 200 mV differential square wave with 150 ps edges and a 2 ns half period, at pin common modes of 0.25, 0.85 and 1.45 V. VDD is a DC supply of 1.57 V or 1.67 V, and EN is tied to it. OUT carries 20 fF and the D pin of one `sky130_fd_sc_hd__dfxtp_1`, whose supply is a clean 1.62 V and whose clock is held low. The delays are taken on the second rising and second falling edge, from the zero crossing of V(PP) − V(PN) to S2 and to OUT crossing VDD/2.

The drive from rx_preamp is given below. The amplitude is the peak of V(PP) − V(PN), and the slew is its mean slope between −0.1 and +0.1 V.

| vcm (V) | VDD (V) | Amplitude (V) | Common mode (V) | Slew (V/ns) |
|---|---|---|---|---|
| 0.25 | 1.57 | 0.586 | 0.854 | 1.9 |
| 0.25 | 1.67 | 0.648 | 0.856 | 2.2 |
| 0.85 | 1.57 | 0.837 | 0.833 | 2.7 |
| 0.85 | 1.67 | 0.919 | 0.835 | 3.3 |
| 1.45 | 1.57 | 0.514 | 0.818 | 1.5 |
| 1.45 | 1.67 | 0.545 | 0.819 | 1.7 |

Delays at ss_cold, with rx_stage2 and the NAND gate of rx_outbuf on the filtered rail of rx_rail (at DC the rail only drops about 5 mV, so these are the delays against the supply itself):

| vcm (V) | VDD (V) | To S2, rise / fall (ps) | To S2, mean (ps) | To OUT, rise / fall (ps) | To OUT, mean (ps) |
|---|---|---|---|---|---|
| 0.25 | 1.57 | 213.6 / 269.6 | 241.6 | 418.1 / 455.2 | 436.6 |
| 0.25 | 1.67 | 169.9 / 155.5 | 162.7 | 334.3 / 319.7 | 327.0 |
| 0.85 | 1.57 | 196.5 / 248.8 | 222.6 | 387.0 / 427.8 | 407.4 |
| 0.85 | 1.67 | 163.3 / 162.4 | 162.9 | 320.0 / 319.3 | 319.7 |
| 1.45 | 1.57 | 225.7 / 199.6 | 212.6 | 430.1 / 394.4 | 412.2 |
| 1.45 | 1.67 | 188.4 / 132.4 | 160.4 | 353.7 / 306.7 | 330.2 |

The supply sensitivity is the mean delay at 1.57 V minus that at 1.67 V, divided by 100 mV. The rx_outbuf column is the difference of the other two.

| vcm (V) | rx_stage2 (ps/mV) | rx_outbuf (ps/mV) | Both (ps/mV) |
|---|---|---|---|
| 0.25 | 0.789 | 0.307 | 1.097 |
| 0.85 | 0.598 | 0.279 | 0.877 |
| 1.45 | 0.522 | 0.298 | 0.820 |
| Budget at ss_cold | 0.3 | 0.15 | |

The first cut gave 0.649, 0.477 and 0.279 ps/mV for rx_stage2 and 0.310, 0.267 and 0.260 ps/mV for rx_outbuf. Its preamplifier also delivered more drive, 0.63 to 1.35 V of amplitude at 3.7 to 7.4 V/ns, and its delays at 1.57 V were 198 to 237 ps to S2 and 379 to 430 ps to OUT. The first design, with a p-pair of 64 µm, fold sinks of 30 µm, no rx_rail and the NAND gate at 0.84 µm, gave 1.148, 0.486 and 0.416 ps/mV for rx_stage2 and 0.456, 0.319 and 0.312 ps/mV for rx_outbuf in the same run.

rx_stage2 misses its budget at every common mode, with 0.52 ps/mV at 1.45 V and 0.79 ps/mV at 0.25 V. rx_outbuf at 0.28 to 0.31 ps/mV also misses its budget at every common mode. The two blocks together (0.82 to 1.10 ps/mV) exceed the 0.5 ps/mV that the ripple share allows for the whole chain. At 1.57 V the rx_stage2 delay of 213 to 242 ps is also above its slow budget of 150 ps, while rx_outbuf (185 to 200 ps) is inside its 300 ps.

The DC sensitivity is a property of the self-biased stage and the rail does not change it. What the rail changes is how much of the 50 MHz ripple reaches the stage, which the next run measures.

## Filtered rail against ripple

`rail_ripple.sp` drives the whole `lvds_rx` macro at ss_cold from the `link` bench's supply: a trapezoid from 1.57 to 1.67 V at 50 MHz with 1 ns edges, through 1 Ω. The pins get a 200 mV square wave at 300 MHz (a 0101 pattern at 600 Mb/s) with 150 ps edges, and OUT carries 20 fF and one flip-flop D pin as above. The run lasts 220 ns, and the figures are taken over the last 80 ns, after five time constants of the rail.

| vcm (V) | VDD peak to peak (mV) | VDDL peak to peak (mV) | Attenuation | Mean VDDL (V) | Mean drop across the rail (mV) | Macro supply current (mA) |
|---|---|---|---|---|---|---|
| 0.25 | 99.3 | 21.0 | 4.7 | 1.614 | 4.8 | 1.65 |
| 0.85 | 99.5 | 21.0 | 4.7 | 1.614 | 4.6 | 1.57 |
| 1.45 | 99.4 | 21.0 | 4.7 | 1.613 | 5.1 | 1.38 |

The 21 mV on VDDL include the switching current of rx_stage2 and the NAND gate. With the 1.10 ps/mV of rx_stage2 and rx_outbuf at 0.25 V, the remaining ripple is worth about 23 ps of edge movement, against the 50 ps ripple share of the jitter budget. The first cut passed the same 21 mV, with a drop of 2.4 to 2.5 mV across the rail and a macro supply current of 0.75 to 1.03 mA.

## Loop steps

The receiver has two feedback loops. The common-mode feedback of rx_preamp senses the output common mode on CMS, the midpoint of RL1 and RL2, and drives the gates of the fold sinks MNS1 and MNS2. The self-bias of rx_stage2 takes VB, the drains of MNA and MPA, to the tail gates MNT and MPT. The `stability` bench reads the phase margin of each loop from its AC loop gain. `loop_steps.sp` checks those margins in the time domain by stepping each closed loop once.

The deck drives the whole `lvds_rx` macro as the `stability` bench does: the pins sit at vcm = 0.85 V through 50 Ω with vid = 0, IBIAS carries 20 µA, EN is high and OUT carries 20 fF and one flip-flop D pin. A current source steps 20 µA into each of PP and PN at 2 ns, and a second one steps 2 µA into VB at 12 ns, both with 10 ps edges. The sources reach these inner nets by their flattened names (`xdut.pp`, `xdut.xstage2.vb`), so the macro's netlist is simulated unchanged. Each loop is read at its own sense node, CMS and VB, and the response is normalised from the mean level over the 1 ns before the step to the mean level 7 to 8 ns after it. The ringing frequency is the inverse of the time between the first two peaks. The damping ratio is taken from the decay between those peaks, and a second value from the first overshoot as for a second-order step. Steps of a quarter of these sizes gave the same damping to within 0.01 at ff_cold, so the runs are small-signal.

| Corner | Loop | Step at the sense node (mV) | Overshoot (%) | Ringing (GHz) | Damping from decay | Damping from overshoot | AC margin at 0.85 V (°) | AC unity gain (GHz) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | CMFB | 2.46 | 19.8 | 1.78 | 0.461 | 0.458 | 50.7 | 1.84 |
| ff_cold | self-bias | 1.13 | 25.6 | 1.94 | 0.288 | 0.398 | 57.9 | 1.73 |
| tt | CMFB | 2.89 | 17.4 | 1.26 | 0.480 | 0.486 | 54.3 | 1.45 |
| tt | self-bias | 1.89 | 18.8 | 1.33 | 0.336 | 0.470 | 62.5 | 1.13 |
| ss_cold | CMFB | 2.72 | 11.1 | no second peak | none | 0.573 | 64.2 | 1.48 |
| ss_cold | self-bias | 1.77 | 23.6 | no second peak | none | 0.418 | 70.7 | 1.21 |
| ss_hot | CMFB | 3.32 | 11.6 | no second peak | none | 0.566 | 64.2 | 1.09 |
| ss_hot | self-bias | 3.00 | 12.8 | no second peak | none | 0.548 | 70.8 | 0.73 |

The first cut rang at 1.60 GHz with 52.8 % overshoot at ff_cold (damping 0.16 to 0.20, AC margin 21.7°). With the fold current at 800 µA and the feed-forward capacitors across the loads, the CMFB step now overshoots by 11 to 20 % and damps at 0.46 to 0.57, which a two-pole loop of 50 to 64° would give. The self-bias loop overshoots by 13 to 26 %. At ss_cold and ss_hot neither loop shows a second peak within the 7 ns window. Both are read here on the schematic; the AC margins of the extracted core are in the README.

The step figures are from `make design-runs` at commit b3dad3e, which runs the deck at the four corners on the schematic netlists and gave the same figures as the earlier runs. To run one corner:

```
make netlists
ngspice -b -D corner=ff_cold benches/design/loop_steps.sp
```

Each run takes 3.5 to 4.3 s of CPU on one thread. The AC margins in the table are from `signoff sim signoff/lvds_rx.toml stability --corner CORNER --samples 0 --schematic --at vcm=0.85`, on the schematic netlists at the corner's own supply.
