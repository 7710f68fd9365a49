# fusil-lane LVDS receiver

fusil-lane is an LVDS receiver hard macro for SKY130 microcontrollers at 1.8 V. It receives 600 Mb/s data of 200 mV differential amplitude over a 10 cm lossy line and drives the D pin of a `sky130_fd_sc_hd__dfxtp_1` flip-flop with CMOS levels. A complementary folded preamplifier keeps the delay nearly flat over an input common mode of 0.25 to 1.45 V.

## Features

- 600 Mb/s PRBS7 at 200 mV over a 10 cm line with no bit error, over the whole common-mode range, at every corner
- 800 Mb/s at 100 mV received without error (beyond the specification)
- On-chip 100 Ω termination with a decoupled centre tap
- n-pair and p-pair folded into one cascoded load, so that one pair always carries the signal
- Propagation delay under 1.2 ns and pulse-width distortion under 150 ps at every corner, with 100 mV of supply ripple
- Output jitter under 120 ps at every corner, and at every one of eight phases of the supply ripple against the data at the slow corners
- Filtered local rail for the second stage and the output gate, 4,841 µm² of devices
- Enable pin: every bias current off, IBIAS held at a safe level and OUT held low while disabled
- 20 µA reference current from the host
- Timed real-number SystemVerilog model for system simulation

## Block diagram

```
 RXP, RXN ──> rx_term ──> rx_preamp ══ PP, PN ══> rx_stage2 ── S2 ──> rx_outbuf ── OUT
              2 × 50 Ω     n-pair and p-pair        self-biased          NAND with READY,
              decoupled    folded cascode, CMFB     differential to      inverter
              centre tap                            single-ended
 IBIAS ─────> rx_bias ── VBN, VBP, VCN, VCP ──> rx_preamp
              cascoded mirror, RC-filtered gate, wake pulse
                      └── READY ──> rx_outbuf
 VDD ───────> rx_rail ── VDDL ──> rx_stage2, rx_outbuf
 EN ────────> rx_bias, rx_stage2
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| RXP, RXN | input | Line inputs, terminated on chip by 100 Ω with a decoupled centre tap |
| IBIAS | input | Reference current, 20 µA flowing into the pin |
| EN | input | Enable, CMOS level. Low: every bias current off, IBIAS sunk to VSS through a diode, OUT low. After EN rises, OUT stays low until the wake pulse has ended |
| OUT | output | CMOS data for one `sky130_fd_sc_hd__dfxtp_1` D pin and its wire |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | Ground |

The SPICE subcircuit is `.subckt lvds_rx RXP RXN IBIAS EN OUT VDD VSS` in `spice/lvds_rx.spice`, and the model's module is `lvds_rx` in `model/lvds_rx_model.sv`.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Supply ripple, 50 MHz, through 1 Ω | | | 100 | mV peak to peak |
| Junction temperature | −40 | 27 | 105 | °C |
| Input common mode | 0.25 | | 1.45 | V |
| Differential input at the pins, 600 Mb/s | 200 | | | mV |
| Data rate | | 600 | | Mb/s |
| Reference current into IBIAS | | 20 | | µA |
| Load on OUT | | one flip-flop D pin and 20 fF | | |

## Characteristics

The figures below are simulated on transistors at the four corners of the specification: tt (1.80 V, 27 °C), ss_cold (1.62 V, −40 °C), ss_hot (1.62 V, 105 °C) and ff_cold (1.98 V, −40 °C). rx_preamp and rx_stage2 are simulated from their drawn layout, extracted by Magic with capacitance only, and the other blocks from their schematics. Unless a figure names another run, it comes from the sign-off run (`signoff run signoff/lvds_rx.toml`) of the CI run of commit 1ab8c7a on a clean clone, whose circuit and benches are those of this release. The figures of the two tables are those that `tools/datasheet_tables.py` prints from that run's `values.csv` (`make datasheet-plots`), with the row labels and conditions reworded here.

The link conditions are PRBS7 at 600 Mb/s from two 50 Ω sources with 150 ps edges, over the 10 cm line, 200 mV differential at the pins, input common modes of 0.25, 0.85 and 1.45 V, supply ripple on VDD through 1 Ω, and one flip-flop D pin with 20 fF on OUT. The ripple is a 50 MHz trapezoid of 100 mV peak to peak with 1 ns edges, and it runs free against the pattern, as a supply's ripple does. The `link` bench starts it with the pattern, and the row `jitter_ripple_phase` also delays it by 2.5 to 17.5 ns in 2.5 ns steps at ss_cold and ss_hot. The jitter at those two corners is the worst over the eight phases (the row's figures), and at tt and ff_cold it is taken at the first phase only. Typ is the worst figure at tt over the three common modes.

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Propagation delay, larger of the mean rising and falling delays | link conditions | 493 | 684 | 966 | ps |
| Pulse-width distortion | link conditions | 4 | 16 | 35 | ps |
| Output jitter, peak to peak | link conditions, 127 bits, worst over the ripple's phase at ss_cold and ss_hot | 68 | 92 | 117 | ps |
| Delay variation over the common-mode range | 21 common modes from 0.25 to 1.45 V, clean supply | 16 | 57 | 137 | ps |
| Bit errors at 600 Mb/s | link conditions | 0 | 0 | 0 | bits |
| Bit errors at 800 Mb/s and 100 mV | link conditions otherwise | 0 | 0 | 0 | bits |
| Input offset, standard deviation | 30 mismatch samples at each corner and common mode | 2.97 | 4.61 | 5.49 | mV |
| Wake time | worst of four cases, see Wake time | 245 | 305 | 365 | ns |
| First-edge delay after 500 ns of static input | +100 mV static, then data | 402 | 563 | 818 | ps |
| Least phase margin of the feedback loops | vid = 0 | 51.2 | 55.9 | 65.2 | ° |
| Power with EN high | link conditions, tt only | 3.27 | 3.54 | 3.54 | mW |
| Supply current with EN low | input toggling, 20 µA into IBIAS | 0.01 | 0.03 | 0.23 | µA |
| VDD less the IBIAS pin voltage with EN low | 20 µA into IBIAS | 845 | 1074 | 1245 | mV |

The same figures at each corner, as the range over the common modes:

| Parameter | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Propagation delay | ps | 639 to 684 | 809 to 875 | 857 to 966 | 493 to 509 |
| Pulse-width distortion | ps | 4 to 16 | 12 to 35 | 12 to 25 | 17 to 31 |
| Output jitter, peak to peak, phase of `link` | ps | 72 to 92 | 88 to 96 | 91 to 115 | 68 to 84 |
| Output jitter, peak to peak, worst over eight phases of the ripple | ps | | 92 to 97 | 91 to 117 | |
| Delay variation over the common-mode range | ps | 57 | 73 | 137 | 16 |
| Input offset, standard deviation | mV | 3.02 to 4.61 | 3.21 to 5.22 | 3.12 to 5.49 | 2.97 to 4.45 |
| Wake time | ns | 305 | 355 to 365 | 365 | 245 to 255 |
| First-edge delay after static input | ps | 513 to 563 | 651 to 747 | 681 to 818 | 402 to 424 |
| Least phase margin | ° | 55.9 to 57.6 | 61.5 to 63.5 | 63.6 to 65.2 | 51.2 to 53.0 |
| Supply current with EN low | µA | 0.03 | 0.01 to 0.02 | 0.16 to 0.23 | 0.02 to 0.04 |

### Limitations

Every row of the specification is met. The jitter row holds at every phase of the supply ripple that the row `jitter_ripple_phase` runs at ss_cold and ss_hot (at most 117 ps), and through the common-mode handover at ss_cold (89 to 113 ps from 0.60 to 1.15 V). Over ten fixed-seed mismatch samples at ss_cold and 0.35 V the jitter is 90 to 177 ps, and two samples miss the receiver's own 150 ps row. Both carry an offset of 7 mV or more (−13.4 mV in sample 5), which the fold devices of the preamplifier set. The project's tighter targets are not all met yet: the delay reaches 966 ps against 800 ps, the offset sigma 5.49 mV against 3.5 mV, the power at tt 3.54 mW against 2.5 mW and the loop margin 51.2° against 55°. The project's pending list gives each with its cause and the attempts so far. Outside the specification's corners, at three of the corner crossings (ff_hot_lv, sf_lv and ss_hot_res_low, on the schematic), the self-bias loop of the second stage is not negative feedback at low frequency with no input, so with idle inputs OUT can hold its last state there. The receiver receives every bit at every crossing.

### Power

| Corner | VDD (V) | Power with EN high, 0.25 / 0.85 / 1.45 V (mW) | Supply current with EN low (µA) |
|---|---|---|---|
| tt | 1.80 | 3.54 / 3.39 / 3.27 | 0.03 |
| ss_cold | 1.62 | 2.71 / 2.57 / 2.33 | 0.01 to 0.02 |
| ss_hot | 1.62 | 3.16 / 3.03 / 2.98 | 0.16 to 0.23 |
| ff_cold | 1.98 | 4.00 / 3.78 / 3.65 | 0.02 to 0.04 |

The power with EN high is the mean over the measured PRBS7 period of the `link` bench, the flip-flop's supply excluded. At the top of the common mode the current switch of rx_preamp carries the p tail's current to VSS, so that current stays in the supply power there. The current with EN low is the mean over the last 200 ns before EN rises in the third case of the `startup` bench.

### Wake time

The `startup` bench runs four cases at each corner and link common mode, each with the input toggling at 50 Mb/s. A wake time runs from the trigger to the first output edge after which every input edge gets exactly one correct output edge within 1.2 ns. The table gives the range over the three common modes.

| Case | Trigger | tt (ns) | ss_cold (ns) | ss_hot (ns) | ff_cold (ns) |
|---|---|---|---|---|---|
| Supply ramp over 1 µs with EN high | end of the ramp | 5.7 | 195.9 to 205.9 | 105.9 to 106.0 | 5.5 |
| EN low for 200 ns, then high | EN rising | 235.2 | 275.3 to 285.4 | 285.7 to 295.5 | 185.0 to 185.1 |
| Supply ramp with EN low, EN raised 1 µs later | EN rising | 305.2 | 355.4 to 365.3 | 365.4 to 365.5 | 245.0 to 255.0 |
| 500 ns of static input at +100 mV, then data | first data edge | 0.51 to 0.56 | 0.65 to 0.75 | 0.68 to 0.82 | 0.40 to 0.42 |

After EN rises, OUT stays low until the wake pulse of rx_bias has ended and then carries correct data. In the last case the wake time is the first-edge delay.

### Loop margins

The `stability` bench breaks each loop at the gates that it drives, with a replica of the gate load on the sense node, at vid = 0. The table gives the least margin over the three common modes and the unity-gain frequency at that point. With 200 mV of DC input of either sign every loop keeps at least 56.6° (ff_cold, 0.25 V, +200 mV).

| Corner | CMFB of rx_preamp | Self-bias of rx_stage2 |
|---|---|---|
| tt | 55.9° at 1.15 GHz | 87.3° at 0.56 GHz |
| ss_cold | 61.5° at 1.21 GHz | 75.1° at 0.72 GHz |
| ss_hot | 63.6° at 0.90 GHz | 81.5° at 0.49 GHz |
| ff_cold | 51.2° at 1.38 GHz | 93.6° at 0.71 GHz |

### Input offset

The `offset` bench sweeps the differential input in DC and reads the input that puts OUT at half of VDD, in 30 fixed-seed mismatch samples at each corner and link common mode. The sigma is 3.0 to 5.5 mV, worst at ss_hot and 1.45 V, where the current switch takes the p pair out, and 4.5 to 4.9 mV at 0.25 V, where the p pair works alone and the fold sinks and sources give most of it. The mean of the samples is about −1.3 mV, near the systematic offset that the extracted wiring adds (−2.2 to −3.1 mV at tt on the extracted core against −1.8 to −2.7 mV on the schematic, Design review, section "Review of the extracted core").

### IBIAS pin

| Corner | IBIAS with EN high (V) | Below VDD (mV) | IBIAS with EN low (V) |
|---|---|---|---|
| tt | 1.066 | 734 | 0.726 |
| ss_cold | 1.163 | 457 | 0.775 |
| ss_hot | 1.086 | 534 | 0.723 |
| ff_cold | 1.077 | 903 | 0.735 |

The pin voltages are means over the last 200 ns of the third `startup` case (EN high) and over the 200 ns before EN rises (EN low), the same at every common mode to within 1 mV.

### Model

`model/lvds_rx_model.sv` is a timed real-number model for digital simulation. Its delay, offset, supply sensitivity with the share that acts through the filtered rail of rx_stage2, memory of the previous bit and wake time come from a table that the `model` bench writes at each corner from simulations of the receiver with the extracted core. The bench then plays one PRBS7 period of the `link` pattern with the ripple into both the transistors and the model at the three link common modes and compares their mean rising and falling delays. The figures below are from the `model` bench of the CI run of commit 1ab8c7a on a clean clone, with the extracted core, and from the tables that it wrote at each corner.

| Corner | Model against transistors, largest mean-delay difference (ps) | Model's largest table delay at 200 mV (ps) | Offset in the table (mV) | Offset sigma, 3 samples (mV) | Supply sensitivity of the delay (ps/mV) | Share through the rail (ps/mV) | Rail time constant (ns) | Wake time (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 21.2 | 693 | −2.0 to −0.8 | 1.4 to 2.8 | −0.42 to +0.03 | −0.55 to +0.02 | 16.7 | 298 |
| ss_cold | 21.5 | 864 | −0.9 to −0.5 | 1.4 to 2.1 | −1.49 to −0.87 | −1.71 to −0.73 | 21.3 | 354 |
| ss_hot | 20.9 | 978 | −1.6 to +0.2 | 1.6 to 3.2 | −0.59 to +0.24 | −1.40 to −0.23 | 21.7 | 359 |
| ff_cold | 25.5 | 511 | −2.3 to −1.8 | 1.4 to 2.7 | −0.23 to +0.23 | −0.17 to +0.13 | 12.4 | 246 |

The specification holds the model to 60 ps of the transistors at every corner. The offset sigma of the table comes from three fixed-seed samples only and is meant for the model's spread, not as the receiver's figure, which is the 30-sample figure above. The model's wake time is from EN rising to the first output edge with a static input, so it is up to 11 ns shorter than the `startup` figure of the same case.

The model's long eyes, from `make eyes EYE_TABLES=build/eye_tables` on the tables that the `model` bench of the CI run of commit 1ab8c7a wrote (PRBS7 and PRBS15, 10^5 bits each, common mode 0.85 V, the line's step response and the 100 mV ripple). The last column is the transistors' `link` jitter at 0.85 V, the worst over the eight phases of the ripple at ss_cold and ss_hot:

| Corner | PRBS7 eye opening (ps) | PRBS7 jitter (ps) | PRBS15 eye opening (ps) | PRBS15 jitter (ps) | Bit errors | Transistors, `link` jitter at 0.85 V (ps) |
|---|---|---|---|---|---|---|
| tt | 1561 | 106 | 1557 | 109 | 0 | 78 |
| ss_cold | 1544 | 122 | 1539 | 128 | 0 | 92 |
| ss_hot | 1472 | 195 | 1465 | 202 | 0 | 102 |
| ff_cold | 1599 | 68 | 1593 | 74 | 0 | 68 |

The model is pessimistic against the transistors by 28 ps of jitter at tt, 31 ps at ss_cold and 93 ps at ss_hot, and within 1 ps at ff_cold. Part of that is the longer run, which meets more pairings of ripple level and run length than the eight PRBS7 periods of `link`. The rest is the bias of the p sources, which follows VDD with a time constant that the model does not carry (failure note "Model overstates the ripple jitter at ss_cold"). The model makes no bit error in any of the 800,000 bits. `doc/eyes.md` holds the full table of these runs.

## Plots

Each plot below is drawn by a committed script from the run that its caption names.

![link eye at ss_hot and 1.45 V](images/link_eye.png)

The `link` bench at ss_hot and 1.45 V with the ripple 2.5 ns late, the point of the largest jitter over the link grid and the ripple's phases (117 ps), with the extracted core: the differential input at the pins and OUT, folded over two unit intervals. From the CI run of commit 1ab8c7a, drawn by `tools/plot_datasheet.py eye` (`make datasheet-plots`).

![model eye](images/model_eye.png)

The model's eye at ss_hot, the corner of the smallest opening, over 10^5 bits of PRBS15 with the line's intersymbol interference and the supply ripple of the `link` bench. The model is pessimistic, as the Model section explains. From `make eyes` on the tables that the `model` bench of the CI run of commit 1ab8c7a wrote, drawn by `tools/eye.py report`.

![delay against common mode](images/delay_cm.png)

The mean rising and falling delays of the `cmsweep` bench at 21 common modes and the four corners, 200 mV at the pins, clean supply, extracted core. From the CI run of commit 1ab8c7a, drawn by `tools/plot_datasheet.py delay`.

![offset histogram](images/offset_histogram.png)

The input offsets of the 360 mismatch samples of the `offset` bench (30 at each corner and link common mode), extracted core. From the CI run of commit 1ab8c7a, drawn by `tools/plot_datasheet.py offset`.

![rx_preamp layout](layout_rx_preamp.png) ![rx_stage2 layout](layout_rx_stage2.png)

The drawn rx_preamp (6,017 µm²) and rx_stage2 (2,719 µm²), from `make layout` and drawn by `tools/plot_layout.py` (`make layout-images`).

![rx_preamp schematic](images/rx_preamp_schematic.png)

![rx_stage2 schematic](images/rx_stage2_schematic.png)

The schematics of rx_preamp and rx_stage2, rendered by xschem (`make schematic-images`).

## Area

| Cell | Area | Source |
|---|---|---|
| rx_preamp | 6,017 µm² | drawn, `make layout` |
| rx_stage2 | 2,719 µm² | drawn, `make layout` |
| rx_term | about 1,000 µm² | estimate, 900 µm² of MIM |
| rx_bias | about 2,600 µm² | estimate, 1,810 µm² of devices |
| rx_outbuf | about 20 µm² | estimate, two standard-cell gates |
| rx_rail | about 5,000 µm² | estimate, 4,841 µm² of devices |

## Integration

Feed IBIAS from a current source that keeps its 20 µA up to the pin voltage with EN high, 1.07 V at tt and 1.16 V at ss_cold, which leaves 457 mV for the source at ss_cold and 1.62 V. The reference branch of rx_bias is a low-voltage cascode for that reason. With EN low the pin is held near 0.75 V by a diode to VSS.

EN can be high while VDD ramps, or rise later. OUT stays low while EN is low and for the wake time after EN rises, so the flip-flop sees either correct data or a steady low. The receiver draws at most 0.23 µA from VDD with EN low at the four corners, but more at high temperature and fast devices (3.2 to 5.7 µA at ff, 105 °C and 1.62 V in the crossing runs on the schematic of commit 1ab8c7a, see Corner crossings).

Place the flip-flop next to the macro. OUT was characterised with one D pin and 20 fF of wire.

A testbench of the macro needs the kit's ngspice behaviour, `set ngbehavior=hsa` as the kit's `spinit` sets it. Without it ngspice finds no model bin for the 64-finger p-pair and the 120-finger rail capacitor.

For digital simulation, use `model/lvds_rx_model.sv` with the table of the corner that you simulate. `doc/model.md` describes its pins, equations and table.
