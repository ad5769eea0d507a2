# Crossing corners

The shortest block benches and the trim bench are run once at each crossing of process, passives, supply and temperature below, which the sign-off corners leave out. The figures are from the extracted meaqf_int2 with the other cells' schematics.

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
| phase_deg_q0 | 0.51468 | 0.56009 | 1.4149 | 0.5777 | 1.4304 |
| gm_us_q0 | 19.026 | 19.215 | 16.344 | 19.221 | 16.438 |
| phase_deg_q16 | 1.5219 | 1.5638 | 3.0942 | 1.5949 | 3.1025 |
| gm_us_q16 | 19.074 | 19.266 | 16.446 | 19.274 | 16.544 |
| phase_deg_q31 | 2.4435 | 2.4822 | 4.5923 | 2.5254 | 4.5931 |
| gm_us_q31 | 19.143 | 19.34 | 16.592 | 19.348 | 16.694 |

## ota_port

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| cin_ff | 33.596 | 32.625 | 30.806 | 32.487 | 30.867 |
| go_us | 0.15454 | 0.133 | 0.12057 | 0.13019 | 0.11705 |
| cout_ff | 85.48 | 81.689 | 82.028 | 81.018 | 81.824 |

## headroom

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| vcm_v | 0.49219 | 0.40893 | 0.62165 | 0.50095 | 0.51658 |
| tail_mv | 93.29 | 71.928 | 199.06 | 147.33 | 128.55 |
| input_mv | 69.954 | 98.678 | 139.39 | 144.92 | 116.39 |
| diode_cascode_mv | 67.087 | 189.7 | 78.082 | 134.43 | 142.54 |
| diode_mirror_mv | -9.7168 | -15.336 | 43.573 | -10.694 | 31.503 |
| mirror_mv | -16.141 | -23.706 | 38.96 | -16.506 | 24.469 |
| cascode_mv | 60 | 52.111 | 132.03 | 110.54 | 84.846 |
| src_mv | 94.186 | 262.97 | 192.85 | 250.38 | 234.78 |
| shift_sink_mv | 90.302 | 213.55 | 104.11 | 158.23 | 168.09 |
| cm_sink_mv | 69.632 | 47.171 | 131.06 | 60.522 | 105.42 |

## cmfb

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| pm_v1_deg | 63.611 | 65.016 | 67.413 | 65.859 | 68.297 |
| fc_v1_khz | 1122 | 1000 | 1122 | 1258.9 | 1000 |
| pm_v3_deg | 72.009 | 75.617 | 82.895 | 76.201 | 84.747 |
| fc_v3_khz | 2818.4 | 2818.4 | 3162.3 | 3162.3 | 3162.3 |
| pm_v2_deg | 62.359 | 63.727 | 66.598 | 64.659 | 67.48 |
| fc_v2_khz | 1122 | 1000 | 1122 | 1258.9 | 1000 |
| pm_deg | 62.359 | 63.727 | 66.598 | 64.659 | 67.48 |

## capbank_off

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| g_off_us | 0.00022792 | 8.8818e-08 | 0.00022832 | 1.4865e-05 | 1.4865e-05 |
| c_off_pf | 6.3616 | 6.3616 | 7.7363 | 6.3613 | 7.7359 |

## trim

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| v3_offset_mv | 4.032e-08 | -4.1143e-08 | -1.2935e-07 | 6.1222e-08 | 1.1443e-07 |
| f_code | 199 | 196 | 93 | 197 | 92 |
| q_code | 14 | 15 | 1 | 15 | 1 |
| f0_khz | 448.86 | 457.14 | 451.47 | 456.28 | 455.72 |
| q | 39.079 | 36.128 | 36.341 | 34.436 | 35.743 |
| gain_db | 1.5824 | 0.76112 | 1.1722 | 0.46913 | 0.94585 |
| f0_mid_khz | 553.43 | 559.27 | 399.92 | 559.67 | 402.32 |
| q_mid | 40.638 | 37.66 | 18.787 | 35.552 | 18.659 |
| v3_offset_end_mv | 4.032e-08 | -4.1143e-08 | -1.2935e-07 | 6.1222e-08 | 1.1443e-07 |
