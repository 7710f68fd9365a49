# Handover jitter on the extracted core

## What failed

The project row `jitter_handover` runs `link` at ss_cold through the common-mode handover and holds the jitter to 150 ps. With the extracted core of this release, `signoff sim signoff/lvds_rx.toml link --corner ss_cold -j 1 --samples 0 --at vcm=1.15 --at rate_mbps=600 --at vid_mv=200` gives 156.7 ps, and the same command at vcm 0.65 gives 153.3 ps. Both points are over the limit. The 1.15 V point carries 35 ps of pulse-width distortion, with OUT rising later than it falls.

| Point (ss_cold, extracted core) | Jitter | Pulse-width distortion | Rising delay | Falling delay |
| --- | --- | --- | --- | --- |
| vcm 0.65 V | 153.3 ps | 15.9 ps | 794.6 ps | 810.4 ps |
| vcm 1.15 V | 156.7 ps | 35.0 ps | 836.5 ps | 801.5 ps |

## Cause

The `link` deck of the 1.15 V run was rerun with ngspice alone, with PP, PN, S2, the NAND output X of rx_outbuf and VDDL added to the saved vectors. The deck that `signoff run` wrote for vcm 0.85 V at ss_cold on the same commit was rerun the same way. The figures reproduce those of the runs. The table gives the mean time each block adds for a rising and a falling edge of OUT, over the 64 edges of the measured period.

| Block | Rise at 0.85 V | Fall at 0.85 V | Rise at 1.15 V | Fall at 1.15 V |
| --- | --- | --- | --- | --- |
| pins to PP − PN crossing (rx_preamp) | 353 ps | 379 ps | 371 ps | 400 ps |
| PP − PN crossing to S2 (rx_stage2) | 252 ps | 246 ps | 279 ps | 212 ps |
| S2 to X (NAND) | 80 ps | 94 ps | 84 ps | 105 ps |
| X to OUT (inverter) | 102 ps | 85 ps | 103 ps | 85 ps |
| OUT, rise less fall | −17 ps | | +35 ps | |

Rise and fall part in rx_stage2. Its edges are even at 0.85 V and 67 ps apart at 1.15 V, where S2 rises slowly and falls quickly. The preamplifier and the output buffer skew the edges by about the same amount at both common modes. At 1.15 V the p-pair is nearly off at ss_cold, and the preamplifier's output is smaller and slower than at 0.85 V. Each of PP and PN swings 0.81 V instead of 0.93 V, PP − PN crosses at 1.6 to 1.7 V/ns instead of 2.1 to 2.2 V/ns, and the common mode at the crossing is 0.84 V instead of 0.87 V.

A fit of each edge's time against VDD at the input edge and the length of the run before it gives the rest of the jitter. At 1.15 V the PP − PN crossing moves by 0.20 to 0.24 ps/mV of VDD, four times as much as at 0.85 V, because the p-pair's current there follows the supply. OUT rises move by 0.45 ps/mV and falls by 0.2 ps/mV. At 0.85 V the falls carry most of the intersymbol interference. The PP − PN crossing moves by 14 ps per bit of run length before the edge for both directions, and S2 by 39 ps per bit on its falls against 18 ps on its rises.

The pulse-width distortion changes sign across the band, so a change of rx_outbuf that moves every rise against every fall cannot meet the row. At 0.85 V the earliest rise and the earliest fall of OUT are 0.3 ps apart, so each picosecond that such a change takes from the 1.15 V point adds one picosecond at 0.85 V. No attempt changed rx_outbuf for that reason.

## Attempts

Each attempt changed the length of the rail resistor RF in `cells/rx_rail.sch` (W 2 µm, 4.1 µm long for about 100 Ω), so that less ripple reaches rx_stage2 and rx_outbuf. Neither needs a layout change. Each was run with `signoff sim signoff/lvds_rx.toml link --corner ss_cold -j 1 --samples 0 --at vcm=V --at rate_mbps=600 --at vid_mv=200` on the extracted core.

| Attempt | vcm 0.60 V | vcm 0.65 V | vcm 1.15 V |
| --- | --- | --- | --- |
| unchanged design | not run | 153.3 ps (pwd 15.9 ps) | 156.7 ps (pwd 35.0 ps) |
| 1. RF 8.2 µm long, about 200 Ω | not run | not run | 150.9 ps (pwd 33.9 ps, delay 841 ps) |
| 2. RF 16.4 µm long, about 400 Ω | 158.2 ps (pwd 12.6 ps) | 168.3 ps (pwd 22.0 ps) | 147.3 ps (pwd 31.6 ps, delay 851 ps) |

The longer resistor lowers the ripple on the OUT rises at 1.15 V. It also lowers the mean of VDDL by the stage's current times the added resistance, and the delay at 1.15 V grew from 836 to 851 ps, which fits a slower rx_stage2 on the lower rail. VDDL was not saved in these runs. At 0.60 and 0.65 V, where the slow falls set the jitter, attempt 2 is 15 ps worse than the unchanged design. Its run through the rest of the band was stopped there, and no main `link` point or `stability` run was made for either attempt. The design is unchanged.

Both attempts treat the ripple, which is not where the band's two ends part. A fix must make rx_stage2's edges even for the smaller, slower and lower output of the preamplifier at high common mode without slowing its falls at low common mode, for example through the preamplifier's output common mode at high input common mode or the n and p halves of rx_stage2. Both need the device tables of `layout/core.tcl` changed and were not tried.

## Fix

rx_stage2 now carries a 70 kΩ resistor from S2 to its self-bias node and is sized for the output common mode of the preamplifier (failure note: Second-stage edge skew and the rail it needed). With it the handover points at ss_cold read 88.4 to 112.7 ps on the extracted core (`signoff sim signoff/lvds_rx.toml link --corner ss_cold --at vcm=0.6,0.65,0.7,0.75,0.8,0.95,1.05,1.15 --at rate_mbps=600 --at vid_mv=200 --samples 0`, commit 71ff538), and the row `jitter_handover` is met.
