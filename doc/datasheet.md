# fusil-lane LVDS receiver

fusil-lane is an LVDS receiver hard macro for SKY130 microcontrollers at 1.8 V. It receives 600 Mb/s data of 200 mV differential amplitude over a 10 cm lossy line and drives the D pin of a `sky130_fd_sc_hd__dfxtp_1` flip-flop with CMOS levels. A complementary folded preamplifier keeps the delay nearly flat over an input common mode of 0.25 to 1.45 V.

## Features

- 600 Mb/s PRBS7 at 200 mV over a 10 cm line with no bit error, over the whole common-mode range, at every corner
- 800 Mb/s at 100 mV received without error (beyond the specification)
- On-chip 100 Ω termination with a decoupled centre tap
- n-pair and p-pair folded into one cascoded load, so that one pair always carries the signal
- Propagation delay under 1.2 ns and pulse-width distortion under 150 ps at every corner, with 100 mV of supply ripple
- Filtered local rail for the second stage and the output gate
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

CHARACTERISTICS

## Plots

PLOTS

## Area

| Cell | Area | Source |
|---|---|---|
| rx_preamp | 5,744 µm² | drawn, `make layout` |
| rx_stage2 | 377 µm² | drawn, `make layout` |
| rx_term | about 1,000 µm² | estimate, 900 µm² of MIM |
| rx_bias | about 2,000 µm² | estimate, 1,250 µm² of devices |
| rx_outbuf | about 20 µm² | estimate, two standard-cell gates |
| rx_rail | about 26,000 µm² | estimate, 25,000 µm² of gate capacitance |

## Integration

Feed IBIAS from a current source that keeps its 20 µA up to the pin voltage with EN high, 1.45 V at tt and 1.56 V at ss_cold. That is only 63 mV below VDD at ss_cold, so a source with more compliance than a simple PMOS mirror is needed there. With EN low the pin is held near 0.75 V by a diode to VSS.

Raise EN after VDD is up. OUT stays low while EN is low and for the wake time after EN rises, so the flip-flop sees either correct data or a steady low. The receiver draws well under a microampere from VDD with EN low.

Place the flip-flop next to the macro. OUT was characterised with one D pin and 20 fF of wire.

A testbench of the macro needs the kit's ngspice behaviour, `set ngbehavior=hsa` as the kit's `spinit` sets it. Without it ngspice finds no model bin for the 64-finger p-pair and the 625-finger rail capacitor.

For digital simulation, use `model/lvds_rx_model.sv` with the table of the corner that you simulate. `doc/model.md` describes its pins, equations and table.
