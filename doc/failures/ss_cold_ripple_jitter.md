# Supply ripple turned into jitter at ss_cold

## What failed

The first whole receiver had rx_stage2 and every gate of rx_outbuf on the macro supply VDD. In the `link` bench at ss_cold (1.62 V with the 100 mV, 50 MHz ripple through 1 Ω, trough 1.57 V) the schematic gave 392, 244 and 189 ps of peak-to-peak jitter at vcm 0.25, 0.85 and 1.45 V, against the specification's 150 ps. The pulse-width distortion was 82 to 84 ps at 0.25 and 0.85 V, against the 30 ps budget of the architecture. tt, ss_hot and ff_cold were at 75 to 158 ps of jitter.

## Cause

rx_stage2 is self-biased, so its current and its delay follow its supply. The design run `benches/design/stage2_supply.sp` (ss_cold, DC supplies of 1.57 and 1.67 V) gives 1.15 ps/mV for rx_stage2 and 0.46 ps/mV for rx_outbuf at vcm 0.25 V, where the preamplifier gives its smallest swing. A 100 mV ripple then moves the edge by about 160 ps, which is most of the jitter. The standard-threshold PMOS of the NAND gate in rx_outbuf also rose much slower than its NMOS pulled down at ss_cold, which is most of the pulse-width distortion.

Separate runs at ss_cold and vcm 0.25 V split the jitter by block (old design, `link` bench with one block moved to a clean supply):

| Run | Jitter (ps) |
|---|---|
| whole macro on the rippled supply | 392 |
| rx_preamp and rx_bias on a clean supply, the rest rippled | 372 |
| rx_stage2 and rx_outbuf on a clean supply, the rest rippled | 168 |

So rx_stage2 and rx_outbuf turn most of the ripple into jitter, and the preamplifier adds little.

## Attempts

1. A wider p-pair (W 128 µm) with longer load resistors (L 16 µm), to raise the preamplifier gain at low common mode from 3.1 to 5 and so drive rx_stage2 harder. The jitter stayed at 392 ps, the delay at ss_cold rose to 775 ps and the pulse-width distortion to 104 ps. Reverted.
2. rx_stage2 at twice its width. The jitter rose to 420 ps, because the preamplifier then drives twice the gate load. Reverted.
3. A filtered local rail VDDL (a poly resistor of about 40 Ω and an NMOS gate capacitor of about 190 pF) feeding rx_stage2 and all of rx_outbuf: 236 ps. The output inverter on VDDL also put its switching current into the rail.
4. Attempt 3 with the NAND PMOS widened from 0.84 to 1.68 µm, which evens out the gate's rise and fall at ss_cold: 168 ps.
5. The rail at about 100 Ω and 250 pF (a 25 ns time constant, corner near 6 MHz), with rx_stage2 and the NAND gate on VDDL and the output inverter back on VDD: 133 ps.

## Fix

The design keeps attempt 5: the leaf cell rx_rail (res_generic_po W 2 µm L 4.1 µm, nfet_01v8 gate capacitor of 6250 µm by 4 µm) feeds rx_stage2 and the NAND gate of rx_outbuf, whose PMOS are 1.68 µm wide. The output inverter, which drives the flip-flop, stays on VDD.

The design run `benches/design/rail_ripple.sp` (ss_cold, 1.57 to 1.67 V at 50 MHz, a 300 MHz square wave on the pins) measures 21 mV peak to peak on VDDL for the 99.5 mV on VDD, an attenuation of 4.7, and a mean drop of 2.4 to 2.7 mV across the resistor, at the three common modes. The DC sensitivity of rx_stage2 itself is unchanged (`stage2_supply.sp` on the present design: 1.05, 0.52 and 0.43 ps/mV at 0.25, 0.85 and 1.45 V), so the ripple share is held by the rail's filtering and not by the stage.

## Second round

With the rail, every ss_cold point of the sign-off grid was under 150 ps, but the jitter row was still missed at two places:

- In the handover band at ss_cold. `signoff sim signoff/lvds_rx.toml link --corner ss_cold --at vcm=0.6,0.65,0.7,0.75,0.8,0.85` gave 156, 147, 135, 124, 116 and 111 ps. With `--at ripple=0`, 0.60 V still gave 109 ps and 0.25 V 99 ps, so most of it was intersymbol interference and pulse-width distortion and not ripple.
- At ss_hot and 1.45 V (161 ps, 175 ps after the p-pair was widened for the offset), where OUT rose 78 to 80 ps later than it fell.

The rise and fall of S2 were even at high common mode and uneven at low common mode (`benches/design/stage2_supply.sp`), and the output buffer added a slow rise at every common mode. So the pulse-width distortion moved by about 50 ps across the common mode, and its sign differed between ss_cold and ss_hot. The preamplifier's output common mode, which follows the current of the fold sinks, moved from 0.81 to 0.95 V across the input range, and rx_stage2's edges balance lower than that.

The attempts, each a `link` run at ss_cold and ss_hot at 0.25, 0.60 and 1.45 V:

| Attempt | Worst jitter at ss_cold (ps) | Worst jitter at ss_hot (ps) |
|---|---|---|
| 6. Every device on VBP at 1 µm length and twice the width | 209, and no convergence at 0.25 V | 184 |
| 7. p-pair at 128 µm, then 256 µm (kept for the offset) | 155, 153 | 170, 175 |
| 8. Fold sinks MNS1/2 at 120 µm | 178 | 141 |
| 9. NAND NMOS at 1.26 µm | 184 | 135 |
| 10. Fold sinks at 60 µm and NAND NMOS at 1.26 µm | 114 | 121 |

Attempt 10 is kept. The wider fold sinks run at a lower overdrive, so the output common mode sits at 0.77 to 0.85 V and moves half as much, and rx_stage2's edges come out even (`stage2_supply.sp` at ss_cold and 0.25 V: S2 rises in 236 ps and falls in 239 ps, where it took 246 and 373 ps before). The wider series NMOS of the gate then speeds the OUT rise at every corner.

The sign-off run of this design gives 51 to 121 ps of jitter over the four corners and three common modes, with the worst at ss_hot and 1.45 V. Through the handover at ss_cold (`signoff sim signoff/lvds_rx.toml link --corner ss_cold --at vcm=0.6,0.65,0.7,0.75,0.8,0.95,1.05,1.15 --at rate_mbps=600 --at vid_mv=200`) it is 100 to 125 ps, worst at 0.70 V. That band is kept as the row `jitter_handover` of the project's configuration.
