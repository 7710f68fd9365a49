# fusil-lane LVDS receiver

fusil-lane is an LVDS receiver hard macro for SKY130 microcontrollers at 1.8 V. It receives 600 Mb/s data of 200 mV differential amplitude over a 10 cm lossy line and drives the D pin of a `sky130_fd_sc_hd__dfxtp_1` flip-flop with CMOS levels. A complementary folded preamplifier keeps the delay nearly flat over an input common mode of 0.25 to 1.45 V.

## Features

- 600 Mb/s PRBS7 at 200 mV over a 10 cm line with no bit error, over the whole common-mode range, at every corner
- 800 Mb/s at 100 mV received without error (beyond the specification)
- On-chip 100 Ω termination with a decoupled centre tap
- n-pair and p-pair folded into one cascoded load, so that one pair always carries the signal
- Propagation delay under 1.2 ns and pulse-width distortion under 150 ps at every corner, with 100 mV of supply ripple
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

The figures below are simulated on transistors at the four corners of the specification: tt (1.80 V, 27 °C), ss_cold (1.62 V, −40 °C), ss_hot (1.62 V, 105 °C) and ff_cold (1.98 V, −40 °C). rx_preamp and rx_stage2 are simulated from their drawn layout, extracted by Magic with capacitance only, and the other blocks from their schematics. Unless a figure names another run, it comes from the sign-off run (`signoff run signoff/lvds_rx.toml`) of the CI run of commit 13d1782 on a clean clone, whose circuit and benches are those of this release. The figures of the two tables are those that `tools/datasheet_tables.py` prints from that run's `values.csv` (`make datasheet-plots`), with the row labels and conditions reworded here.

The link conditions are PRBS7 at 600 Mb/s from two 50 Ω sources with 150 ps edges, over the 10 cm line, 200 mV differential at the pins, input common modes of 0.25, 0.85 and 1.45 V, 100 mV peak to peak of 50 MHz ripple on VDD through 1 Ω, and one flip-flop D pin with 20 fF on OUT. Typ is the worst figure at tt over the three common modes.

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Propagation delay, larger of the mean rising and falling delays | link conditions | 491 | 658 | 924 | ps |
| Pulse-width distortion | link conditions | 3 | 15 | 35 | ps |
| Output jitter, peak to peak | link conditions, 127 bits | 68 | 91 | 144 | ps |
| Delay variation over the common-mode range | 21 common modes from 0.25 to 1.45 V, clean supply | 16 | 31 | 90 | ps |
| Bit errors at 600 Mb/s | link conditions | 0 | 0 | 0 | bits |
| Bit errors at 800 Mb/s and 100 mV | link conditions otherwise | 0 | 0 | 0 | bits |
| Input offset, standard deviation | 30 mismatch samples at each corner and common mode | 2.21 | 3.38 | 4.47 | mV |
| Wake time | worst of four cases, see Wake time | 245 | 305 | 365 | ns |
| First-edge delay after 500 ns of static input | +100 mV static, then data | 403 | 541 | 761 | ps |
| Least phase margin of the feedback loops | vid = 0 | 51.6 | 56.4 | 65.6 | ° |
| Power with EN high | link conditions, tt only | 3.19 | 3.52 | 3.52 | mW |
| Supply current with EN low | input toggling, 20 µA into IBIAS | 0.01 | 0.03 | 0.23 | µA |
| VDD less the IBIAS pin voltage with EN low | 20 µA into IBIAS | 845 | 1074 | 1245 | mV |

The same figures at each corner, as the range over the common modes:

| Parameter | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Propagation delay | ps | 637 to 658 | 806 to 873 | 854 to 924 | 491 to 505 |
| Pulse-width distortion | ps | 3 to 15 | 12 to 35 | 6 to 24 | 17 to 32 |
| Output jitter, peak to peak | ps | 72 to 91 | 88 to 95 | 89 to 144 | 68 to 84 |
| Delay variation over the common-mode range | ps | 31 | 75 | 90 | 16 |
| Input offset, standard deviation | mV | 2.27 to 3.38 | 2.55 to 4.47 | 2.34 to 3.72 | 2.21 to 3.17 |
| Wake time | ns | 305 | 355 to 365 | 365 | 245 to 255 |
| First-edge delay after static input | ps | 513 to 541 | 653 to 745 | 681 to 761 | 403 to 423 |
| Least phase margin | ° | 56.4 to 57.9 | 62.0 to 64.1 | 64.1 to 65.6 | 51.6 to 53.4 |
| Supply current with EN low | µA | 0.02 to 0.03 | 0.01 to 0.02 | 0.18 to 0.23 | 0.01 to 0.02 |

### Limitations

Every row of the specification is met, and the receiver's own jitter rows at 150 ps are met through the common-mode handover at ss_cold (88 to 113 ps from 0.60 to 1.15 V) and over ten fixed-seed mismatch samples at ss_cold and 0.35 V (91 to 145 ps). The project's tighter targets are not all met yet: the jitter reaches 144 ps at ss_hot and 1.45 V against a target of 120 ps, the delay 924 ps against 800 ps, the offset sigma 4.47 mV against 3.5 mV and the power at tt 3.52 mW against 2.5 mW. The project's pending list gives each with its cause and the attempts so far. Outside the specification's corners, at three of the corner crossings (ff_hot_lv, sf_lv and ss_hot_res_low, on the schematic), the self-bias loop of the second stage is not negative feedback at low frequency with no input, so with idle inputs OUT can hold its last state there. The receiver receives every bit at every crossing.

### Power

| Corner | VDD (V) | Power with EN high, 0.25 / 0.85 / 1.45 V (mW) | Supply current with EN low (µA) |
|---|---|---|---|
| tt | 1.80 | 3.52 / 3.38 / 3.19 | 0.02 to 0.03 |
| ss_cold | 1.62 | 2.70 / 2.55 / 2.26 | 0.01 to 0.02 |
| ss_hot | 1.62 | 3.15 / 3.02 / 2.76 | 0.18 to 0.23 |
| ff_cold | 1.98 | 3.98 / 3.76 / 3.62 | 0.01 to 0.02 |

The power with EN high is the mean over the measured PRBS7 period of the `link` bench, the flip-flop's supply excluded. The current with EN low is the mean over the last 200 ns before EN rises in the third case of the `startup` bench.

### Wake time

The `startup` bench runs four cases at each corner and link common mode, each with the input toggling at 50 Mb/s. A wake time runs from the trigger to the first output edge after which every input edge gets exactly one correct output edge within 1.2 ns. The table gives the range over the three common modes.

| Case | Trigger | tt (ns) | ss_cold (ns) | ss_hot (ns) | ff_cold (ns) |
|---|---|---|---|---|---|
| Supply ramp over 1 µs with EN high | end of the ramp | 5.7 | 195.9 to 205.9 | 105.9 to 106.0 | 5.5 |
| EN low for 200 ns, then high | EN rising | 235.2 | 275.3 to 285.3 | 285.7 to 295.4 | 185.0 to 185.1 |
| Supply ramp with EN low, EN raised 1 µs later | EN rising | 305.2 | 355.4 to 365.3 | 365.4 to 365.5 | 245.0 to 255.0 |
| 500 ns of static input at +100 mV, then data | first data edge | 0.51 to 0.54 | 0.65 to 0.75 | 0.68 to 0.76 | 0.40 to 0.42 |

After EN rises, OUT stays low until the wake pulse of rx_bias has ended and then carries correct data. In the last case the wake time is the first-edge delay.

### Loop margins

The `stability` bench breaks each loop at the gates that it drives, with a replica of the gate load on the sense node, at vid = 0. The table gives the least margin over the three common modes and the unity-gain frequency at that point. With 200 mV of DC input of either sign every loop keeps at least 56.8° (ff_cold, 0.25 V, +200 mV).

| Corner | CMFB of rx_preamp | Self-bias of rx_stage2 |
|---|---|---|
| tt | 56.4° at 1.17 GHz | 87.3° at 0.56 GHz |
| ss_cold | 62.0° at 1.22 GHz | 75.1° at 0.72 GHz |
| ss_hot | 64.1° at 0.91 GHz | 81.5° at 0.49 GHz |
| ff_cold | 51.6° at 1.36 GHz | 93.7° at 0.71 GHz |

### Input offset

The `offset` bench sweeps the differential input in DC and reads the input that puts OUT at half of VDD, in 30 fixed-seed mismatch samples at each corner and link common mode. The sigma is 2.2 to 4.5 mV, worst at ss_cold and 1.45 V. The mean of the samples is about −2 mV, the systematic offset that the extracted wiring adds (−2.2 to −3.1 mV at tt on the extracted core against −1.8 to −2.7 mV on the schematic, Design review, section "Review of the extracted core").

### IBIAS pin

| Corner | IBIAS with EN high (V) | Below VDD (mV) | IBIAS with EN low (V) |
|---|---|---|---|
| tt | 1.066 | 734 | 0.726 |
| ss_cold | 1.163 | 457 | 0.775 |
| ss_hot | 1.086 | 534 | 0.723 |
| ff_cold | 1.077 | 903 | 0.735 |

The pin voltages are means over the last 200 ns of the third `startup` case (EN high) and over the 200 ns before EN rises (EN low), the same at every common mode to within 1 mV.

### Model

`model/lvds_rx_model.sv` is a timed real-number model for digital simulation. Its delay, offset, supply sensitivity with the share that acts through the filtered rail of rx_stage2, memory of the previous bit and wake time come from a table that the `model` bench writes at each corner from simulations of the receiver with the extracted core. The bench then plays one PRBS7 period of the `link` pattern with the ripple into both the transistors and the model at the three link common modes and compares their mean rising and falling delays. The figures below are from the `model` bench of the CI run of commit 13d1782 on a clean clone, with the extracted core, and from the tables that it wrote at each corner.

| Corner | Model against transistors, largest mean-delay difference (ps) | Model's largest table delay at 200 mV (ps) | Offset in the table (mV) | Offset sigma, 3 samples (mV) | Supply sensitivity of the delay (ps/mV) | Share through the rail (ps/mV) | Rail time constant (ns) | Wake time (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 21.2 | 669 | −1.6 to −0.8 | 4.1 to 6.0 | −0.44 to +0.02 | −0.41 to +0.01 | 16.7 | 297 |
| ss_cold | 21.1 | 861 | −0.9 to −0.5 | 5.1 to 10.2 | −1.48 to −0.87 | −1.71 to −0.74 | 21.3 | 353 |
| ss_hot | 17.8 | 952 | −1.2 to +0.2 | 4.1 to 8.1 | −0.59 to −0.13 | −1.41 to −0.13 | 21.7 | 358 |
| ff_cold | 25.7 | 509 | −2.3 to −1.8 | 3.8 to 5.2 | −0.18 to +0.24 | −0.17 to +0.20 | 12.4 | 245 |

The specification holds the model to 60 ps of the transistors at every corner. The offset sigma of the table comes from three fixed-seed samples only and is meant for the model's spread, not as the receiver's figure, which is the 30-sample figure above. The model's wake time is from EN rising to the first output edge with a static input, so it is 0.2 to 13 ns shorter than the `startup` figure of the same case.

The model's long eyes, from `make eyes EYE_TABLES=build/eye_tables` on the tables that the `model` bench of the CI run of commit 8192390 wrote (the same as those of commit 13d1782 to the last digit) (PRBS7 and PRBS15, 10^5 bits each, common mode 0.85 V, the line's step response and the 100 mV ripple):

| Corner | PRBS7 eye opening (ps) | PRBS7 jitter (ps) | PRBS15 eye opening (ps) | PRBS15 jitter (ps) | Bit errors | Transistors, `link` jitter at 0.85 V (ps) |
|---|---|---|---|---|---|---|
| tt | 1563 | 104 | 1559 | 108 | 0 | 76 |
| ss_cold | 1550 | 117 | 1534 | 133 | 0 | 88 |
| ss_hot | 1468 | 199 | 1465 | 202 | 0 | 98 |
| ff_cold | 1600 | 67 | 1594 | 73 | 0 | 68 |

The model is pessimistic against the transistors by 28 ps of jitter at tt, 29 ps at ss_cold and 101 ps at ss_hot, and within 1 ps at ff_cold. Part of that is the longer run, which meets more phases of the ripple than one PRBS7 period of `link`. The rest is the bias of the p sources, which follows VDD with a time constant that the model does not carry (failure note "Model overstates the ripple jitter at ss_cold"). The model makes no bit error in any of the 800,000 bits. `doc/eyes.md` holds the full table of these runs.

## Plots

Each plot below is drawn by a committed script from the run that its caption names.

![link eye at ss_hot and 1.45 V](images/link_eye.png)

The `link` bench at ss_hot and 1.45 V, the point of the largest jitter of the link grid (144 ps), with the extracted core: the differential input at the pins and OUT, folded over two unit intervals. From the CI run of commit 13d1782, drawn by `tools/plot_datasheet.py eye` (`make datasheet-plots`).

![model eye](images/model_eye.png)

The model's eye at ss_hot, the corner of the smallest opening, over 10^5 bits of PRBS15 with the line's intersymbol interference and the supply ripple of the `link` bench. The model is pessimistic, as the Model section explains. From `make eyes` on the tables that the `model` bench of the CI run of commit 8192390 wrote, drawn by `tools/eye.py report`.

![delay against common mode](images/delay_cm.png)

The mean rising and falling delays of the `cmsweep` bench at 21 common modes and the four corners, 200 mV at the pins, clean supply, extracted core. From the CI run of commit 13d1782, drawn by `tools/plot_datasheet.py delay`.

![offset histogram](images/offset_histogram.png)

The input offsets of the 360 mismatch samples of the `offset` bench (30 at each corner and link common mode), extracted core. From the CI run of commit 13d1782, drawn by `tools/plot_datasheet.py offset`.

![rx_preamp layout](layout_rx_preamp.png) ![rx_stage2 layout](layout_rx_stage2.png)

The drawn rx_preamp (5,744 µm²) and rx_stage2 (2,719 µm²), from `make layout` and drawn by `tools/plot_layout.py` (`make layout-images`).

![rx_preamp schematic](images/rx_preamp_schematic.png)

![rx_stage2 schematic](images/rx_stage2_schematic.png)

The schematics of rx_preamp and rx_stage2, rendered by xschem (`make schematic-images`).

## Area

| Cell | Area | Source |
|---|---|---|
| rx_preamp | 5,744 µm² | drawn, `make layout` |
| rx_stage2 | 2,719 µm² | drawn, `make layout` |
| rx_term | about 1,000 µm² | estimate, 900 µm² of MIM |
| rx_bias | about 2,000 µm² | estimate, 1,250 µm² of devices |
| rx_outbuf | about 20 µm² | estimate, two standard-cell gates |
| rx_rail | about 5,000 µm² | estimate, 4,841 µm² of devices |

## Integration

Feed IBIAS from a current source that keeps its 20 µA up to the pin voltage with EN high, 1.07 V at tt and 1.16 V at ss_cold, which leaves 457 mV for the source at ss_cold and 1.62 V. The reference branch of rx_bias is a low-voltage cascode for that reason. With EN low the pin is held near 0.75 V by a diode to VSS.

EN can be high while VDD ramps, or rise later. OUT stays low while EN is low and for the wake time after EN rises, so the flip-flop sees either correct data or a steady low. The receiver draws at most 0.22 µA from VDD with EN low at the four corners, but more at high temperature and fast devices (3.2 to 5.7 µA at ff, 105 °C and 1.62 V in the crossing runs on the schematic of commit 9f1618a, see Corner crossings).

Place the flip-flop next to the macro. OUT was characterised with one D pin and 20 fF of wire.

A testbench of the macro needs the kit's ngspice behaviour, `set ngbehavior=hsa` as the kit's `spinit` sets it. Without it ngspice finds no model bin for the 64-finger p-pair and the 120-finger rail capacitor.

For digital simulation, use `model/lvds_rx_model.sv` with the table of the corner that you simulate. `doc/model.md` describes its pins, equations and table.
