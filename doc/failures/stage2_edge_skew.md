# Second-stage edge skew and the rail it needed

## What failed

The design review of the extracted core (E4) found that the rising and falling delays of rx_stage2 part by an amount that follows the input common mode: 257 against 214 ps at ss_hot and 1.45 V, 279 against 212 ps at ss_cold and 1.15 V. The plan holds them within 15 ps of each other at every corner and common mode. rx_stage2 was also the only reason for the 25,008 µm² of rx_rail, against a plan limit of 5,000 µm².

## Design run

`benches/design/stage2_edges.sp` drives rx_stage2 from a stand-in preamplifier output instead of rx_preamp. Each of PP and PN is a source at a fixed common mode through 2.5 kΩ into 100 fF, and swings ±0.35 V with the 600 Mb/s PRBS7 pattern of the `link` bench. With the input capacitance of rx_stage2 (about 17 fF on PP and 44 fF on PN over the whole swing at ss_cold, before the changes below) and the 8 fF of wire, each output settles with about 350 ps. rx_stage2 sits on rx_rail behind 1 Ω with and without the 100 mV, 50 MHz ripple, and drives rx_outbuf, 20 fF and one flip-flop D pin. The deck times all 64 edges of one PRBS7 period from the PP − PN crossing to S2 at half of VDDL and to OUT at half of VDD. `benches/design/stage2_edges.py` runs it at the four corners and prints one line for each common mode and ripple setting. The spreads it prints are the peak-to-peak edge times against the ideal bit clock, rising and falling edges pooled.

```
python3 benches/design/stage2_edges.py --vcm-out 0.9 --vcm-out 0.95 --vcm-out 1.0
python3 benches/design/stage2_edges.py --stage2 build/merged/rx_stage2.spice --vcm-out 0.9 --vcm-out 0.95 --vcm-out 1.0
```

The first line runs the schematic. The second runs the merged extraction of `make netlists layout merged`. The runner copies that netlist without Magic's `**FLOATING` markers, because ngspice in HSPICE mode reads them as parameters. Without `--vcm-out` the deck steps 0.75 to 1.00 V. `--stage2` and `--rail` name other netlists.

## Cause

The rows below are the circuit of commit c1cf462, run with this deck, with the 100 mV ripple on. The schematic rows were made with `ngspice -b -D corner=CORNER benches/design/stage2_edges.sp`, the extracted ones with `python3 benches/design/stage2_edges.py --stage2 build/merged/rx_stage2.spice`. Each figure is the mean S2 rise less the mean S2 fall.

| Corner | 0.80 V | 0.85 V | 0.90 V | 0.95 V | 1.00 V |
|---|---|---|---|---|---|
| tt, schematic | −12.8 ps | −0.7 ps | 3.3 ps | 5.7 ps | 4.1 ps |
| ss_cold, schematic | 71.5 ps | 34.2 ps | −22.2 ps | −81.9 ps | −133.2 ps |
| ss_hot, schematic | 16.5 ps | 22.5 ps | 15.6 ps | −0.2 ps | −27.6 ps |
| ff_cold, schematic | −40.2 ps | −22.9 ps | −13.2 ps | −2.0 ps | 6.7 ps |
| tt, extracted | 5.7 ps | 16.1 ps | 18.0 ps | 16.6 ps | 10.8 ps |
| ss_cold, extracted | 106.0 ps | 52.5 ps | −19.1 ps | −91.1 ps | −153.6 ps |
| ss_hot, extracted | 41.5 ps | 42.6 ps | 29.0 ps | 3.9 ps | −34.6 ps |
| ff_cold, extracted | −28.5 ps | −12.2 ps | −2.5 ps | 7.4 ps | 13.6 ps |

A fixed input common mode removes only part of the problem. At ss_cold the skew moves by 1.2 ps/mV (schematic) and 1.4 ps/mV (extracted) of the PP, PN common mode, so no fixed level within the reach of rx_preamp keeps it within 15 ps once the level moves by 10 mV. The extracted S2 spread at ss_cold reaches 119 to 237 ps at 0.75 and 1.00 V.

The stand-in swings each input far past the point where one device of each half turns off. The bias half (MNA, MPA) then has no path to one rail, and VB runs toward the other until its own tail turns off. The next edge must first pull VB back through the device that has just turned on: MPA at PP low for a falling S2, MNA at PP high for a rising one. At ss_cold, with about 0.4 V of headroom, the overdrive of MPA at PP low changes by roughly an eighth for 50 mV of common mode, so the fall slows quickly as the level rises while the rise speeds up. How far VB has run also depends on how long the bit before lasted, which is the intersymbol interference in the spread.

## Attempts

Every attempt below uses a netlist written by `benches/design/stage2_sizes.py` (3 µm fingers, widths in µm, the unchanged rx_rail of 100 Ω and 250 pF, no ripple), for example:

```
python3 benches/design/stage2_sizes.py build/design/trial.spice --mpt 48 --feedback 70e3 --poly
python3 benches/design/stage2_edges.py --stage2 build/design/trial.spice --vcm-out 0.95 --ripple 0
```

Sizing alone, ss_cold, S2 rise less fall at 0.85, 0.90 and 0.95 V:

| Trial | Change from MNA 6, MPA 18, MNB 6, MPB 18, MNT 12, MPT 36 | 0.85 V | 0.90 V | 0.95 V |
|---|---|---|---|---|
| Present | none | 40.0 ps | −16.3 ps | −76.7 ps |
| A | bias half doubled (MNA 12, MPA 36) | 72.7 ps | 20.9 ps | −40.2 ps |
| B | tails halved (MNT 6, MPT 18) | 85.7 ps | 48.3 ps | −7.0 ps |
| C | tails doubled (MNT 24, MPT 72) | −5.9 ps | −73.1 ps | −136.7 ps |
| D | output half doubled (MNB 12, MPB 36) | 32.3 ps | 1.9 ps | −50.2 ps |

Every sizing moves the skew by 80 to 130 ps over these 100 mV, so sizing shifts the balance point and leaves the slope. The next trials keep VB from running to a rail with resistors, ideal unless marked. RA is placed between the drain of the bias half and VB, and RB between S2 and VB. The first two rows make VB the mean of the two drains.

| Trial at ss_cold, present sizes | 0.85 V | 0.90 V | 0.95 V |
|---|---|---|---|
| RA and RB 50 kΩ | −52.5 ps | 4.3 ps | 60.6 ps |
| RA and RB 20 kΩ | −36.9 ps | 14.1 ps | 66.1 ps |
| RA 10 kΩ, RB 50 kΩ | 43.5 ps | 36.1 ps | 28.3 ps |
| RA 20 kΩ, RB 100 kΩ | 6.7 ps | −12.1 ps | −19.1 ps |
| RB 50 kΩ | 41.7 ps | 40.6 ps | 32.8 ps |
| RB 100 kΩ | 45.5 ps | 26.9 ps | −0.9 ps |

The mean of the two drains reverses the slope, and RB alone at 50 kΩ nearly removes it, with S2 delays of 126 to 179 ps against 175 to 277 ps. RB alone needs only one resistor and leaves the bias half's drain on VB, where the `stability` bench breaks the loop. The trials then sized the halves around RB at all four corners.

| Trial | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| RB 50 kΩ, 0.90 V | 4.7 ps | 40.6 ps | 16.4 ps | −10.5 ps |
| RB 50 kΩ, MPT 48, 0.90 V | −4.6 ps | 24.1 ps | 7.3 ps | −24.5 ps |
| RB 50 kΩ, MPT 72, 0.90 V | −20.8 ps | −1.7 ps | −9.6 ps | −49.4 ps |
| RB 50 kΩ, MPB 24, MPT 72, 0.90 V | −68.9 ps | −16.2 ps | −49.5 ps | −96.6 ps |
| RB 50 kΩ, MNT 18, MPT 72, 0.90 V | −4.8 ps | 2.4 ps | 5.8 ps | −38.6 ps |
| RB 50 kΩ, MPA 12, MPB 24, 0.90 V | −77.3 ps | 1.6 ps | −59.1 ps | −101.6 ps |
| RB 30 kΩ, 0.90 V | 2.1 ps | 45.3 ps | 13.3 ps | −11.9 ps |
| RB 100 kΩ, 0.90 V | 7.2 ps | 26.9 ps | 19.7 ps | −9.4 ps |
| RB 30 kΩ, MNT 18, MPT 72, 0.90 V | −7.2 ps | 21.1 ps | 5.2 ps | −40.1 ps |
| RB 70 kΩ, 0.95 V | 10.9 ps | 17.6 ps | 12.6 ps | 1.5 ps |
| RB 70 kΩ, MNT 18, MPT 72, 0.95 V | 15.2 ps | −37.7 ps | 0.5 ps | −8.0 ps |
| RB 70 kΩ, MNT 24, MPT 72, 0.95 V | 27.5 ps | −39.9 ps | 9.5 ps | 4.1 ps |
| RB 70 kΩ, MNB 7, 0.95 V | 25.0 ps | 24.0 ps | 24.5 ps | 13.9 ps |
| RB 70 kΩ, MPB 16, 0.95 V | 24.4 ps | 24.1 ps | 24.7 ps | 16.2 ps |
| RB 70 kΩ, MPA and MPB 16, 0.95 V | 14.3 ps | 14.3 ps | 13.6 ps | 5.5 ps |
| RB 70 kΩ, MNA and MNB 7, 0.95 V | 9.3 ps | 15.0 ps | 9.8 ps | 1.8 ps |
| RB 70 kΩ, MPB 20, 0.95 V | −2.0 ps | 15.7 ps | 2.0 ps | −12.6 ps |
| RB 70 kΩ, MNB 5, 0.95 V | −7.9 ps | 10.9 ps | −2.5 ps | −21.6 ps |
| RB 70 kΩ, MPB 19.5, 0.95 V | 1.7 ps | 16.9 ps | 5.4 ps | −9.5 ps |
| RB 70 kΩ, MNT 14, MPT 48, 0.95 V | 12.9 ps | −6.5 ps | 8.7 ps | −2.1 ps |
| RB 70 kΩ, MPT 48, 0.95 V | 7.1 ps | −6.2 ps | 4.0 ps | −7.6 ps |
| RB 70 kΩ, MPT 42, 0.95 V | 9.1 ps | 4.6 ps | 8.1 ps | −2.8 ps |
| RB as res_high_po 0.35 × 67 µm, MPT 48, 0.95 V | 7.4 ps | −5.5 ps | 4.4 ps | −7.5 ps |

The spread between the corners comes mostly from the supply. A fixed input level sits above the stage's balance point at 1.62 V and below it at 1.98 V, and the p tail is the knob that moves ss_cold against ff_cold. The output half moves every corner alike. The last row was adopted at commit f4b5bb2 with MPT as 8 fingers of 6 µm. On the extracted core it gave 11.5, −10.3, 3.5 and −1.3 ps at 0.95 V, and with the new rail below 13.4, −14.5, −3.9 and 7.3 ps, too close to the limit at tt and ss_cold. The tails were then trimmed on the new rail (`stage2_sizes.py ... --mnt 10 --mpt 44 --feedback 70e3 --poly`, schematic): 5.4, −1.1, −0.8 and −2.0 ps against 10.0, −8.2, 0.0 and 2.1 ps with MNT 12 and MPT 48.

## Fix

RFB, a res_high_po of 0.35 × 67 µm (about 70 kΩ at tt), feeds S2 back to VB. While S2 rests high it pulls VB up, so the n tail still conducts when the next falling edge arrives, and the reverse holds while S2 rests low. VB therefore no longer runs to a rail within a bit. The stage stays self-biased. MNT is 10 µm and MPT 44 µm, and the halves are unchanged. The design is centred on a PP, PN common mode of 0.95 V, which rx_preamp must hold with a fixed reference.

S2 rise less fall from commit 59a6f85, with the rail below, ripple on (off in parentheses):

| Corner | Schematic 0.90 V | Schematic 0.95 V | Schematic 1.00 V | Extracted 0.90 V | Extracted 0.95 V | Extracted 1.00 V |
|---|---|---|---|---|---|---|
| tt | −7.2 ps | −1.2 (−1.0) ps | −0.7 ps | 6.8 ps | 8.8 (9.0) ps | 5.3 ps |
| ss_cold | 15.5 ps | −5.5 (−5.2) ps | −21.8 ps | 25.0 ps | −8.2 (−7.9) ps | −34.0 ps |
| ss_hot | 0.0 ps | −8.9 (−8.7) ps | −26.9 ps | 12.3 ps | −4.4 (−4.2) ps | −31.2 ps |
| ff_cold | −20.5 ps | −6.9 (−6.6) ps | 2.7 ps | −8.8 ps | 2.3 (2.6) ps | 8.6 ps |

At 0.95 V every corner is within 9 ps on both netlists. The slope at ss_cold is 0.4 ps/mV (schematic) and 0.6 ps/mV (extracted), less than half of what it was. The limit therefore holds from about 0.92 to 0.96 V on both netlists, and not over ±50 mV. The extracted delays at 0.95 V are 150.5 and 141.7 ps at tt, 278.1 and 286.3 ps at ss_cold, 221.1 and 225.5 ps at ss_hot and 99.9 and 97.7 ps at ff_cold (rise and fall). The extracted S2 spread at ss_cold and 0.95 V is 49.4 ps with the ripple and 34.1 ps without, against 175.4 and 163.1 ps before. The supply current of rx_stage2 and the gate of rx_outbuf together is 107.3 µA at tt and 0.95 V (extracted), against 102.2 µA before.

RFB is drawn straight, so the cell is 87 µm wide against about 25 µm before. `signoff run signoff/lvds_rx_core.toml` keeps DRC clean and LVS matched for rx_stage2. The self-bias loop of the `stability` bench (`signoff sim signoff/lvds_rx.toml stability --corner CORNER --samples 0`, extracted core) has 68.2° to 76.5° of margin at the four corners and three link common modes.

## Rail

rx_rail is now a res_generic_po of 2 × 20.5 µm (508 Ω at tt) and an nfet_01v8 gate capacitor of 1200/4 µm in 120 fingers (about 48 pF). Its device area is 4,841 µm². The time constant stays near 25 ns, and VDDL carries 0.163 of the 50 MHz ripple against 0.156 before (AC run at tt). At 0.95 V the mean VDDL is 18 mV under VDD at ss_cold (31 µA), 52 mV at tt and 84 mV at ff_cold (schematic). Each rail below was run with the schematic rx_stage2 of commit f4b5bb2 at 0.95 V and ss_cold, with `--rail` naming rx_rail with RF and MC changed as listed. The ripple share is the OUT spread with the ripple less the spread without it.

| rx_rail | VDDL ripple | Mean VDDL | OUT spread, ripple on and off | Ripple share |
|---|---|---|---|---|
| 0.2 µm of resistor, 40 µm² of gate (no filter) | 102.1 mV | 1.619 V | 157.8, 15.3 ps | 142.5 ps |
| 250 Ω, 48 pF | 45.7 mV | 1.610 V | 51.7, 16.0 ps | 35.7 ps |
| 500 Ω, 48 pF (adopted) | 27.3 mV | 1.602 V | 34.3, 16.6 ps | 17.7 ps |
| 100 Ω, 250 pF (before) | 22.2 mV | 1.616 V | 34.3, 15.8 ps | 18.5 ps |

Without the filter the chain moves by 1.4 ps/mV of VDD, so rx_rail is still needed, at its old attenuation. On the extracted core of commit 59a6f85 the ripple share at ss_cold and 0.95 V is 22.1 ps of OUT spread, or 0.22 ps/mV. The data current through 508 Ω moves VDDL by 8 to 11 mV peak to peak at ss_cold and by 28 to 45 mV at ff_cold without ripple. The project row `rail_area` holds the area to 5,000 µm² through the `device_area` bench (`signoff sim signoff/lvds_rx.toml device_area --corner tt` gives 4841 um2).

## With today's preamplifier

rx_preamp still sets its output common mode with its fold sinks, at 0.77 to 0.86 V, below the 0.95 V of this design. `signoff run signoff/lvds_rx_core.toml` on commit 59a6f85 (extracted) gives `stage2_delay` rise and fall of 159.3 and 130.8 ps at tt and 0.85 V, 230.1 and 209.6 ps at ss_cold and 0.85 V, 257.9 and 198.4 ps at ss_cold and 1.45 V, and 102.0 and 98.0 ps at ff_cold and 0.85 V. The row stays open, and the skew there will only close with a preamplifier that holds 0.95 V. The stand-in at 0.80 and 0.85 V on the same extraction, without ripple, gives S2 rise less fall of −8.5 and 2.2 ps at tt, 73.4 and 56.9 ps at ss_cold, 15.8 and 19.5 ps at ss_hot and −33.6 and −19.4 ps at ff_cold (`python3 benches/design/stage2_edges.py --stage2 build/merged/rx_stage2.spice --vcm-out 0.8 --vcm-out 0.85 --ripple 0`).

The `link` bench on the same commit (extracted core, `signoff sim signoff/lvds_rx.toml link --corner CORNER --at vcm=V -j 2 --samples 0`, with `--at rate_mbps=600 --at vid_mv=200` except at ss_cold 0.85 V and ss_hot 1.45 V) receives every bit. At tt and 0.25 V it gives 104.2 ps of jitter, 32.3 ps of pulse-width distortion and 3.53 mW. At ss_cold and 0.85 V it gives 87.4 ps of jitter, 2.0 ps of pulse-width distortion, 795 ps of delay and 2.55 mW, and 145.9 ps of jitter at 800 Mb/s and 100 mV. At ss_hot and 1.45 V it gives 151.7 ps of jitter against the `jitter` row's 150 ps and the 148 ps of the CI run of commit 95375ad, with 15.5 ps of pulse-width distortion and 950 ps of delay. The same point with the old rail of 100 Ω and 250 pF gave 163.3 ps and 27.3 ps, so the smaller rail is not the cause. rx_stage2 is centred on 0.95 V, and today's preamplifier drives it at 0.77 to 0.86 V (failure note: Self-bias loop turned positive at a high output common mode), outside the range it was sized for. That point must be run again once rx_preamp holds its output common mode.

| Corner | Jitter at 0.25, 0.85 and 1.45 V | Pulse-width distortion | Largest delay |
|---|---|---|---|
| tt | 104.2, 71.7, 100.2 ps | 32.3, 0.1, 11.5 ps | 690 ps |
| ss_cold | 95.8, 87.4 ps, and 118.5 ps at 1.15 V | 12.7, 2.0, 17.3 ps (1.15 V) | 837 ps (1.15 V) |
| ss_hot | 116.2, 92.8, 151.7 ps | 29.2, 12.6, 15.5 ps | 950 ps |
| ff_cold | 103.3, 80.1, 87.9 ps | 48.0, 26.6, 32.6 ps | 531 ps |

The ss_cold run at 1.15 V is the worst point of the project row `jitter_handover`, 157 ps in the CI run of commit 95375ad. `startup` at ss_cold (`signoff sim signoff/lvds_rx.toml startup --corner ss_cold --samples 0 -j 2`) gives 355 to 365 ns of start-up and a first edge after the static input of 655 to 761 ps.

## Fit to today's preamplifier

`benches/design/stage2_link.py` places a trial rx_stage2 netlist in the deck of a `link` run that `signoff sim` has written, at any corner and input common mode, and probes PP, PN, S2 and VDDL. It prints the `link` figures of `tools/rxmeasure.py` together with the mean PP, PN common mode, the mean S2 rise and fall delays after each PP − PN crossing, and the edge spreads at the PP − PN crossing and at S2. With the merged extraction of commit 59a6f85 it gives exactly the `link` figures of `signoff sim` at ss_hot and 1.45 V and at ss_cold and 1.15 V.

```
python3 benches/design/stage2_link.py --template build/sim_X/spec/link/ss_hot_vcm_1.45 \
    --stage2 build/merged/rx_stage2.spice --at ss_hot:1.45 --at ss_cold:1.15
```

The runs below use it on commit 59a6f85 (extracted core, ripple on).

| Point | PP, PN common mode | PP − PN spread | S2 rise, fall | S2 spread | Jitter |
|---|---|---|---|---|---|
| tt, 0.25 V | 0.829 V | 87.8 ps | 169.6, 158.3 ps | 80.5 ps | 104.2 ps |
| ss_cold, 1.15 V | 0.825 V | 101.6 ps | 259.6, 209.5 ps | 105.4 ps | 118.5 ps |
| ss_hot, 1.45 V | 0.792 V | 114.9 ps | 258.9, 245.4 ps | 128.0 ps | 151.7 ps |

At ss_hot and 1.45 V the stage's own skew is only 13 ps. Most of the 151.7 ps is already in the PP − PN crossings (95 ps for each edge direction, 115 ps pooled), where the n pair receives alone at 105 °C. rx_stage2 adds 13 ps to the spread and rx_outbuf 24 ps. The gate load of rx_stage2 slows the preamplifier outputs, and MPA and MPB (18 × 0.35 µm each) are most of that load. At ss_cold and 1.15 V the S2 rise trails the fall by 50 ps, which sets 17.3 ps of pulse-width distortion at OUT. On the schematic trials below, the rest of the chain leaves the fall at OUT about 27 ps behind the rise at both points, so S2 should rise about that much later than it falls.

Trials, schematic rx_stage2 from `stage2_sizes.py ... --feedback 70e3 --poly` in the extracted preamplifier's link deck (jitter at ss_hot and 1.45 V, then ss_cold and 1.15 V):

| Trial | ss_hot, 1.45 V | ss_cold, 1.15 V | S2 rise less fall |
|---|---|---|---|
| t0: MNT 10, MPT 44 (commit 59a6f85) | 146.2 ps | 99.6 ps | −1.3, 29.5 ps |
| t1: halves and tails halved | 133.3 ps | 118.5 ps | −3.9, 40.4 ps |
| t2: MPT 60 | 171.6 ps | 115.2 ps | −21.8, 13.0 ps |
| t3: MPA and MPB 12 | 132.3 ps | 91.2 ps | 3.4, 21.0 ps |
| t4: halves and tails at three quarters | 137.0 ps | 98.2 ps | −0.6, 31.3 ps |
| t5: t1 with MPT 18 | 121.3 ps | 133.7 ps | 9.1, 51.6 ps |

Narrower p halves cut the PP − PN spread at ss_hot from 109 to 94 ps (t3). The extraction of t3 (x3) gave 139.8 and 134.2 ps, because its S2 rise at ss_cold trails the fall by 55 ps against 21 ps on the schematic. The tails were then trimmed on that extraction, with the widths of the merged netlist edited:

| Trial, MPA and MPB 12 unless given | ss_hot, 1.45 V | ss_cold, 1.15 V | S2 rise less fall |
|---|---|---|---|
| x3: MNT 10, MPT 44 | 139.8 ps | 134.2 ps | 15.9, 55.3 ps |
| xa: MNT 14, MPT 60 | 145.0 ps | 109.0 ps | 10.2, 31.4 ps |
| xb: MNT 10, MPT 56 | 154.0 ps | 111.5 ps | −2.3, 35.5 ps |
| xd: MNT 20, MPT 60 | 143.3 ps | 110.2 ps | 27.8, 31.0 ps |
| xe: MNT 16, MPT 52 | 141.5 ps | 122.4 ps | 26.4, 43.1 ps |
| xf: MPA and MPB 9, MNT 20, MPT 60 | 143.2 ps | 115.9 ps | 41.0, 24.0 ps |
| xg: MPA and MPB 9, MNT 20, MPT 52 | 152.0 ps | 129.3 ps | 50.4, 36.6 ps |
| xi: MPA and MPB 9, MNT 12, MPT 60 | 140.6 ps | 114.4 ps | 13.7, 25.2 ps |
| xj: MPA and MPB 9, MNT 16, MPT 68 | 140.1 ps | 105.0 ps | 21.5, 13.8 ps |

MPT moves the skew at both points by about −1.6 ps/µm, while MNT moves the ss_hot skew alone by about 3 ps/µm, so the pair sets both. At 9 µm the p halves cut the PP − PN spread at ss_hot to 89 ps, but S2 then adds 30 to 48 ps to it (xf to xj). xj gains only 3 to 5 ps on xd and makes the S2 edges 13 to 40 ps slower, so xd was adopted. MPA and MPB are 12 µm in 4 fingers, MNT 20 µm and MPT 60 µm, and MNA, MNB, RFB and MNE are unchanged. The cell's dummy p fingers now sit on PT.

The stand-in of `stage2_edges.py` at the measured common modes overstates the skew of the adopted extraction. `python3 benches/design/stage2_edges.py --stage2 build/merged/rx_stage2.spice --corner ss_cold --corner ss_hot --vcm-out 0.79 --vcm-out 0.825 --ripple 0.1` gives S2 rise less fall of 75.3 and 54.3 ps at ss_cold and 26.3 and 32.8 ps at ss_hot, against 31.0 ps (ss_cold, 1.15 V) and 27.8 ps (ss_hot, 1.45 V) in the link deck. Its sources swing each input by ±0.35 V through 2.5 kΩ, while rx_preamp swings PP − PN by about 0.68 V at ss_hot and 0.81 V at ss_cold with edges of its own shape, so the link deck was used for the fit.

`signoff sim signoff/lvds_rx.toml link --corner tt,ss_cold,ss_hot,ff_cold --at vcm=0.25,0.85,1.45 --at rate_mbps=600 --at vid_mv=200 -j 2 --samples 0` on the extracted core of these sizes receives every bit:

| Corner | Jitter at 0.25, 0.85 and 1.45 V | Pulse-width distortion | Largest delay |
|---|---|---|---|
| tt | 71.9, 76.1, 91.2 ps | 4.3, 15.1, 2.6 ps | 658 ps |
| ss_cold | 92.9, 87.8, 95.1 ps | 12.7, 12.2, 34.9 ps | 873 ps |
| ss_hot | 89.0, 97.9, 143.7 ps | 11.1, 24.3, 6.1 ps | 924 ps |
| ff_cold | 83.8, 68.1, 78.2 ps | 31.8, 17.2, 25.1 ps | 505 ps |

The power at tt and 0.25 V is 3.52 mW. The handover points at ss_cold (`--corner ss_cold --at vcm=0.6,0.65,0.7,0.75,0.8,0.95,1.05,1.15`, same options) give:

| vcm | 0.60 V | 0.65 V | 0.70 V | 0.75 V | 0.80 V | 0.95 V | 1.05 V | 1.15 V |
|---|---|---|---|---|---|---|---|---|
| Jitter | 102.1 ps | 98.8 ps | 95.4 ps | 92.5 ps | 89.6 ps | 88.4 ps | 94.8 ps | 112.7 ps |
| Pulse-width distortion | 1.2 ps | 9.2 ps | 13.6 ps | 14.6 ps | 13.7 ps | 7.3 ps | 3.3 ps | 20.3 ps |

Every locked and handover point is under 150 ps. ss_hot at 1.45 V, at 143.7 ps, is the only one above the 120 ps aim, and most of it comes from the PP − PN crossings of the preamplifier.

`signoff run signoff/lvds_rx_core.toml` keeps DRC clean and LVS matched for both cells. Its `stage2_delay` row stays open at 156.0 to 165.8 ps at tt, 251.3 to 277.6 ps at ss_cold and 103.1 to 107.9 ps at ff_cold (extracted, vcm 0.25 to 1.45 V), against 159.3 and 230.1 to 257.9 ps before, because the narrower p halves drive S2 more weakly. The `delay` row of the link holds, at 924 ps at most. The cell is 2,719 µm². The self-bias loop of `signoff sim signoff/lvds_rx.toml stability --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2` (extracted core) has 87.3 to 92.3° of margin at tt, 75.1 to 76.7° at ss_cold, 81.5 to 87.9° at ss_hot and 93.7 to 97.1° at ff_cold, and the smallest margin of either loop is that of the preamplifier's common-mode loop, 51.6° at ff_cold. `startup` at ss_cold (`signoff sim signoff/lvds_rx.toml startup --corner ss_cold --samples 0 -j 2`) gives 355 to 365 ns of start-up and a first edge after the static input of 653 to 745 ps.

`signoff sim signoff/lvds_rx.toml link --corner ss_cold --at vcm=0.35 --samples 10 -j 2` (extracted core) gives 97.4 ps of jitter without mismatch and 90.6 to 144.9 ps over the ten fixed-seed samples, with 10.4 to 67.2 ps of pulse-width distortion, against 172 ps before. Every sample receives every bit.

## At the corner crossings

`make crossings` on commit a4ba45b (schematic) found the self-bias loop of this rx_stage2 with −180° of phase at 10 kHz at vid 0 at ff_hot_lv (0.85 and 1.45 V), sf_lv (1.45 V) and ss_hot_res_low (0.25 V), so the `stability` bench gives no margin there. With the stage balanced at vid 0, the feedback through RFB from S2 to VB outweighs the stage's own negative feedback at low frequency, and the stage holds its state like a weak latch. At the four sign-off corners the loop keeps 75° or more, and at ±200 mV it is negative feedback at every crossing. A larger RFB weakens that path at the cost of the skew that it evens, and it was not tried. The item stands in `signoff/pending` as crossing_selfbias_loop.
