# fusil-lane

fusil-lane is an LVDS receiver hard macro for the SkyWater SKY130 process at 1.8 V. It receives 600 Mb/s data of 200 mV differential amplitude from a 10 cm lossy line and delivers CMOS data to the D pin of a `sky130_fd_sc_hd__dfxtp_1` flip-flop. The input common mode can be anywhere from 0.25 to 1.45 V. A complementary folded preamplifier keeps at least one input pair conducting across that range, so that the delay stays nearly flat where a single-pair receiver slows down near the rails.

In this release every analog block is on transistors, and the core (rx_preamp and rx_stage2) is drawn in Magic. The benches of the sign-off simulate the extracted core together with the schematics of the other blocks.

```
 RXP, RXN ──> rx_term ──> rx_preamp ══ PP, PN ══> rx_stage2 ── S2 ──> rx_outbuf ── OUT ──> flip-flop D
              2 × 50 Ω     n-pair and p-pair        self-biased          NAND with READY,
              decoupled    folded cascode, CMFB     differential to      inverter
              centre tap                            single-ended
 IBIAS ─────> rx_bias ── VBN, VBP, VCN, VCP ──> rx_preamp
              cascoded mirror, RC-filtered gate, wake pulse
                      └── READY ──> NAND gate of rx_outbuf
 VDD ───────> rx_rail ── VDDL ──> rx_stage2, rx_outbuf
              500 Ω and 48 pF filter
 EN ────────> rx_bias, rx_stage2
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RXP, RXN | input | Line inputs, terminated on chip by 100 Ω with a decoupled centre tap |
| IBIAS | input | Reference current, 20 µA flowing into the pin |
| EN | input | Enable, CMOS level. When EN is low, every bias current is off, IBIAS is sunk to VSS through a diode and OUT is held low. After EN rises, OUT stays low until the wake pulse of rx_bias has ended |
| OUT | output | CMOS data for one `sky130_fd_sc_hd__dfxtp_1` D pin and its wire |
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the whole macro |

The subcircuit is `.subckt lvds_rx RXP RXN IBIAS EN OUT VDD VSS` in `spice/lvds_rx.spice`.

## Results

The figures below are on the specification's four corners: tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C), ss_hot (1.62 V, 105 °C) and ff_cold (1.98 V, −40 °C). They are from the whole `signoff run signoff/lvds_rx.toml` of the CI run of commit 1ab8c7a on a clean clone, which simulates the drawn rx_preamp and rx_stage2 from their merged extraction (`make merged`) and the other blocks from their schematics. The model column is from the `model` bench of the same run, which compares the model with the extracted core. The schematic of this release was not run through the whole grid. `link` and `offset` run at input common modes of 0.25, 0.85 and 1.45 V.

`link` always carries the supply ripple, a 50 MHz trapezoid of 100 mV with 1 ns edges on VDD through 1 Ω. A supply's ripple runs free against the data, so every phase of it against the pattern is an operating condition. `link` starts the ripple with the pattern unless `ripple_delay_ns` delays it, and the project row `jitter_ripple_phase` runs it at eight delays, 0 to 17.5 ns in 2.5 ns steps, at ss_cold and ss_hot. The jitter at those corners is given as the worst over the eight phases. At tt and ff_cold it is taken at the phase of the locked rows only.

| Row | Limit | Extracted core | Worst point | Model | Status |
| --- | --- | --- | --- | --- | --- |
| receive_typical, PRBS7 at 600 Mb/s and 200 mV, tt | 0 bits | 0 bits | every common mode | | met |
| receive, the same at every corner | 0 bits | 0 bits | every corner and common mode | | met |
| delay | ≤ 1200 ps | 966 ps | ss_hot, 1.45 V | 978 ps (ss_hot, table) | met |
| delay_cm_variation, 21 common modes | ≤ 300 ps | 137 ps | ss_hot | | met |
| pulse_width_distortion | ≤ 150 ps | 35 ps | ss_cold, 1.45 V | | met |
| jitter, with ripple, phase of the locked rows | ≤ 150 ps | 115 ps | ss_hot, 1.45 V | | met |
| jitter_ripple_phase, eight phases of the ripple at ss_cold and ss_hot (project row) | ≤ 150 ps | 117 ps | ss_hot, 1.45 V, ripple 2.5 ns late | | met |
| offset_sigma, 30 mismatch samples | ≤ 7 mV | 5.49 mV | ss_hot, 1.45 V | | met |
| power at tt | ≤ 5.5 mW | 3.54 mW | 0.25 V | | met |
| startup, worst of the four cases | ≤ 1000 ns | 365 ns | ss_hot, 1.45 V | | met |
| stability, least loop margin | ≥ 45° | 51.2° | ff_cold, 0.85 V | | met |
| model_delay, model against the extracted core | ≤ 60 ps | | | 25.5 ps (ff_cold) | met |
| receive_800, 800 Mb/s and 100 mV (stretch) | 0 bits | 0 bits | every corner and common mode | | met |
| jitter_stretch (stretch) | ≤ 80 ps | 115 ps | ss_hot, 1.45 V | | missed, gates nothing |
| jitter_handover, ss_cold from 0.60 to 1.15 V (project row) | ≤ 150 ps | 113 ps | ss_cold, 1.15 V | | met |
| jitter_mismatch, 10 samples at ss_cold and 0.35 V (project row) | ≤ 150 ps | 177 ps | sample 5 (2 of 10 over) | | pending |
| ibias_disabled_margin, VDD less IBIAS with EN low (project row) | ≥ 500 mV | 845 mV | ss_cold | | met |
| idd_disabled, supply current with EN low (project row) | ≤ 2 µA | 0.23 µA | ss_hot, 0.25 V | | met |
| first_edge_delay, after 500 ns of static input (project row) | ≤ 1200 ps | 818 ps | ss_hot, 1.45 V | | met |
| model_tpd, the model's largest table delay (project row) | ≤ 1200 ps | | | 978 ps (ss_hot) | met |
| rail_area, device area of rx_rail (project row) | ≤ 5000 µm² | 4841 µm² | | | met |

The project's jitter-margin targets hold the receiver inside the specification's limits. Each is a row of `signoff/lvds_rx.toml`, and those still missed stand in `signoff/pending`.

| Target row | Target | Extracted core | Worst point | Status |
| --- | --- | --- | --- | --- |
| jitter_margin, the 12 link points | ≤ 120 ps | 115 ps | ss_hot, 1.45 V | met |
| jitter_handover_margin, ss_cold from 0.60 to 1.15 V | ≤ 120 ps | 113 ps | ss_cold, 1.15 V | met |
| jitter_mismatch_margin, 10 samples at ss_cold and 0.35 V | ≤ 130 ps | 177 ps | sample 5 (3 of 10 over) | pending |
| jitter_nominal_low_cm, ss_cold and 0.35 V | ≤ 85 ps | 100 ps | | pending |
| delay_margin | ≤ 800 ps | 966 ps | ss_hot, 1.45 V (6 of 12 over) | pending |
| pwd_margin | ≤ 40 ps | 35 ps | ss_cold, 1.45 V | met |
| offset_margin, 30 samples | ≤ 3.5 mV | 5.49 mV | ss_hot, 1.45 V (7 of 12 over) | pending |
| power_margin at tt | ≤ 2.5 mW | 3.54 mW | 0.25 V | pending |
| stability_margin, vid = 0 | ≥ 55° | 51.2° | ff_cold (3 of 12 under) | pending |
| stability_differential, vid = ±200 mV | ≥ 55° | 56.6° | ff_cold, 0.25 V, +200 mV | met |

The redrawn core of this release writes its devices in another order, so every mismatch sample is drawn afresh, and the samples cannot be compared one by one with those of the last release. In the new draw, sample 5 carries −13.4 mV of offset at ss_cold and 0.25 V, 6.1 mV of it from one fold sink, and misses `jitter_mismatch` with 177 ps at 0.35 V. The same sample gives the same figure with the current switch of this release held off (failure note "Jitter at other phases of the supply ripple"), so that row stands in `signoff/pending` with the fold devices' offset.

The block rows of the core configuration (`signoff run signoff/lvds_rx_core.toml`, extracted, at tt, ss_cold and ff_cold, same CI run) give a least preamplifier gain of 4.53 to 4.78 (at least 4, met), a delay of rx_stage2 of 103 to 278 ps (at most 150 ps, missed at tt and ss_cold) and a difference of its rising and falling delays of 5 to 58 ps (at most 15 ps, missed), both listed in `signoff/pending`. rx_stage2's rise is set to trail its fall by about the skew of rx_outbuf, so that OUT keeps at most 35 ps of pulse-width distortion.

The CI run of commit 1ab8c7a on a clean clone with an empty HOME ended SIGNOFF OPEN for both configurations, with every open item in `signoff/pending`.

## Running the receiver

You need ngspice, xschem, Magic (the layout), KLayout's Python module (only for the layout pictures), the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest, numpy and matplotlib (the plot and its test), and the `signoff` tool described below.

The main job runs the `link` bench at tt with a common mode of 0.85 V and plots OUT against the differential input at the pins into `doc/link_tt.png`:

```
make link
```

The run folder is `build/link/spec/link/`. It holds the deck, the ngspice log and the figures that `tools/rxmeasure.py` printed. The run takes about one CPU minute on the merged extraction of the core. `signoff sim` judges the rows of the point as it runs and exits with 1 when one of them misses (power_margin does at tt), which the target reports and does not stop at.

![link bench at tt](doc/link_tt.png)

To run the unit tests and then the whole sign-off:

```
make test
```

This netlists the leaf cells into `build/cells/`, draws the core into `build/layout/`, runs `python3 -m pytest -q tests` and the model's testbench, and then `signoff run` on `signoff/lvds_rx_core.toml` (under a minute) and `signoff/lvds_rx.toml` (about 20 minutes on 8 cores, see the CPU table below).

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs every bench of `signoff/lvds_rx.toml` at every corner of the specification, compares the figures with the specification's locked limits, applies the planted faults and prints a verdict on its last line. Only SIGNOFF PASS on that last line means that the receiver is signed off.

The present verdict is SIGNOFF OPEN. Every item that fails stands in `signoff/pending`, with its reason, and CI prints that list. The open items are:

| Item | Reason |
|---|---|
| jitter_mismatch, jitter_mismatch_margin, jitter_nominal_low_cm | ten mismatch samples at ss_cold and 0.35 V reach 177.4 ps against 150 ps and the 130 ps target, set by the fold devices' offset, and the nominal run 100.4 ps against 85 ps |
| delay_margin | the delay reaches 966 ps at ss_hot against the 800 ps target |
| offset_margin, power_margin, stability_margin | the present preamplifier gives up to 5.5 mV of offset sigma, 3.54 mW at tt and 51.2° of common-mode loop margin against 3.5 mV, 2.5 mW and 55° |
| lvds_rx_core:spec:stage2_delay, stage2_skew | the extracted rx_stage2 is slower than the plan's 150 ps, and its rise is set to trail its fall by about the skew of rx_outbuf |
| preamp_run_length, preamp_cascode_window, preamp_gain_ss_hot | the preamplifier's run-length memory, its cascode window at ss_hot and its gain at ss_hot, each with a redesign on record that missed other rows |
| crossing_* | five misses at the corner crossings, among them the self-bias loop of rx_stage2 at vid 0 (see Corner crossings) |

## Blocks

Each leaf cell is an xschem schematic under `cells/`, drawn with its wiring: rails at the top and bottom, pairs and mirrors mirrored about the centre, and pins at the edges. The reason for each size stands beside the device. The device tables of rx_preamp and rx_stage2 in `layout/core.tcl` must follow their schematics, which LVS checks. `make netlists` turns the schematics into SPICE, `make svg` renders them into `build/svg/`, and `make schematic-images` makes the pictures of rx_preamp and rx_stage2 in `doc/images/`.

| Cell | Function | Area |
|---|---|---|
| rx_term | Two `res_generic_po` of 50 Ω to a centre tap, decoupled to VSS by a MIM capacitor | about 1,000 µm², estimated (900 µm² of MIM) |
| rx_bias | NMOS mirror of IBIAS with a low-voltage cascode, an RC-filtered gate node that EN low isolates, a wake pulse that bypasses the filter after EN rises, and the gate voltages VBN, VBP, VCN and VCP. The key VSW of the current switch sits a 9 µA sink's drop across a 52 kΩ poly resistor under VDD at DC, held against the ripple by 1 pF to VSS. A diode takes IBIAS to VSS while EN is low. READY rises when EN is high and the wake pulse has ended. With EN high the pin sits at 1.07 to 1.16 V | about 2,600 µm², estimated (1,810 µm² of devices, mostly the filter, timer and key MIMs) |
| rx_preamp | nfet_01v8_lvt pair on a 240 µA tail and pfet_01v8_lvt pair (256 µm by 0.35 µm, well on its source) on a 300 µA tail, folded into 800 µA folding sources and one cascoded load of 2.4 kΩ poly resistors. The midpoint of the loads drives the fold sinks as common-mode feedback, and 34 fF MIM capacitors across the loads keep that loop's margin. The cascode gates VCN and VCP come from replicas of the cascodes. The current switch MSW (64 µm by 0.35 µm, in the p pair's well) takes the p tail to VSS once PT rises past VSW plus its Vsg, so that a starved tail at the top of the common mode never feeds the pair a current that follows the supply | 6,017 µm², drawn |
| rx_stage2 | Self-biased complementary differential stage of lvt devices, single-ended output S2. A 70 kΩ poly resistor from S2 back to the self-bias node keeps that node from running to a rail within a bit, which evens the edges over the common mode | 2,719 µm², drawn |
| rx_outbuf | NAND gate with READY and an inverter, both on VDDL, that drive the flip-flop | about 20 µm², estimated as two standard-cell gates |
| rx_rail | Poly resistor of about 500 Ω and an NMOS gate capacitor of about 48 pF that filter VDD into VDDL, about the same 25 ns as before at a fifth of the area | about 5,000 µm², estimated (4,841 µm² of devices, held by the row `rail_area`) |

## Layout

The two stages of the core, rx_preamp and rx_stage2, are drawn in Magic by `layout/core.tcl`. Every transistor, poly resistor and MIM capacitor comes from the kit's own device generator, and the script only places the generated rows and draws the wires between them at its own coordinates. To build both cells into `build/layout/` (CELL.mag and CELL.gds):

```
make layout
```

Each cell's part of the script begins with its device table, which gives every device's nets, W, L, finger count and placement group, followed by the groups, the floorplan and the trunk columns. A resize is an edit of that table and a rerun. The script stops with an error when a group has no common-centroid order, when a row is too narrow for its straps, or when two nets' straps or trunks would touch.

The layout follows these rules:

- Each placement group is one row of fingers. The input pairs (MN1/MN2, MP1/MP2), the folding sources (MPS1/MPS2) and the fold sinks (MNS1/MNS2) are common-centroid groups of two-finger units, ordered as a palindrome (ABBA ABBA). The halves of rx_stage2 (MNA/MNB, MPA/MPB) are interdigitated the same way.
- A group too long for one row (MP1/MP2, MPS1/MPS2) fills two rows, the second the mirror of the first, so that each device is point-symmetric about the centre of the array.
- The common-centroid groups and the p halves of rx_stage2 end in a dummy finger at both ends. A dummy's gate and diffusion are tied to the stripe next to it, which is the rail for the folding sources and sinks and the tail node for the pairs, so that LVS drops it as a shorted device. The n halves of rx_stage2 have none, because their outer stripes are VB.
- The n devices sit inside a p+ ring on VSS, and the p devices inside an n-well ring on VDD. MP1/MP2 and the current switch MSW have their own n-well and ring on PT. Tap strips across the wide blocks keep every diffusion within the latch-up distance of a tap.
- Source and drain straps run on m2 along each row and gate tracks on m2 above and below it. Vertical m3 trunks join the rows. The matched nets (INP/INN, FP1/FP2, FN1/FN2, PP/PN) have mirrored trunks and rows, and their extracted wiring differs by less than 4%.
- Every port is labelled on m3 in the top cell, in the order of the schematic subcircuit. CMS (rx_preamp) and VB (rx_stage2) carry plain labels, so that the extracted netlist keeps those names.

The wiring costs speed, most of all on OUT of rx_stage2 and on the fold nodes FP and FN. The rules that keep it low, and the extracted figures of the receiver, are in the failure note "Wiring of the drawn core slows the receiver".

The configuration `signoff/lvds_rx_core.toml` (kind analog) checks both cells at tt, ss_cold and ff_cold: DRC in KLayout and Magic, LVS against the netlists of `make netlists`, and capacitance extraction. The fault `tests/faults/mn2_unit_on_fp1.patch` moves one unit of MN2 onto the drain of MN1, which LVS must catch. Its two block rows run the benches `preamp_gain` (least gain over the common mode in 10 mV steps, at least 4) and `stage2_delay` (delay of rx_stage2 from the PP − PN crossing to S2 at half of VDDL, driven by rx_preamp and loaded by rx_outbuf, at most 150 ps) on the extracted cells. The second row is missed and listed in `signoff/pending`. The models configuration `signoff/lvds_rx.toml` gives both cells their `layout` key, so that every bench of the receiver simulates their extraction. The wires between the blocks keep their estimates in `spice/lvds_rx.spice`, each with the length it stands for.

The table is from `signoff run signoff/lvds_rx_core.toml` of this release.

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| rx_stage2 | 2719 µm² | 84 fF | no violation | 8 devices and 6 ports match |
| rx_preamp | 6017 µm² | 953 fF | no violation | 19 devices and 11 ports match |

The pictures below are made by `make layout-images` (`tools/plot_layout.py`, KLayout's Python module).

![rx_stage2 layout](doc/layout_rx_stage2.png) ![rx_preamp layout](doc/layout_rx_preamp.png)

## Benches

| Bench | What it does | Figures |
|---|---|---|
| `benches/link.sp` | PRBS7 from two 50 Ω sources with 150 ps edges over the 10 cm line, flip-flop load. VDD carries a 50 MHz trapezoid of 100 mV with 1 ns edges through 1 Ω, which runs free against the pattern: it starts with the pattern, or `ripple_delay_ns` later. A 32-bit preamble places the flip-flop clock, then one full period of 127 bits is measured | bit_errors, tpd_ps, pwd_ps, jitter_pp_ps, power_mw, vid_pin_mv |
| `benches/cmsweep.sp` | The same source, line and load with a clean supply and a 16-bit pattern at 21 common modes: 0.25, 0.45 and 0.55 to 1.45 V in 50 mV steps | tpd_spread_ps, errors at each point |
| `benches/offset.sp` | DC sweep of the differential input, 0.5 mV steps over ±100 mV and then 10 µV steps over ±1 mV around the crossing | vos_mv |
| `benches/startup.sp` | 50 Mb/s toggle of 200 mV from two 50 Ω sources with 150 ps edges, flip-flop load, 20 µA into IBIAS rising with its own supply, EN from a 200 Ω driver with 1 ns edges. Four cases each end 1.2 µs after their trigger: a 1 µs supply ramp with EN high, EN low for 200 ns, a ramp with EN low and EN raised 1 µs later, and 500 ns of static input at +100 mV before the data resume | wake_ns, the wake of each case, first_edge_ps, ibias_off_v, ibias_off_margin_mv, ibias_on_v, idd_off_ua, vbn_off_mv, vid_pin_mv |
| `benches/stability.py` | Command bench. It copies the netlist that signoff supplies, moves the gates on CMS (the fold sinks) or on VB (the tails of rx_stage2) to a new port, feeds that port from its sense net through 1 GH and from an AC source through 1 F, and keeps a replica of the gate load on the sense net. The macro sits at vcm through 50 Ω, and the sources are scaled from an operating point so that the pins see a DC differential of vid_mv (0 unless the row sets it) | phase_margin_deg, and each loop's margin and unity-gain frequency |
| `benches/preamp_gain.sp` | rx_preamp biased by rx_bias and loaded by rx_stage2, a DC sweep of the common mode in 10 mV steps at ±5 mV of vid | gain_min, gain_max |
| `benches/model.py` | Command bench. At each corner it measures the input offset at 0.25, 0.85 and 1.45 V (and its sigma from three fixed-seed mismatch samples), the delay over the line at 200 mV for runs of one, two and four bits at the 13 common modes from 0.25 to 1.45 V, the delay at 100 and 400 mV and at a supply 50 mV low, held from DC and stepped 5 ns before the edges (which parts the share of the supply sensitivity that acts through the rail filter), the line's step response, the wake time and the rail's time constant from a step of VDD, and writes the model's table. It then runs one PRBS7 period of the `link` pattern with the ripple at the three link common modes on transistors, plays the same pin voltages into the model in Icarus, and compares the mean rising and falling delays | delay_error_ps, model_tpd_ps, offset_sigma_mv, wake_ns |
| `benches/stage2_delay.sp` | rx_preamp driven by a 600 Mb/s 1010 pattern through 50 Ω, rx_stage2 on rx_rail and loaded by rx_outbuf and the flip-flop; mean delay over eight rising and eight falling edges | stage2_tpd_ps, stage2_rise_ps, stage2_fall_ps, stage2_skew_ps |
| `benches/device_area.py` | Command bench. It reads the netlist that signoff supplies and sums W × L (or the MIM and resistor body) of every kit device of rx_rail, with its multipliers | rx_rail_um2 |

The line model `benches/line10cm.sp` (200 pF/m, 500 nH/m, 10 cm, skin loss reaching −3 dB at 1 GHz) is written by `benches/make_line10cm.py`, and `tests/test_line.py` checks its impedance, delay and loss against these values. The PRBS7 stimulus files are written by `benches/make_patterns.py`. `tools/rxmeasure.py` runs after each `link`, `cmsweep` and `startup` run and turns the waveforms into figures, and `benches/stability.py` calls it for the phase margins. When an input edge has no matching output edge it prints no delay or jitter figure, and when the data are missing or garbled it fails.

The wake time of a startup case runs from the end of the supply ramp, from EN crossing half of VDD, or from the first data edge after the idle input, to the first output edge after which every input edge up to the end of the case gets exactly one output edge of its own direction within 1.2 ns, with no other output edge between them. At least 20 such edges must follow, or the case and `wake_ns` print no figure. `wake_ns` is the largest wake time of the four cases. The readings with EN low are means over the last 200 ns before EN rises in the third case, and `ibias_on_v` is the mean over its last 200 ns. `tests/test_startup.py` checks the measurement on synthetic waveforms and runs the deck on the stand-in receiver `tests/cases/startup_stub.sp`.

The CPU time of one run of each bench at ss_cold, on one thread of this machine (an 8-core x86-64 host), against the plan's table. The times were measured on the merged extraction of the drawn core at commit c1cf462, the model's after the offset search of commit ec362c2, which gives the same figures, and the delayed ripple's on the core of commit 1ab8c7a while six model eye runs shared the machine. Each is from `signoff sim signoff/lvds_rx.toml BENCH --corner ss_cold --samples 0 -j 1 --at vcm=0.85` (offset with `--samples 2`, cmsweep and model without `--at`), or from `signoff sim signoff/lvds_rx_core.toml BENCH --corner ss_cold --samples 0 -j 1` for the block benches. At most one other of these runs, and the design runs of other work, shared the machine. A run's time is the span of its files in the run folder, or the user and system time of the command for a command bench.

| Bench | CPU at ss_cold | Plan at tt |
|---|---|---|
| link, 600 Mb/s and 200 mV | 55 s | ≤ 180 s |
| link, 800 Mb/s and 100 mV (stretch row) | 40 s | ≤ 180 s |
| link, ripple 5 ns late (row jitter_ripple_phase) | 64 s | ≤ 180 s |
| cmsweep | 114 s | ≤ 300 s |
| offset, one mismatch sample | 3.5 s | ≤ 5 s |
| startup | 53 s | ≤ 300 s |
| stability, both loops | 2 s | ≤ 20 s |
| model, one corner | 158 s | ≤ 180 s |
| preamp_gain (core configuration) | 5 s | not in the plan |
| stage2_delay (core configuration) | 5 s | not in the plan |

Two benches depend strongly on the corner. An offset sample takes 6.5 s at tt, 3.0 s at ss_hot and 13.4 s at ff_cold, because at tt and ff_cold ngspice needs gmin stepping at nearly every point of the DC sweep, so the samples at tt and ff_cold are over the plan's 5 s. The model bench takes 158 s at tt, 150 s at ss_hot and 182 s at ff_cold (failure note: Model bench offset sweeps slow at tt and ff_cold). A link run at 600 Mb/s takes 51 to 58 s at the other corners, and one at 800 Mb/s 40 to 45 s. cmsweep and startup take the same at ff_cold as at ss_cold to within 2 s.

A whole `signoff run signoff/lvds_rx.toml` is 91 link runs (12 for the rows at 600 Mb/s, 12 for the stretch row at 800 Mb/s, 48 for the eight phases of the ripple at ss_cold and ss_hot, 8 for the handover rows, 10 for the mismatch rows and one nominal run at ss_cold and 0.35 V), 4 cmsweep runs, 360 offset samples, 12 startup runs, 36 stability runs (12 at vid = 0 and 24 at ±200 mV), 4 model runs and one device_area run. Rows that share a bench, a corner and a point share its run. The phase row's runs at 0 ns repeat the 600 Mb/s points of ss_cold and ss_hot, because a row that sets `ripple_delay_ns` makes points of its own. The planted faults add 3 link runs at tt and 4 model runs.

The CI run of commit 1ab8c7a on a clean clone took 26 minutes and 21 seconds of wall time on 8 cores with nothing else on the machine. Its spec rows took 1318 s and the two planted faults 191 s, and the whole `.ci/run` used 189 CPU minutes, of which the 48 runs of the phase row take about 50.

## Design notes

The folder `doc/` holds the design documents:

- Design review: each finding of the reviews of the plan and of the first cut, its fix and the run that covers it.
- Design runs: the preamplifier gain against common mode, the p-pair handover, the fold headroom, the loop steps, and the first cut's second stage against supply and filtered rail.
- Corner crossings: each block's shortest bench at the crossings of the specification's ranges (`make crossings`), misses included.
- rx_bias wake: the wake pulse of rx_bias and its design run.
- A short note for each design failure, with its cause and fix, under `doc/failures/`.
- The failure note "Jitter at other phases of the supply ripple", with the design run `benches/design/ripple_split.py`, which reruns a written `link` deck at chosen delays of the ripple, with the ripple off or kept off rx_preamp and rx_bias or off rx_rail, and measures the jitter and the spread of the PP − PN crossings.
- The redesigned preamplifier that this release does not carry, in the failure note "Redesigned preamplifier with the refitted second stage" and as a patch beside it (`doc/failures/preamp_redesign_attempt.patch`), with the design runs `benches/design/run_length.py` (the PP − PN crossing after runs of one to seven bits) and `benches/design/cascode_window.py` (Vds − Vdsat of every preamplifier device at ±200 mV), which also measure the present preamplifier.

## Integration

A testbench of the macro needs the kit's ngspice behaviour, `set ngbehavior=hsa` as the kit's `spinit` sets it. Without it ngspice finds no model bin for the 64-finger p-pair and the 120-finger rail capacitor, and the kit's multi-finger devices give other currents. The source of IBIAS must keep its 20 µA up to the pin voltage with EN high, which is 1.07 V at tt and 1.16 V at ss_cold, 457 mV below VDD there. With EN low the pin sits near 0.75 V. OUT is low while EN is low and until the wake pulse of rx_bias has ended, 245 to 365 ns after EN rises.

## Model

`model/lvds_rx_model.sv` is a timed real-number SystemVerilog model of the macro with its pins (RXP, RXN, VDD, VSS and IBIAS as `real`, EN and OUT as logic), for the integrator's digital simulation. Its delay is a function of the overdrive, the common mode, the supply and the time since the previous input crossing, it carries the input offset against common mode and the wake time, and OUT is low while EN is low. `doc/model.md` gives its equations, pins and table format.

The model reads its parameters from a table that the `model` bench writes at each corner from simulations of the receiver, with the drawn core extracted. To run the bench at one corner and keep its table in `build/model/CORNER/`:

```
make build/model/tt/model_table.txt
```

`make model-test` runs the model's self-checking testbench in Icarus on a table of known answers, and `make test` runs it too. `make eyes` runs the model on PRBS7 and PRBS15 for 100,000 bits at each corner, with the line's step response and the supply ripple of the `link` bench, and writes `doc/eyes.md` and `doc/images/model_eye.png`. The eyes take about 30 minutes on one core and are not part of CI.

The macro has no synthesised logic. Its only gates are the NAND and inverter of rx_outbuf and the READY gate of rx_bias, built from transistors in their schematics and simulated in every bench, so there is no logic bench, no Icarus reset test of logic and no OpenROAD flow to judge.

## Not built yet

Nothing of the plan is left unbuilt. The rows that are still missed stand in `signoff/pending`.
