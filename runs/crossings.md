# Crossing corners

The shortest block benches and the trim bench are run once at each crossing of process, passives, supply and temperature below, which the sign-off corners leave out. The figures are from the schematic netlists.

Written by `make crossings`, which runs `signoff sim review/meaqf_review.toml BENCH --corner CORNER --samples 0 --at vdd=VDD --at temp=TEMP --out build/crossings/BENCH/CORNER` for every bench and corner, three at a time. The supply and temperature are those of the corner, given again so that the trim bench runs once in place of once for each condition of the q_drift row.

| Corner | Process | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ff_low_hot | ff | bcs | 1.08 | 70 |
| ss_bcs | ss | bcs | 1.08 | 0 |
| ff_wcs | ff | wcs | 1.32 | 70 |
| tt_bcs | tt | bcs | 1.2 | 27 |
| tt_wcs | tt | wcs | 1.2 | 27 |

## ota_cc_phase

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| phase_deg_q0 | 0.51164 | 0.5603 | 1.4141 | 0.57642 | 1.4322 |
| gm_us_q0 | 19.049 | 19.241 | 16.356 | 19.24 | 16.453 |
| phase_deg_q16 | 1.5189 | 1.5655 | 3.0936 | 1.5944 | 3.1057 |
| gm_us_q16 | 19.096 | 19.293 | 16.458 | 19.293 | 16.56 |
| phase_deg_q31 | 2.4394 | 2.4839 | 4.5898 | 2.5246 | 4.5955 |
| gm_us_q31 | 19.166 | 19.366 | 16.604 | 19.367 | 16.71 |

## ota_port

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| cin_ff | 37.008 | 36.041 | 35.041 | 35.923 | 35.09 |
| go_us | 0.15349 | 0.1321 | 0.11947 | 0.12924 | 0.11601 |
| cout_ff | 90.185 | 86.387 | 87.74 | 85.707 | 87.54 |

## headroom

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| vcm_v | 0.49219 | 0.40893 | 0.62165 | 0.50095 | 0.51658 |
| tail_mv | 93.4 | 72.045 | 199.15 | 147.43 | 128.65 |
| input_mv | 86.504 | 117.25 | 156.41 | 162.54 | 134.32 |
| diode_cascode_mv | 51.155 | 171.86 | 61.775 | 117.59 | 125.33 |
| diode_mirror_mv | -10.48 | -15.901 | 42.791 | -11.32 | 30.84 |
| mirror_mv | -16.407 | -23.816 | 38.707 | -16.659 | 24.306 |
| cascode_mv | 60.049 | 52.167 | 132.08 | 110.6 | 84.898 |
| src_mv | 94.186 | 262.97 | 192.85 | 250.38 | 234.78 |
| shift_sink_mv | 75.515 | 196.81 | 89.32 | 142.51 | 152.35 |
| cm_sink_mv | 69.565 | 47.105 | 131.01 | 60.461 | 105.36 |

## cmfb

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| pm_v1_deg | 63.467 | 64.737 | 67.262 | 65.651 | 68.112 |
| fc_v1_khz | 1122 | 1000 | 1122 | 1258.9 | 1000 |
| pm_v3_deg | 71.919 | 75.504 | 82.736 | 76.119 | 84.581 |
| fc_v3_khz | 2818.4 | 2818.4 | 3162.3 | 3162.3 | 3162.3 |
| pm_v2_deg | 63.574 | 64.874 | 67.386 | 65.76 | 68.237 |
| fc_v2_khz | 1122 | 1000 | 1122 | 1258.9 | 1000 |
| pm_deg | 63.467 | 64.737 | 67.262 | 65.651 | 68.112 |

## capbank_off

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| g_off_us | 0.00022792 | 8.8818e-08 | 0.00022832 | 1.4865e-05 | 1.4865e-05 |
| c_off_pf | 6.3616 | 6.3616 | 7.7363 | 6.3613 | 7.7359 |

## trim

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| v3_offset_mv | 8.5707e-09 | 1.3757e-08 | -7.1581e-08 | -8.3752e-09 | 1.4445e-08 |
| f_code | 201 | 198 | 94 | 199 | 93 |
| q_code | 17 | 18 | 4 | 18 | 4 |
| f0_khz | 448.91 | 457.56 | 451.81 | 456.38 | 456.37 |
| q | 38.893 | 35.547 | 35.966 | 34.058 | 35.268 |
| gain_db | 1.5682 | 0.64453 | 1.1068 | 0.39326 | 0.8494 |
| f0_mid_khz | 556.43 | 562.6 | 401.49 | 562.6 | 404.08 |
| q_mid | 48.029 | 43.519 | 20.394 | 41.112 | 20.184 |
| v3_offset_end_mv | 8.5707e-09 | 1.3757e-08 | -7.1581e-08 | -8.3752e-09 | 1.4445e-08 |
