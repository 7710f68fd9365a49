# lvds_rx model

`model/lvds_rx_model.sv` is a timed real-number model of the receiver for digital simulation. It has the pins of the macro and takes its delays, offset and wake time from a table that the model bench writes for each corner. It runs in Icarus Verilog 13 with `iverilog -g2012`, and its time scale is 1 ns with 1 fs precision.

## Pins

| pin | type | unit | use |
| --- | --- | --- | --- |
| RXP, RXN | input real | V | line inputs |
| VDD, VSS | input real | V | supply, read for the power check and the supply sensitivity |
| IBIAS | input real | A | reference current, carried for pin compatibility only |
| EN | input logic | | enable, an X or Z counts as low |
| OUT | output logic | | receiver output, never X or Z |

## Operation

The model works on the differential input in millivolts, less the input offset at the present common mode:

    vcm = (RXP + RXN) / 2 - VSS
    vd  = 1000 * (RXP - RXN) - offset_mv(vcm)

When vd changes sign, the crossing time tc is interpolated linearly between the previous and the present input value. One lookahead later (tc + lookahead_ps) the model reads the overdrive od = |vd| and places the OUT edge at tc + tpd, with

    tpd = D(od, vcm) + (S(vcm) - R(vcm)) * (VDD - VSS - vdd_v) * 1000
                     + R(vcm) * (VF - vdd_v) * 1000 + M(vcm) * m(gap)

    gap = tc - tc_prev
    m(gap) = 1                                      for gap <= mem_ui_ps
    m(gap) = exp(-(gap - mem_ui_ps) / mem_tau_ps)   for gap > mem_ui_ps

D, S, R and M come from the rise rows when vd goes positive (OUT rising) and from the fall rows otherwise. S and R are in ps/mV, and the supply is read at the first input update after tc. A crossing that vd undoes within the lookahead is dropped together with the crossing that undoes it, so pulses shorter than the lookahead are filtered. OUT edges stay in time order. An edge that its delay would place before the previous edge is moved onto that edge, and the pulse between the two vanishes.

The supply term has two parts, because rx_stage2 and rx_outbuf run from a rail that an RC filter in rx_rail separates from VDD. S is the whole sensitivity to a DC change of the supply. R is the part that acts through the rail, and it sees VF, the supply through a first-order low-pass of time constant rail_tau_ns:

    dVF/dt = (VDD - VSS - VF) / rail_tau_ns

The rest, S − R, acts at once. The model holds the supply constant between its updates and advances VF exactly over each interval, so a supply that changes slowly against the sample step is followed closely. VF starts at the first supply value.

The memory term M(vcm) * m(gap) stands for the receiver's internal nodes, which have not fully swung after a short run, so an edge that follows it closely is faster (M is usually negative). Here tc_prev is the previous crossing that was not dropped, of either direction. Before the first such crossing the gap is infinite and the term is zero.

D is interpolated linearly in vcm between neighbouring columns and held at the first or last column outside the table. Within a column the levels are sorted by overdrive and D is interpolated linearly between them. Above the largest overdrive D is held. Below the smallest overdrive D follows the straight line through the two smallest levels, but never drops below the delay of the smallest level and never rises above twice that delay. With one level D does not depend on the overdrive. The offset, S, R and M are interpolated in vcm in the same way.

OUT is low while EN is low and while VDD − VSS is below 1.0 V. After EN rises with the supply up, OUT stays low for wake_ns and then takes the level of the input, which it follows one delay later from then on. The model starts settled on its first input value.

The input is taken as piecewise linear between its updates, so you must drive RXP and RXN on a step much shorter than the lookahead (10 ps is used in every testbench here). Writing an unchanged value makes no event. A value held for a long time and then changed is therefore taken to ramp over at most one lookahead before the update. Several updates within one time step count as one, so RXP and RXN can be written one after the other.

## Table

The model reads the file named by its parameter `TABLE` at time 0, or the file given with the plusarg `+table=FILE`. Each line holds one key and its values, separated by white space, and `#` starts a comment. Every key below is required. An unknown or repeated key, a missing key, a wrong count of values, a value that is not a number or a file that cannot be read stops the simulation with `$fatal`, and vvp then exits with status 1.

| key | values | meaning |
| --- | --- | --- |
| corner | 1 word | corner name, printed by the testbenches |
| vdd_v | 1 | supply at which the delays were measured (V) |
| wake_ns | 1 | time from EN rising to OUT following |
| lookahead_ps | 1 | time from the crossing to the overdrive reading |
| mem_ui_ps | 1, above 0 | gap at which the memory rows hold, usually one UI |
| mem_tau_ps | 1, above 0 | decay time of the memory beyond mem_ui_ps |
| vcm_v | N, ascending, N from 2 to 16 | common mode of each column (V) |
| od_rise_mv L | N | overdrive of level L of the rising delays |
| rise_ps L | N | rising delay at that overdrive |
| od_fall_mv L | N | overdrive of level L of the falling delays |
| fall_ps L | N | falling delay at that overdrive |
| sens_rise_ps_per_mv | N | change of the rising delay per mV of supply above vdd_v |
| sens_fall_ps_per_mv | N | the same for the falling delay |
| rail_tau_ns | 1, above 0 | time constant of the rail filter |
| rail_rise_ps_per_mv | N | part of sens_rise_ps_per_mv that acts through the rail filter |
| rail_fall_ps_per_mv | N | the same for the falling delay |
| offset_mv | N | input offset used by the model |
| offset_sigma_mv | N | offset spread, carried for the datasheet |
| mem_rise_ps | N | change of a rising delay whose previous crossing came mem_ui_ps earlier, against a settled edge |
| mem_fall_ps | N | the same for the falling delay |

The level L runs from 0 to 3. The number of levels is one more than the largest L present, and every level below it must have all four of its lines. Two levels of a column must not share an overdrive.

## Testbenches

| file | use | run |
| --- | --- | --- |
| `model/tb_lvds_rx_model.sv` | known answers on `tests/cases/model_table.txt`: wake, delays at and between table points, supply sensitivity and its rail filter, offset, filter, memory, EN and power | `make model-test`, part of `make test` |
| `model/tb_replay.sv` | plays the pins of a transistor run into the model and writes its OUT edges | see below |
| `model/tb_eye.sv` | long PRBS through the line's step response, for `tools/eye.py` | `make eyes` |

The replay testbench takes `+table=FILE +pins=FILE +edges=FILE`, and optionally `+step_ps=P` (10 by default). Each line of the pins file holds `t_s vp vn vdd` in seconds and volts, times ascending, and `#` lines are comments. VSS is 0, IBIAS is 20 µA and EN is high from time 0. The first sample is held for a lead of wake_ns + 20 ns, and then every sample is played at the lead plus its time, with straight-line points in between no more than the step apart. The edges file begins with `# lead_s T0` and then holds one line `t_s level` for every OUT change, with t counted from the lead. The run ends with status 1 if a file cannot be read, a line is garbled or OUT is ever X or Z.

The eye testbench takes these plusargs:

| plusarg | default | meaning |
| --- | --- | --- |
| +table=FILE | | model table |
| +line=FILE | | pin differential response to a unit differential step at the source, lines `t_s v`, settling at 1.0 |
| +out=FILE | | run file for `tools/eye.py` |
| +prbs=7 or 15 | 7 | pattern, x^7 + x^6 + 1 or x^15 + x^14 + 1 from all ones |
| +bits=N | 100000 | bits sent |
| +rate_mbps=R | 600 | bit rate |
| +vcm=V | 0.85 | input common mode |
| +vid_mv=V | 200 | settled pin differential |
| +vdd=V | vdd_v of the table | supply centre |
| +ripple_mv=V | 100 | peak-to-peak 50 MHz trapezoid with 1 ns edges on the supply |
| +step_ps=P | 10 | sample step of the pins |
| +wave_ui=N | 200 | UI of pin differential written for the eye picture |

The pin differential is the superposition of the step response at every bit transition, and the source rests at the level of a zero through the wake. The run file holds the settings, the pattern, the stretch of pin differential (`w t_s v`), its zero crossings (`p t_s direction`), the OUT edges (`o t_s level`) and a final `end_s` line.

`make eyes` runs both patterns at tt, ss_cold, ss_hot and ff_cold on the tables `$(EYE_TABLES)/CORNER/model_table.txt` and the line responses `$(EYE_TABLES)/CORNER/line_step.txt`, where `EYE_TABLES` is `build/model` unless you set it. It then writes `doc/eyes.md` and the picture of the run with the smallest eye, `doc/images/model_eye.png`. One 100,000-bit run takes about three minutes on one core, so the eight runs take about half an hour.

## Accuracy

The `model` bench holds the model's mean rising and falling delays to those of the transistors, with the drawn core extracted, on one PRBS7 period of the `link` pattern with the ripple at 0.25, 0.85 and 1.45 V. The largest difference is 21.2 ps at tt, 21.1 ps at ss_cold, 17.8 ps at ss_hot and 25.7 ps at ff_cold (the `model` bench of the CI run of commit 13d1782, extracted core), against the 60 ps of the `model_delay` row.

The model's peak-to-peak jitter under the 50 MHz ripple, from `make eyes` on those tables (PRBS7 at 0.85 V), is 104 ps at tt, 117 ps at ss_cold, 199 ps at ss_hot and 67 ps at ff_cold, against 76, 88, 98 and 68 ps in the `link` bench on the transistors at the same point (tables of the CI run of commit 8192390). The bench splits the supply sensitivity with a step 5 ns before the edges, half the ripple's half-period. The bias of the p sources follows VDD with a time constant of its own, which the model does not carry, so at ss_hot the model is up to 101 ps pessimistic. Treat the model's eyes as a bound.
