# Corner crossings

The sign-off corners pair slow transistors with a low supply and fast ones with a high supply. The crossings below combine them the other way, skew the n and p devices, and set the poly resistors against the transistors. Each block's shortest bench ran once at each crossing, outside CI, on the schematic netlists of commit 9f1618a with the wire estimates of the top level. Nothing here comes from the extracted layout or from the model.

You run them with:

```
make -j4 crossings
```

The target runs `signoff sim crossings/lvds_rx_crossings.toml BENCH --corner CORNER --samples 0 --schematic` for `link`, `startup` and `stability` at vcm 0.25, 0.85 and 1.45 V, for `stage2_delay` at the same common modes and for `preamp_gain` once, and `cmsweep` at the ripple trough of ss_cold. The logs go to `build/crossings/CORNER/BENCH.txt`, and `crossings/table.py` turns them into the tables at the end of this page. The whole run took 6 minutes of wall time and 41 CPU minutes on 8 cores.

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

The receiver received every bit at every crossing, and `cmsweep` at the ss_cold trough gave a delay spread of 68.8 ps with no error at any of its 21 common modes. The stability bench gave at least 57.3° for both loops everywhere, and `wake_ns` stayed between 245 and 365 ns. These crossings missed a row or a block budget:

| Crossing | Figure | Value | Limit | Status |
|---|---|---|---|---|
| fs_hv | `link.jitter_pp_ps` at vcm 0.25 V | 158.5 ps, with 105 ps of pulse-width distortion | 150 ps (jitter) | listed in `signoff/pending` |
| ff_hot_lv | `startup.idd_off_ua` | 3.2 to 5.7 µA | 2 µA (idd_disabled) | listed |
| ff_hot_lv | `preamp_gain.gain_min` | 2.10 at vcm 0.25 V | 4 (plan's budget) | listed |
| fs_lv, fs_hv | `preamp_gain.gain_min` | 3.34, 3.37 | 4 | listed |
| ss_hot_res_low | `preamp_gain.gain_min` | 3.58 | 4 | listed |
| ss_hot_res_low | `stage2_delay.stage2_tpd_ps` | 165 to 184 ps | 150 ps (plan's budget) | listed, as at ss_cold |
| fs_hv | `stage2_delay` at vcm 0.85 V | no figure: an S2 edge came later than one unit interval | | listed |

At fs_hv the fast n devices and slow p devices move the balance of rx_stage2, which is built of lvt devices, apart from the threshold of the standard-threshold NAND gate behind it, so rising and falling edges differ by about 100 ps. At ff_hot_lv the p-pair at vcm 0.25 V has only 0.21 V of source-gate voltage, its source sits at 0.46 V and the fold node at 0.36 V, so the p-pair and the top cascodes run near triode and the gain falls at the bottom of the common-mode range. The receiver still works there (97.9 ps of jitter), but the budget of 4 is missed. The lvt devices of rx_preamp leak a few µA at 105 °C on the fast corner with EN low. A trial with VCN lifted by 0.2 V instead of 0.3 V raised the gain at ff_hot_lv only to 2.61 and left ss_hot_res_low at 3.46, so it was not kept.

The jitter rows marked stretch (`jitter_stretch`, 80 ps) are printed for completeness and gate nothing.

The misses were run again on the schematic of commit d52c26c, with the benches above at the crossings concerned, before three design attempts each. The figures there differ from the tables here, because the loads, the n tail, rx_stage2 and rx_bias changed after commit 9f1618a. The gain at the crossings is now 1.93 to 3.18, the `link` jitter at fs_hv and 0.25 V is 159.8 ps, the late S2 edge at fs_hv no longer occurs, and `stage2_delay` at ss_hot_res_low reads 168 to 183 ps. The failure notes "Preamplifier gain under its budget at the corner crossings", "Second stage at the corner crossings" and "Supply current with EN low at the ff_hot_lv crossing" give the runs and the attempts.

## Tables

The two tables below were written by `crossings/table.py` from `build/crossings` of the run above. The first lists every row that `signoff sim` judged missed at a crossing, the second the figures of every run.

| Corner | Row | Judgement |
|---|---|---|
| ff_hot_lv | jitter_stretch | missed: 97.9433 ps (at most 80) at ff_hot_lv rate_mbps=600.0 vcm=0.25 vid_mv=200.0; 3 values from 53.531 to 97.943, 1 outside |
| ff_hot_lv | idd_disabled | missed: 5.70064 uA (at most 2) at ff_hot_lv vcm=0.25; 3 values from 3.2265 to 5.7006, 3 outside |
| fs_hv | jitter | missed: 158.496 ps (at most 150) at fs_hv rate_mbps=600.0 vcm=0.25 vid_mv=200.0; 3 values from 134.04 to 158.5, 1 outside |
| fs_hv | jitter_stretch | missed: 158.496 ps (at most 80) at fs_hv rate_mbps=600.0 vcm=0.25 vid_mv=200.0; 3 values from 134.04 to 158.5, 3 outside |
| fs_hv | jitter_handover | missed: 158.496 ps (at most 150) at fs_hv rate_mbps=600.0 vcm=0.25 vid_mv=200.0; 3 values from 134.04 to 158.5, 1 outside |
| ss_cold_hv | jitter_stretch | missed: 100.668 ps (at most 80) at ss_cold_hv rate_mbps=600.0 vcm=1.45 vid_mv=200.0; 3 values from 72.454 to 100.67, 2 outside |
| ss_hot_res_low | jitter_stretch | missed: 101.373 ps (at most 80) at ss_hot_res_low rate_mbps=600.0 vcm=1.45 vid_mv=200.0; 3 values from 54.593 to 101.37, 2 outside |

| Corner | Bench | Point | Figures |
|---|---|---|---|
| ff_cold_res_high | link | vcm=0.25 | bit_errors 0, tpd_ps 505.05, pwd_ps 22.994, jitter_pp_ps 77.538 |
| ff_cold_res_high | link | vcm=0.85 | bit_errors 0, tpd_ps 499.5, pwd_ps 15.372, jitter_pp_ps 65.959 |
| ff_cold_res_high | link | vcm=1.45 | bit_errors 0, tpd_ps 511.52, pwd_ps 16.011, jitter_pp_ps 71.404 |
| ff_cold_res_high | preamp_gain |  | gain_min 6.4997 |
| ff_cold_res_high | stability | vcm=0.25 | cmfb_margin_deg 65.628, selfbias_margin_deg 63.757 |
| ff_cold_res_high | stability | vcm=0.85 | cmfb_margin_deg 63.805, selfbias_margin_deg 60.896 |
| ff_cold_res_high | stability | vcm=1.45 | cmfb_margin_deg 64.295, selfbias_margin_deg 60.149 |
| ff_cold_res_high | stage2_delay | vcm=0.25 | stage2_tpd_ps 85.011 |
| ff_cold_res_high | stage2_delay | vcm=0.85 | stage2_tpd_ps 77.484 |
| ff_cold_res_high | stage2_delay | vcm=1.45 | stage2_tpd_ps 78.752 |
| ff_cold_res_high | startup | vcm=0.25 | wake_ns 305.03, first_edge_ps 406.36, idd_off_ua 0.010731, ibias_on_v 1.4722 |
| ff_cold_res_high | startup | vcm=0.85 | wake_ns 305.01, first_edge_ps 418.87, idd_off_ua 0.01372, ibias_on_v 1.4722 |
| ff_cold_res_high | startup | vcm=1.45 | wake_ns 305.03, first_edge_ps 431.11, idd_off_ua 0.018151, ibias_on_v 1.4722 |
| ff_hot_lv | link | vcm=0.25 | bit_errors 0, tpd_ps 587.34, pwd_ps 50.982, jitter_pp_ps 97.943 |
| ff_hot_lv | link | vcm=0.85 | bit_errors 0, tpd_ps 528.49, pwd_ps 7.923, jitter_pp_ps 53.531 |
| ff_hot_lv | link | vcm=1.45 | bit_errors 0, tpd_ps 549.83, pwd_ps 17.519, jitter_pp_ps 76.593 |
| ff_hot_lv | preamp_gain |  | gain_min 2.1046 |
| ff_hot_lv | stability | vcm=0.25 | cmfb_margin_deg 62.819, selfbias_margin_deg 79.403 |
| ff_hot_lv | stability | vcm=0.85 | cmfb_margin_deg 61.199, selfbias_margin_deg 79.213 |
| ff_hot_lv | stability | vcm=1.45 | cmfb_margin_deg 62.024, selfbias_margin_deg 79.323 |
| ff_hot_lv | stage2_delay | vcm=0.25 | stage2_tpd_ps 121.89 |
| ff_hot_lv | stage2_delay | vcm=0.85 | stage2_tpd_ps 97.259 |
| ff_hot_lv | stage2_delay | vcm=1.45 | stage2_tpd_ps 104.13 |
| ff_hot_lv | startup | vcm=0.25 | wake_ns 245.08, first_edge_ps 495.57, idd_off_ua 5.7006, ibias_on_v 1.3385 |
| ff_hot_lv | startup | vcm=0.85 | wake_ns 245.06, first_edge_ps 450.84, idd_off_ua 4.5072, ibias_on_v 1.3385 |
| ff_hot_lv | startup | vcm=1.45 | wake_ns 245.07, first_edge_ps 467.2, idd_off_ua 3.2265, ibias_on_v 1.3385 |
| fs_hv | link | vcm=0.25 | bit_errors 0, tpd_ps 614.93, pwd_ps 104.96, jitter_pp_ps 158.5 |
| fs_hv | link | vcm=0.85 | bit_errors 0, tpd_ps 554.42, pwd_ps 78.438, jitter_pp_ps 134.04 |
| fs_hv | link | vcm=1.45 | bit_errors 0, tpd_ps 561.29, pwd_ps 83.645, jitter_pp_ps 139.68 |
| fs_hv | preamp_gain |  | gain_min 3.3679 |
| fs_hv | stability | vcm=0.25 | cmfb_margin_deg 60.552, selfbias_margin_deg 69.23 |
| fs_hv | stability | vcm=0.85 | cmfb_margin_deg 59.999, selfbias_margin_deg 70.977 |
| fs_hv | stability | vcm=1.45 | cmfb_margin_deg 61.23, selfbias_margin_deg 72.141 |
| fs_hv | stage2_delay | vcm=0.25 | stage2_tpd_ps 143.03 |
| fs_hv | stage2_delay | vcm=0.85 | missing: stage2_tpd_ps (vth=1.97) |
| fs_hv | stage2_delay | vcm=1.45 | stage2_tpd_ps 114.05 |
| fs_hv | startup | vcm=0.25 | wake_ns 315.15, first_edge_ps 506.25, idd_off_ua 0.9641, ibias_on_v 1.5047 |
| fs_hv | startup | vcm=0.85 | wake_ns 315.1, first_edge_ps 459.08, idd_off_ua 0.85365, ibias_on_v 1.5047 |
| fs_hv | startup | vcm=1.45 | wake_ns 315.11, first_edge_ps 469.38, idd_off_ua 0.81757, ibias_on_v 1.5047 |
| fs_lv | link | vcm=0.25 | bit_errors 0, tpd_ps 622.86, pwd_ps 18.916, jitter_pp_ps 76.044 |
| fs_lv | link | vcm=0.85 | bit_errors 0, tpd_ps 591.09, pwd_ps 18.879, jitter_pp_ps 66.252 |
| fs_lv | link | vcm=1.45 | bit_errors 0, tpd_ps 614.51, pwd_ps 6.7326, jitter_pp_ps 71.568 |
| fs_lv | preamp_gain |  | gain_min 3.3421 |
| fs_lv | stability | vcm=0.25 | cmfb_margin_deg 64.506, selfbias_margin_deg 73.52 |
| fs_lv | stability | vcm=0.85 | cmfb_margin_deg 63.033, selfbias_margin_deg 71.584 |
| fs_lv | stability | vcm=1.45 | cmfb_margin_deg 63.196, selfbias_margin_deg 69.921 |
| fs_lv | stage2_delay | vcm=0.25 | stage2_tpd_ps 132.68 |
| fs_lv | stage2_delay | vcm=0.85 | stage2_tpd_ps 112.37 |
| fs_lv | stage2_delay | vcm=1.45 | stage2_tpd_ps 118.76 |
| fs_lv | startup | vcm=0.25 | wake_ns 295.16, first_edge_ps 520.54, idd_off_ua 0.8339, ibias_on_v 1.5023 |
| fs_lv | startup | vcm=0.85 | wake_ns 295.11, first_edge_ps 485.39, idd_off_ua 0.72673, ibias_on_v 1.5023 |
| fs_lv | startup | vcm=1.45 | wake_ns 295.15, first_edge_ps 514.2, idd_off_ua 0.72962, ibias_on_v 1.5023 |
| sf_hv | link | vcm=0.25 | bit_errors 0, tpd_ps 515.15, pwd_ps 17.433, jitter_pp_ps 73.334 |
| sf_hv | link | vcm=0.85 | bit_errors 0, tpd_ps 524.4, pwd_ps 11.575, jitter_pp_ps 65.114 |
| sf_hv | link | vcm=1.45 | bit_errors 0, tpd_ps 541.17, pwd_ps 9.4616, jitter_pp_ps 76.89 |
| sf_hv | preamp_gain |  | gain_min 5.5143 |
| sf_hv | stability | vcm=0.25 | cmfb_margin_deg 59.621, selfbias_margin_deg 62.492 |
| sf_hv | stability | vcm=0.85 | cmfb_margin_deg 57.631, selfbias_margin_deg 58.759 |
| sf_hv | stability | vcm=1.45 | cmfb_margin_deg 58.38, selfbias_margin_deg 57.609 |
| sf_hv | stage2_delay | vcm=0.25 | stage2_tpd_ps 116.6 |
| sf_hv | stage2_delay | vcm=0.85 | stage2_tpd_ps 108.05 |
| sf_hv | stage2_delay | vcm=1.45 | stage2_tpd_ps 117.06 |
| sf_hv | startup | vcm=0.25 | wake_ns 325.05, first_edge_ps 420.77, idd_off_ua 0.010942, ibias_on_v 1.4092 |
| sf_hv | startup | vcm=0.85 | wake_ns 315.06, first_edge_ps 430.8, idd_off_ua 0.010604, ibias_on_v 1.4092 |
| sf_hv | startup | vcm=1.45 | wake_ns 315.08, first_edge_ps 448.18, idd_off_ua 0.0138, ibias_on_v 1.4092 |
| sf_lv | link | vcm=0.25 | bit_errors 0, tpd_ps 573.21, pwd_ps 15.279, jitter_pp_ps 71.178 |
| sf_lv | link | vcm=0.85 | bit_errors 0, tpd_ps 586.08, pwd_ps 3.6513, jitter_pp_ps 68.701 |
| sf_lv | link | vcm=1.45 | bit_errors 0, tpd_ps 632.48, pwd_ps 9.1358, jitter_pp_ps 63.515 |
| sf_lv | preamp_gain |  | gain_min 4.6714 |
| sf_lv | stability | vcm=0.25 | cmfb_margin_deg 65.46, selfbias_margin_deg 72.992 |
| sf_lv | stability | vcm=0.85 | cmfb_margin_deg 62.942, selfbias_margin_deg 72.88 |
| sf_lv | stability | vcm=1.45 | cmfb_margin_deg 63.98, selfbias_margin_deg 72.663 |
| sf_lv | stage2_delay | vcm=0.25 | stage2_tpd_ps 130.04 |
| sf_lv | stage2_delay | vcm=0.85 | stage2_tpd_ps 137.2 |
| sf_lv | stage2_delay | vcm=1.45 | stage2_tpd_ps 142.41 |
| sf_lv | startup | vcm=0.25 | wake_ns 305.11, first_edge_ps 473.62, idd_off_ua 0.012252, ibias_on_v 1.4022 |
| sf_lv | startup | vcm=0.85 | wake_ns 295.14, first_edge_ps 487.25, idd_off_ua 0.010935, ibias_on_v 1.4021 |
| sf_lv | startup | vcm=1.45 | wake_ns 295.18, first_edge_ps 549.16, idd_off_ua -0.0043761, ibias_on_v 1.4022 |
| ss_cold_hv | link | vcm=0.25 | bit_errors 0, tpd_ps 542.83, pwd_ps 12.747, jitter_pp_ps 72.454 |
| ss_cold_hv | link | vcm=0.85 | bit_errors 0, tpd_ps 566.64, pwd_ps 20.619, jitter_pp_ps 81.137 |
| ss_cold_hv | link | vcm=1.45 | bit_errors 0, tpd_ps 593.4, pwd_ps 17.068, jitter_pp_ps 100.67 |
| ss_cold_hv | preamp_gain |  | gain_min 6.6244 |
| ss_cold_hv | stability | vcm=0.25 | cmfb_margin_deg 62.008, selfbias_margin_deg 60.823 |
| ss_cold_hv | stability | vcm=0.85 | cmfb_margin_deg 60.219, selfbias_margin_deg 58.28 |
| ss_cold_hv | stability | vcm=1.45 | cmfb_margin_deg 60.934, selfbias_margin_deg 57.508 |
| ss_cold_hv | stage2_delay | vcm=0.25 | stage2_tpd_ps 127.69 |
| ss_cold_hv | stage2_delay | vcm=0.85 | stage2_tpd_ps 133.89 |
| ss_cold_hv | stage2_delay | vcm=1.45 | stage2_tpd_ps 142.91 |
| ss_cold_hv | startup | vcm=0.25 | wake_ns 365.09, first_edge_ps 447.44, idd_off_ua 0.009767, ibias_on_v 1.5615 |
| ss_cold_hv | startup | vcm=0.85 | wake_ns 365.11, first_edge_ps 460.5, idd_off_ua 0.0092059, ibias_on_v 1.5615 |
| ss_cold_hv | startup | vcm=1.45 | wake_ns 365.13, first_edge_ps 484.32, idd_off_ua 0.01195, ibias_on_v 1.5615 |
| ss_cold_trough | cmsweep |  | missing: tpd_spread_ps (errors_cm250=0, tpd_rise_cm250_ps=733.08, tpd_fall_cm250_ps=754.43, vid_pin_cm250_mv=200, errors_cm450=0, tpd_rise_cm450_ps=741.26, tpd_fall_cm450_ps=755.1, vid_pin_cm450_mv=200, errors_cm550=0, tpd_rise_cm550_ps=744.19, tpd_fall_cm550_ps=763.14, vid_pin_cm550_mv=200, errors_cm600=0, tpd_rise_cm600_ps=737.56, tpd_fall_cm600_ps=762.94, vid_pin_cm600_mv=200, errors_cm650=0, tpd_rise_cm650_ps=727.5, tpd_fall_cm650_ps=757.46, vid_pin_cm650_mv=200, errors_cm700=0, tpd_rise_cm700_ps=718.85, tpd_fall_cm700_ps=750.21, vid_pin_cm700_mv=200, errors_cm750=0, tpd_rise_cm750_ps=713.37, tpd_fall_cm750_ps=744.22, vid_pin_cm750_mv=200, errors_cm800=0, tpd_rise_cm800_ps=711.59 and 55 more) |
| ss_hot_res_low | link | vcm=0.25 | bit_errors 0, tpd_ps 633.15, pwd_ps 0.58192, jitter_pp_ps 54.593 |
| ss_hot_res_low | link | vcm=0.85 | bit_errors 0, tpd_ps 651.52, pwd_ps 38.393, jitter_pp_ps 94.579 |
| ss_hot_res_low | link | vcm=1.45 | bit_errors 0, tpd_ps 697.98, pwd_ps 20.882, jitter_pp_ps 101.37 |
| ss_hot_res_low | preamp_gain |  | gain_min 3.5789 |
| ss_hot_res_low | stability | vcm=0.25 | cmfb_margin_deg 60.116, selfbias_margin_deg 73.373 |
| ss_hot_res_low | stability | vcm=0.85 | cmfb_margin_deg 57.293, selfbias_margin_deg 70.864 |
| ss_hot_res_low | stability | vcm=1.45 | cmfb_margin_deg 57.829, selfbias_margin_deg 67.551 |
| ss_hot_res_low | stage2_delay | vcm=0.25 | stage2_tpd_ps 171.19 |
| ss_hot_res_low | stage2_delay | vcm=0.85 | stage2_tpd_ps 165.25 |
| ss_hot_res_low | stage2_delay | vcm=1.45 | stage2_tpd_ps 183.65 |
| ss_hot_res_low | startup | vcm=0.25 | wake_ns 305.18, first_edge_ps 535.6, idd_off_ua 0.23175, ibias_on_v 1.43 |
| ss_hot_res_low | startup | vcm=0.85 | wake_ns 305.19, first_edge_ps 525.3, idd_off_ua 0.21806, ibias_on_v 1.43 |
| ss_hot_res_low | startup | vcm=1.45 | wake_ns 295.21, first_edge_ps 577.45, idd_off_ua 0.2208, ibias_on_v 1.43 |
