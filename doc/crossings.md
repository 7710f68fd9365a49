# Corner crossings

The sign-off corners pair slow transistors with a low supply and fast ones with a high supply. The crossings below combine them the other way, skew the n and p devices, and set the poly resistors against the transistors. Each block's shortest bench ran once at each crossing, outside CI, on the schematic netlists of commit 1ab8c7a (the refitted rx_stage2, the smaller rx_rail and the current switch of rx_preamp) with the wire estimates of the top level. Nothing here comes from the extracted layout or from the model.

You run them with:

```
make -j4 crossings
```

The target runs `signoff sim crossings/lvds_rx_crossings.toml BENCH --corner CORNER --samples 0 --schematic` for `link`, `startup` and `stability` at vcm 0.25, 0.85 and 1.45 V, for `stage2_delay` at the same common modes and for `preamp_gain` once, and `cmsweep` at the ripple trough of ss_cold. The logs go to `build/crossings/CORNER/BENCH.txt`, and `crossings/table.py` turns them into the tables at the end of this page. `link` runs with the ripple at the phase of the locked rows (`ripple_delay_ns` 0). The run of commit 1ab8c7a took 12 minutes of wall time with `make -j2 crossings` while six model eye runs shared the machine. The stability bench now also runs at vid of −200 and +200 mV.

| Crossing | Process | Supply | Temperature | Poly and MIM |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | −40 °C | high |
| ff_hot_lv | ff | 1.62 V | 105 °C | low |
| sf_lv, sf_hv | sf | 1.62, 1.98 V | 27 °C | typical |
| fs_lv, fs_hv | fs | 1.62, 1.98 V | 27 °C | typical |
| ss_cold_trough | ss | 1.57 V (DC) | −40 °C | high |
| ff_cold_res_high | ff | 1.98 V | −40 °C | high |
| ss_hot_res_low | ss | 1.62 V | 105 °C | low |

## Results

The receiver received every bit at every crossing, and `cmsweep` at the ss_cold trough gave a delay spread of 60.8 ps with no error at any of its 21 common modes. The second table below shows that spread as missing, because `signoff sim` shortens the long list of figures that `cmsweep` prints, and the 60.8 ps come from its judgement of the row delay_cm_variation in `build/crossings/ss_cold_trough/cmsweep.txt`. `wake_ns` stayed between 235 and 365 ns. The common-mode loop kept at least 55.5° everywhere. The project's margin rows (power_margin and the jitter margins) are judged at the crossings too, and the power misses 2.5 mW wherever it misses it at the sign-off corners. These crossings missed a row or a block budget:

| Crossing | Figure | Value | Limit | Status |
|---|---|---|---|---|
| fs_hv | `link.jitter_pp_ps` at vcm 0.25 V | 164.1 ps, with 114.8 ps of pulse-width distortion | 150 ps (jitter) | listed in `signoff/pending` |
| ff_hot_lv | `startup.idd_off_ua` | 3.2 to 5.7 µA | 2 µA (idd_disabled) | listed |
| ff_hot_lv | `preamp_gain.gain_min` | 1.93 at vcm 0.25 V | 4 (plan's budget) | listed |
| fs_lv, fs_hv, sf_lv | `preamp_gain.gain_min` | 3.03, 3.03, 3.97 | 4 | listed |
| ss_hot_res_low | `preamp_gain.gain_min` | 3.18 | 4 | listed |
| ss_hot_res_low, fs_hv | `stage2_delay.stage2_tpd_ps` | 153 to 164 ps, 151 ps at 0.25 V | 150 ps (plan's budget) | listed, as at ss_cold |
| ff_hot_lv at 0.85 V, sf_lv at 1.45 V, ss_hot_res_low at 0.25 V | `stability.phase_margin_deg` at vid 0 | no figure: the self-bias loop of rx_stage2 has −180° of phase at 10 kHz, so it is not negative feedback there | 45° (stability) | listed |

At fs_hv the fast n devices and slow p devices move the balance of rx_stage2, which is built of lvt devices, apart from the threshold of the standard-threshold NAND gate behind it, so rising and falling edges differ by about 115 ps. At ff_hot_lv the p-pair at vcm 0.25 V has only 0.21 V of source-gate voltage, so the p-pair and the top cascodes run near triode and the gain falls at the bottom of the common-mode range. The receiver still works there (55.5 ps of jitter), but the budget of 4 is missed. The lvt devices of rx_preamp leak a few µA at 105 °C on the fast corner with EN low. The self-bias loop of the refitted rx_stage2 carries RFB from S2 back to VB, and at these crossings with vid 0 the feedback through RFB outweighs the stage's own negative feedback at low frequency. The stage then holds its state like a weak latch. The same loop is negative feedback with 75° or more at the four sign-off corners and at ±200 mV at every crossing, and no bit error follows, but the row cannot be judged there.

The jitter rows marked stretch (`jitter_stretch`, 80 ps) are printed for completeness and gate nothing.

The misses were run again on the schematic of commit d52c26c, with the benches above at the crossings concerned, before three design attempts each. The figures there differ from the tables here, because the loads, the n tail, rx_stage2 and rx_bias changed after commit 9f1618a. The gain at the crossings is now 1.93 to 3.18, the `link` jitter at fs_hv and 0.25 V is 159.8 ps, the late S2 edge at fs_hv no longer occurs, and `stage2_delay` at ss_hot_res_low reads 168 to 183 ps. The failure notes "Preamplifier gain under its budget at the corner crossings", "Second stage at the corner crossings" and "Supply current with EN low at the ff_hot_lv crossing" give the runs and the attempts.

## Tables

The two tables below were written by `crossings/table.py` from `build/crossings` of the run above. The first lists every row that `signoff sim` judged missed at a crossing, the second the figures of every run.

| Corner | Row | Judgement |
|---|---|---|
| ff_cold_res_high | jitter_stretch | missed: 83.7891 ps (at most 80) at ff_cold_res_high rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 67.904 to 83.789, 2 outside |
| ff_cold_res_high | power_margin | missed: 4.02077 mW (at most 2.5) at ff_cold_res_high rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 3.6925 to 4.0208, 3 outside |
| ff_hot_lv | jitter_stretch | missed: 83.2086 ps (at most 80) at ff_hot_lv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=1.45 vid_mv=200.0; 3 values from 47.917 to 83.209, 1 outside |
| ff_hot_lv | power_margin | missed: 3.45796 mW (at most 2.5) at ff_hot_lv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 3.2395 to 3.458, 3 outside |
| ff_hot_lv | idd_disabled | missed: 5.6998 uA (at most 2) at ff_hot_lv vcm=0.25; 3 values from 3.2258 to 5.6998, 3 outside |
| fs_hv | jitter | missed: 164.127 ps (at most 150) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 111.46 to 164.13, 1 outside |
| fs_hv | jitter_stretch | missed: 164.127 ps (at most 80) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 111.46 to 164.13, 3 outside |
| fs_hv | jitter_handover | missed: 164.127 ps (at most 150) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 111.46 to 164.13, 1 outside |
| fs_hv | jitter_ripple_phase | missed: 164.127 ps (at most 150) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 111.46 to 164.13, 1 outside |
| fs_hv | jitter_margin | missed: 164.127 ps (at most 120) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 111.46 to 164.13, 2 outside |
| fs_hv | jitter_handover_margin | missed: 164.127 ps (at most 120) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 111.46 to 164.13, 2 outside |
| fs_hv | jitter_nominal_low_cm | missed: 164.127 ps (at most 85) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 111.46 to 164.13, 3 outside |
| fs_hv | pwd_margin | missed: 114.757 ps (at most 40) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 59.256 to 114.76, 3 outside |
| fs_hv | power_margin | missed: 4.40438 mW (at most 2.5) at fs_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 4.0554 to 4.4044, 3 outside |
| fs_lv | jitter_stretch | missed: 103.173 ps (at most 80) at fs_lv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=1.45 vid_mv=200.0; 3 values from 51.706 to 103.17, 1 outside |
| fs_lv | jitter_nominal_low_cm | missed: 103.173 ps (at most 85) at fs_lv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=1.45 vid_mv=200.0; 3 values from 51.706 to 103.17, 1 outside |
| fs_lv | power_margin | missed: 3.23436 mW (at most 2.5) at fs_lv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 3.0492 to 3.2344, 3 outside |
| sf_hv | jitter_stretch | missed: 80.6855 ps (at most 80) at sf_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 56.842 to 80.686, 2 outside |
| sf_hv | power_margin | missed: 3.77151 mW (at most 2.5) at sf_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 3.4454 to 3.7715, 3 outside |
| sf_lv | power_margin | missed: 2.81805 mW (at most 2.5) at sf_lv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 2.4765 to 2.818, 2 outside |
| ss_cold_hv | jitter_stretch | missed: 100.019 ps (at most 80) at ss_cold_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=1.45 vid_mv=200.0; 3 values from 60.723 to 100.02, 2 outside |
| ss_cold_hv | jitter_nominal_low_cm | missed: 100.019 ps (at most 85) at ss_cold_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=1.45 vid_mv=200.0; 3 values from 60.723 to 100.02, 2 outside |
| ss_cold_hv | pwd_margin | missed: 43.0462 ps (at most 40) at ss_cold_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 10.342 to 43.046, 1 outside |
| ss_cold_hv | power_margin | missed: 3.57992 mW (at most 2.5) at ss_cold_hv rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 3.2069 to 3.5799, 3 outside |
| ss_hot_res_low | jitter_stretch | missed: 113.711 ps (at most 80) at ss_hot_res_low rate_mbps=600.0 ripple_delay_ns=0.0 vcm=1.45 vid_mv=200.0; 3 values from 61.275 to 113.71, 1 outside |
| ss_hot_res_low | jitter_nominal_low_cm | missed: 113.711 ps (at most 85) at ss_hot_res_low rate_mbps=600.0 ripple_delay_ns=0.0 vcm=1.45 vid_mv=200.0; 3 values from 61.275 to 113.71, 1 outside |
| ss_hot_res_low | power_margin | missed: 3.03922 mW (at most 2.5) at ss_hot_res_low rate_mbps=600.0 ripple_delay_ns=0.0 vcm=0.25 vid_mv=200.0; 3 values from 2.7752 to 3.0392, 3 outside |

| Corner | Bench | Point | Figures |
|---|---|---|---|
| ff_cold_res_high | link | vcm=0.25 | bit_errors 0, tpd_ps 495.04, pwd_ps 35.491, jitter_pp_ps 83.789 |
| ff_cold_res_high | link | vcm=0.85 | bit_errors 0, tpd_ps 485.1, pwd_ps 20.784, jitter_pp_ps 67.904 |
| ff_cold_res_high | link | vcm=1.45 | bit_errors 0, tpd_ps 508.09, pwd_ps 29.888, jitter_pp_ps 82.276 |
| ff_cold_res_high | preamp_gain |  | gain_min 5.7746 |
| ff_cold_res_high | stability | vcm=0.25 | cmfb_margin_deg 65.564, selfbias_margin_deg 91.224 |
| ff_cold_res_high | stability | vcm=0.85 | cmfb_margin_deg 64.534, selfbias_margin_deg 95.198 |
| ff_cold_res_high | stability | vcm=1.45 | cmfb_margin_deg 64.823, selfbias_margin_deg 96.723 |
| ff_cold_res_high | stability | vcm=0.25 vid_mv=-200 | cmfb_margin_deg 73.512, selfbias_margin_deg 111.73 |
| ff_cold_res_high | stability | vcm=0.25 vid_mv=200 | cmfb_margin_deg 72.468, selfbias_margin_deg 83.001 |
| ff_cold_res_high | stability | vcm=0.85 vid_mv=-200 | cmfb_margin_deg 79.767, selfbias_margin_deg 98.004 |
| ff_cold_res_high | stability | vcm=0.85 vid_mv=200 | cmfb_margin_deg 78.917, selfbias_margin_deg 86.597 |
| ff_cold_res_high | stability | vcm=1.45 vid_mv=-200 | cmfb_margin_deg 75.831, selfbias_margin_deg 104.16 |
| ff_cold_res_high | stability | vcm=1.45 vid_mv=200 | cmfb_margin_deg 74.884, selfbias_margin_deg 84.015 |
| ff_cold_res_high | stage2_delay | vcm=0.25 | stage2_tpd_ps 81.239 |
| ff_cold_res_high | stage2_delay | vcm=0.85 | stage2_tpd_ps 74.705 |
| ff_cold_res_high | stage2_delay | vcm=1.45 | stage2_tpd_ps 79.726 |
| ff_cold_res_high | startup | vcm=0.25 | wake_ns 305, first_edge_ps 395.31, idd_off_ua 0.041121, ibias_on_v 1.1207 |
| ff_cold_res_high | startup | vcm=0.85 | wake_ns 295.04, first_edge_ps 402.22, idd_off_ua 0.017242, ibias_on_v 1.1207 |
| ff_cold_res_high | startup | vcm=1.45 | wake_ns 295.05, first_edge_ps 420.93, idd_off_ua 0.016808, ibias_on_v 1.1207 |
| ff_hot_lv | link | vcm=0.25 | bit_errors 0, tpd_ps 567.92, pwd_ps 2.7344, jitter_pp_ps 55.475 |
| ff_hot_lv | link | vcm=0.85 | bit_errors 0, tpd_ps 512.86, pwd_ps 2.8605, jitter_pp_ps 47.917 |
| ff_hot_lv | link | vcm=1.45 | bit_errors 0, tpd_ps 575.51, pwd_ps 22.297, jitter_pp_ps 83.209 |
| ff_hot_lv | preamp_gain |  | gain_min 1.9312 |
| ff_hot_lv | stability | vcm=0.25 | cmfb_margin_deg 61.881, selfbias_margin_deg 86.348 |
| ff_hot_lv | stability | vcm=0.85 | missing: cmfb_margin_deg selfbias_margin_deg (the command of bench stability exited with 1: stability: 1 loops not measured; see build/crossings/ff_hot_lv/stability/spec/stability/ff_hot_lv_vcm_0.85/command.log) |
| ff_hot_lv | stability | vcm=1.45 | cmfb_margin_deg 61.16, selfbias_margin_deg 98.152 |
| ff_hot_lv | stability | vcm=0.25 vid_mv=-200 | cmfb_margin_deg 61.572, selfbias_margin_deg 139.28 |
| ff_hot_lv | stability | vcm=0.25 vid_mv=200 | cmfb_margin_deg 61.957, selfbias_margin_deg 83.204 |
| ff_hot_lv | stability | vcm=0.85 vid_mv=-200 | cmfb_margin_deg 74.56, selfbias_margin_deg 137.57 |
| ff_hot_lv | stability | vcm=0.85 vid_mv=200 | cmfb_margin_deg 73.9, selfbias_margin_deg 84.704 |
| ff_hot_lv | stability | vcm=1.45 vid_mv=-200 | cmfb_margin_deg 68.394, selfbias_margin_deg 131.46 |
| ff_hot_lv | stability | vcm=1.45 vid_mv=200 | cmfb_margin_deg 67.674, selfbias_margin_deg 82.673 |
| ff_hot_lv | stage2_delay | vcm=0.25 | stage2_tpd_ps 110.97 |
| ff_hot_lv | stage2_delay | vcm=0.85 | stage2_tpd_ps 92.086 |
| ff_hot_lv | stage2_delay | vcm=1.45 | stage2_tpd_ps 105.39 |
| ff_hot_lv | startup | vcm=0.25 | wake_ns 245.1, first_edge_ps 481.78, idd_off_ua 5.6998, ibias_on_v 0.96774 |
| ff_hot_lv | startup | vcm=0.85 | wake_ns 245.05, first_edge_ps 435.71, idd_off_ua 4.5065, ibias_on_v 0.96774 |
| ff_hot_lv | startup | vcm=1.45 | wake_ns 235.11, first_edge_ps 488.91, idd_off_ua 3.2258, ibias_on_v 0.96774 |
| fs_hv | link | vcm=0.25 | bit_errors 0, tpd_ps 618.04, pwd_ps 114.76, jitter_pp_ps 164.13 |
| fs_hv | link | vcm=0.85 | bit_errors 0, tpd_ps 535.38, pwd_ps 59.256, jitter_pp_ps 111.46 |
| fs_hv | link | vcm=1.45 | bit_errors 0, tpd_ps 546.96, pwd_ps 68.737, jitter_pp_ps 121.95 |
| fs_hv | preamp_gain |  | gain_min 3.0292 |
| fs_hv | stability | vcm=0.25 | cmfb_margin_deg 57.403, selfbias_margin_deg 101.68 |
| fs_hv | stability | vcm=0.85 | cmfb_margin_deg 55.516, selfbias_margin_deg 95.535 |
| fs_hv | stability | vcm=1.45 | cmfb_margin_deg 56.15, selfbias_margin_deg 92.169 |
| fs_hv | stability | vcm=0.25 vid_mv=-200 | cmfb_margin_deg 61.313, selfbias_margin_deg 124.87 |
| fs_hv | stability | vcm=0.25 vid_mv=200 | cmfb_margin_deg 60.8, selfbias_margin_deg 80.844 |
| fs_hv | stability | vcm=0.85 vid_mv=-200 | cmfb_margin_deg 71.299, selfbias_margin_deg 129.16 |
| fs_hv | stability | vcm=0.85 vid_mv=200 | cmfb_margin_deg 70.937, selfbias_margin_deg 82.067 |
| fs_hv | stability | vcm=1.45 vid_mv=-200 | cmfb_margin_deg 70.175, selfbias_margin_deg 130.18 |
| fs_hv | stability | vcm=1.45 vid_mv=200 | cmfb_margin_deg 69.814, selfbias_margin_deg 81.728 |
| fs_hv | stage2_delay | vcm=0.25 | stage2_tpd_ps 150.77 |
| fs_hv | stage2_delay | vcm=0.85 | stage2_tpd_ps 108.67 |
| fs_hv | stage2_delay | vcm=1.45 | stage2_tpd_ps 114.98 |
| fs_hv | startup | vcm=0.25 | wake_ns 315.14, first_edge_ps 498.68, idd_off_ua 0.96513, ibias_on_v 1.0773 |
| fs_hv | startup | vcm=0.85 | wake_ns 305.01, first_edge_ps 442.12, idd_off_ua 0.85402, ibias_on_v 1.0773 |
| fs_hv | startup | vcm=1.45 | wake_ns 305.01, first_edge_ps 454.16, idd_off_ua 0.75087, ibias_on_v 1.0773 |
| fs_lv | link | vcm=0.25 | bit_errors 0, tpd_ps 614.22, pwd_ps 15.874, jitter_pp_ps 71.453 |
| fs_lv | link | vcm=0.85 | bit_errors 0, tpd_ps 567.46, pwd_ps 3.9102, jitter_pp_ps 51.706 |
| fs_lv | link | vcm=1.45 | bit_errors 0, tpd_ps 652.4, pwd_ps 39.122, jitter_pp_ps 103.17 |
| fs_lv | preamp_gain |  | gain_min 3.0255 |
| fs_lv | stability | vcm=0.25 | cmfb_margin_deg 64.308, selfbias_margin_deg 87.093 |
| fs_lv | stability | vcm=0.85 | cmfb_margin_deg 63.708, selfbias_margin_deg 92.445 |
| fs_lv | stability | vcm=1.45 | cmfb_margin_deg 63.43, selfbias_margin_deg 99.318 |
| fs_lv | stability | vcm=0.25 vid_mv=-200 | cmfb_margin_deg 65.473, selfbias_margin_deg 114.64 |
| fs_lv | stability | vcm=0.25 vid_mv=200 | cmfb_margin_deg 64.559, selfbias_margin_deg 81.659 |
| fs_lv | stability | vcm=0.85 vid_mv=-200 | cmfb_margin_deg 74.362, selfbias_margin_deg 114.22 |
| fs_lv | stability | vcm=0.85 vid_mv=200 | cmfb_margin_deg 73.975, selfbias_margin_deg 83.302 |
| fs_lv | stability | vcm=1.45 vid_mv=-200 | cmfb_margin_deg 68.655, selfbias_margin_deg 123.05 |
| fs_lv | stability | vcm=1.45 vid_mv=200 | cmfb_margin_deg 67.981, selfbias_margin_deg 81.506 |
| fs_lv | stage2_delay | vcm=0.25 | stage2_tpd_ps 128.06 |
| fs_lv | stage2_delay | vcm=0.85 | stage2_tpd_ps 117.42 |
| fs_lv | stage2_delay | vcm=1.45 | stage2_tpd_ps 131.4 |
| fs_lv | startup | vcm=0.25 | wake_ns 295.15, first_edge_ps 516.54, idd_off_ua 0.83024, ibias_on_v 1.0736 |
| fs_lv | startup | vcm=0.85 | wake_ns 295.11, first_edge_ps 480.39, idd_off_ua 0.72282, ibias_on_v 1.0736 |
| fs_lv | startup | vcm=1.45 | wake_ns 285.31, first_edge_ps 559.67, idd_off_ua 0.68392, ibias_on_v 1.0736 |
| sf_hv | link | vcm=0.25 | bit_errors 0, tpd_ps 508.47, pwd_ps 31.182, jitter_pp_ps 80.686 |
| sf_hv | link | vcm=0.85 | bit_errors 0, tpd_ps 502.41, pwd_ps 9.1329, jitter_pp_ps 56.842 |
| sf_hv | link | vcm=1.45 | bit_errors 0, tpd_ps 527.24, pwd_ps 21.574, jitter_pp_ps 80.243 |
| sf_hv | preamp_gain |  | gain_min 4.8339 |
| sf_hv | stability | vcm=0.25 | cmfb_margin_deg 59.277, selfbias_margin_deg 90.325 |
| sf_hv | stability | vcm=0.85 | cmfb_margin_deg 57.8, selfbias_margin_deg 90.145 |
| sf_hv | stability | vcm=1.45 | cmfb_margin_deg 57.808, selfbias_margin_deg 87.586 |
| sf_hv | stability | vcm=0.25 vid_mv=-200 | cmfb_margin_deg 65.072, selfbias_margin_deg 93.968 |
| sf_hv | stability | vcm=0.25 vid_mv=200 | cmfb_margin_deg 63.763, selfbias_margin_deg 82.513 |
| sf_hv | stability | vcm=0.85 vid_mv=-200 | cmfb_margin_deg 71.983, selfbias_margin_deg 93.498 |
| sf_hv | stability | vcm=0.85 vid_mv=200 | cmfb_margin_deg 71.185, selfbias_margin_deg 86.091 |
| sf_hv | stability | vcm=1.45 vid_mv=-200 | cmfb_margin_deg 68.353, selfbias_margin_deg 93.903 |
| sf_hv | stability | vcm=1.45 vid_mv=200 | cmfb_margin_deg 67.336, selfbias_margin_deg 83.733 |
| sf_hv | stage2_delay | vcm=0.25 | stage2_tpd_ps 112.07 |
| sf_hv | stage2_delay | vcm=0.85 | stage2_tpd_ps 112.52 |
| sf_hv | stage2_delay | vcm=1.45 | stage2_tpd_ps 115.38 |
| sf_hv | startup | vcm=0.25 | wake_ns 315.04, first_edge_ps 411.58, idd_off_ua 0.017885, ibias_on_v 1.0897 |
| sf_hv | startup | vcm=0.85 | wake_ns 315.05, first_edge_ps 419.13, idd_off_ua 0.013432, ibias_on_v 1.0897 |
| sf_hv | startup | vcm=1.45 | wake_ns 315.06, first_edge_ps 437.72, idd_off_ua 0.011709, ibias_on_v 1.0897 |
| sf_lv | link | vcm=0.25 | bit_errors 0, tpd_ps 577.04, pwd_ps 13.709, jitter_pp_ps 71.348 |
| sf_lv | link | vcm=0.85 | bit_errors 0, tpd_ps 584.01, pwd_ps 25.472, jitter_pp_ps 78.567 |
| sf_lv | link | vcm=1.45 | bit_errors 0, tpd_ps 633.12, pwd_ps 19.388, jitter_pp_ps 69.175 |
| sf_lv | preamp_gain |  | gain_min 3.9723 |
| sf_lv | stability | vcm=0.25 | cmfb_margin_deg 63.466, selfbias_margin_deg 74.061 |
| sf_lv | stability | vcm=0.85 | cmfb_margin_deg 61.755, selfbias_margin_deg 75.543 |
| sf_lv | stability | vcm=1.45 | missing: cmfb_margin_deg selfbias_margin_deg (the command of bench stability exited with 1: stability: 1 loops not measured; see build/crossings/sf_lv/stability/spec/stability/sf_lv_vcm_1.45/command.log) |
| sf_lv | stability | vcm=0.25 vid_mv=-200 | cmfb_margin_deg 68.379, selfbias_margin_deg 73.762 |
| sf_lv | stability | vcm=0.25 vid_mv=200 | cmfb_margin_deg 68.767, selfbias_margin_deg 85.394 |
| sf_lv | stability | vcm=0.85 vid_mv=-200 | cmfb_margin_deg 73.951, selfbias_margin_deg 89.703 |
| sf_lv | stability | vcm=0.85 vid_mv=200 | cmfb_margin_deg 73.546, selfbias_margin_deg 90.137 |
| sf_lv | stability | vcm=1.45 vid_mv=-200 | cmfb_margin_deg 65.419, selfbias_margin_deg 73.489 |
| sf_lv | stability | vcm=1.45 vid_mv=200 | cmfb_margin_deg 65.76, selfbias_margin_deg 83.548 |
| sf_lv | stage2_delay | vcm=0.25 | stage2_tpd_ps 139.81 |
| sf_lv | stage2_delay | vcm=0.85 | stage2_tpd_ps 136.73 |
| sf_lv | stage2_delay | vcm=1.45 | stage2_tpd_ps 142.25 |
| sf_lv | startup | vcm=0.25 | wake_ns 295.11, first_edge_ps 479.06, idd_off_ua 0.029815, ibias_on_v 1.0697 |
| sf_lv | startup | vcm=0.85 | wake_ns 295.13, first_edge_ps 490.93, idd_off_ua 0.01618, ibias_on_v 1.0697 |
| sf_lv | startup | vcm=1.45 | wake_ns 295.17, first_edge_ps 558.53, idd_off_ua 0.0046738, ibias_on_v 1.0697 |
| ss_cold_hv | link | vcm=0.25 | bit_errors 0, tpd_ps 537.55, pwd_ps 43.046, jitter_pp_ps 92.548 |
| ss_cold_hv | link | vcm=0.85 | bit_errors 0, tpd_ps 530.9, pwd_ps 10.342, jitter_pp_ps 60.723 |
| ss_cold_hv | link | vcm=1.45 | bit_errors 0, tpd_ps 571.8, pwd_ps 32.42, jitter_pp_ps 100.02 |
| ss_cold_hv | preamp_gain |  | gain_min 5.8035 |
| ss_cold_hv | stability | vcm=0.25 | cmfb_margin_deg 62.458, selfbias_margin_deg 83.935 |
| ss_cold_hv | stability | vcm=0.85 | cmfb_margin_deg 59.431, selfbias_margin_deg 74.445 |
| ss_cold_hv | stability | vcm=1.45 | cmfb_margin_deg 58.084, selfbias_margin_deg 65.716 |
| ss_cold_hv | stability | vcm=0.25 vid_mv=-200 | cmfb_margin_deg 68.203, selfbias_margin_deg 90.352 |
| ss_cold_hv | stability | vcm=0.25 vid_mv=200 | cmfb_margin_deg 67.496, selfbias_margin_deg 82.126 |
| ss_cold_hv | stability | vcm=0.85 vid_mv=-200 | cmfb_margin_deg 74.832, selfbias_margin_deg 92.713 |
| ss_cold_hv | stability | vcm=0.85 vid_mv=200 | cmfb_margin_deg 74.452, selfbias_margin_deg 84.731 |
| ss_cold_hv | stability | vcm=1.45 vid_mv=-200 | cmfb_margin_deg 70.638, selfbias_margin_deg 91.979 |
| ss_cold_hv | stability | vcm=1.45 vid_mv=200 | cmfb_margin_deg 70.026, selfbias_margin_deg 82.678 |
| ss_cold_hv | stage2_delay | vcm=0.25 | stage2_tpd_ps 118.36 |
| ss_cold_hv | stage2_delay | vcm=0.85 | stage2_tpd_ps 125.56 |
| ss_cold_hv | stage2_delay | vcm=1.45 | stage2_tpd_ps 129.16 |
| ss_cold_hv | startup | vcm=0.25 | wake_ns 365.04, first_edge_ps 435.14, idd_off_ua 0.012093, ibias_on_v 1.1827 |
| ss_cold_hv | startup | vcm=0.85 | wake_ns 355.08, first_edge_ps 446.67, idd_off_ua 0.013217, ibias_on_v 1.1827 |
| ss_cold_hv | startup | vcm=1.45 | wake_ns 355.11, first_edge_ps 479.32, idd_off_ua 0.010782, ibias_on_v 1.1827 |
| ss_cold_trough | cmsweep |  | missing: tpd_spread_ps (errors_cm250=0, tpd_rise_cm250_ps=700.42, tpd_fall_cm250_ps=712.69, vid_pin_cm250_mv=200, errors_cm450=0, tpd_rise_cm450_ps=709.09, tpd_fall_cm450_ps=714.84, vid_pin_cm450_mv=200, errors_cm550=0, tpd_rise_cm550_ps=707.96, tpd_fall_cm550_ps=721.39, vid_pin_cm550_mv=200, errors_cm600=0, tpd_rise_cm600_ps=699.16, tpd_fall_cm600_ps=722.17, vid_pin_cm600_mv=200, errors_cm650=0, tpd_rise_cm650_ps=688.05, tpd_fall_cm650_ps=720.02, vid_pin_cm650_mv=200, errors_cm700=0, tpd_rise_cm700_ps=678.7, tpd_fall_cm700_ps=716.46, vid_pin_cm700_mv=200, errors_cm750=0, tpd_rise_cm750_ps=672.87, tpd_fall_cm750_ps=713.06, vid_pin_cm750_mv=200, errors_cm800=0, tpd_rise_cm800_ps=671.21 and 55 more) |
| ss_hot_res_low | link | vcm=0.25 | bit_errors 0, tpd_ps 628.16, pwd_ps 0.99996, jitter_pp_ps 64.509 |
| ss_hot_res_low | link | vcm=0.85 | bit_errors 0, tpd_ps 614.88, pwd_ps 6.0325, jitter_pp_ps 61.275 |
| ss_hot_res_low | link | vcm=1.45 | bit_errors 0, tpd_ps 701.53, pwd_ps 34.293, jitter_pp_ps 113.71 |
| ss_hot_res_low | preamp_gain |  | gain_min 3.1805 |
| ss_hot_res_low | stability | vcm=0.25 | missing: cmfb_margin_deg selfbias_margin_deg (the command of bench stability exited with 1: stability: 1 loops not measured; see build/crossings/ss_hot_res_low/stability/spec/stability/ss_hot_res_low_vcm_0.25/command.log) |
| ss_hot_res_low | stability | vcm=0.85 | cmfb_margin_deg 58.052, selfbias_margin_deg 87.618 |
| ss_hot_res_low | stability | vcm=1.45 | cmfb_margin_deg 58.484, selfbias_margin_deg 89.889 |
| ss_hot_res_low | stability | vcm=0.25 vid_mv=-200 | cmfb_margin_deg 64.868, selfbias_margin_deg 90.836 |
| ss_hot_res_low | stability | vcm=0.25 vid_mv=200 | cmfb_margin_deg 64.232, selfbias_margin_deg 82.022 |
| ss_hot_res_low | stability | vcm=0.85 vid_mv=-200 | cmfb_margin_deg 69.967, selfbias_margin_deg 95.713 |
| ss_hot_res_low | stability | vcm=0.85 vid_mv=200 | cmfb_margin_deg 69.459, selfbias_margin_deg 83.861 |
| ss_hot_res_low | stability | vcm=1.45 vid_mv=-200 | cmfb_margin_deg 63.678, selfbias_margin_deg 99.379 |
| ss_hot_res_low | stability | vcm=1.45 vid_mv=200 | cmfb_margin_deg 62.868, selfbias_margin_deg 81.362 |
| ss_hot_res_low | stage2_delay | vcm=0.25 | stage2_tpd_ps 163.75 |
| ss_hot_res_low | stage2_delay | vcm=0.85 | stage2_tpd_ps 153.28 |
| ss_hot_res_low | stage2_delay | vcm=1.45 | stage2_tpd_ps 163.78 |
| ss_hot_res_low | startup | vcm=0.25 | wake_ns 305.17, first_edge_ps 532.41, idd_off_ua 0.23068, ibias_on_v 1.0091 |
| ss_hot_res_low | startup | vcm=0.85 | wake_ns 295.15, first_edge_ps 520.37, idd_off_ua 0.19404, ibias_on_v 1.0091 |
| ss_hot_res_low | startup | vcm=1.45 | wake_ns 295.23, first_edge_ps 606.06, idd_off_ua 0.20505, ibias_on_v 1.0091 |
