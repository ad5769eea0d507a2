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
| phase_deg_q0 | 0.45696 | 0.49351 | 1.3001 | 0.51143 | 1.3107 |
| gm_us_q0 | 18.84 | 19.058 | 16.175 | 19.039 | 16.279 |
| phase_deg_q16 | 1.3893 | 1.4203 | 2.862 | 1.4522 | 2.8633 |
| gm_us_q16 | 18.884 | 19.107 | 16.27 | 19.088 | 16.378 |
| phase_deg_q31 | 2.2419 | 2.2675 | 4.2533 | 2.3123 | 4.245 |
| gm_us_q31 | 18.949 | 19.175 | 16.407 | 19.157 | 16.519 |

## ota_port

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| cin_ff | 33.624 | 32.759 | 30.79 | 32.595 | 30.903 |
| go_us | 0.15718 | 0.13465 | 0.12965 | 0.13397 | 0.127 |
| cout_ff | 84.866 | 81.416 | 81.414 | 80.595 | 81.413 |

## headroom

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| vcm_v | 0.49219 | 0.40893 | 0.62165 | 0.50095 | 0.51658 |
| tail_mv | 93.473 | 72.07 | 199.23 | 147.47 | 128.7 |
| input_mv | 93.921 | 116.44 | 167.12 | 165.18 | 139.26 |
| diode_cascode_mv | 29.315 | 156.61 | 38.792 | 100.07 | 107.59 |
| diode_mirror_mv | 4.865 | -4.0608 | 59.472 | 1.9118 | 45.048 |
| mirror_mv | -5.622 | -15.271 | 50.57 | -7.2445 | 34.505 |
| cascode_mv | 59.406 | 50.993 | 131.65 | 109.75 | 84.237 |
| src_mv | 101.35 | 265.25 | 204.69 | 257.41 | 241.82 |
| shift_sink_mv | 54.389 | 184.13 | 67.618 | 126.6 | 136.51 |
| cm_sink_mv | 62.555 | 42.446 | 123.41 | 54.788 | 99.405 |

## cmfb

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| pm_v1_deg | 67.819 | 71.527 | 70.526 | 70.288 | 72.369 |
| fc_v1_khz | 1122 | 1122 | 1000 | 1122 | 1000 |
| pm_v3_deg | 76.21 | 81.627 | 85.552 | 79.912 | 88.526 |
| fc_v3_khz | 2818.4 | 2818.4 | 3162.3 | 3162.3 | 3162.3 |
| pm_v2_deg | 66.896 | 70.681 | 69.931 | 69.417 | 71.8 |
| fc_v2_khz | 1122 | 1122 | 1000 | 1122 | 1000 |
| pm_deg | 66.896 | 70.681 | 69.931 | 69.417 | 71.8 |

## capbank_off

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| g_off_us | 0.00022792 | 8.8818e-08 | 0.00022832 | 1.4865e-05 | 1.4865e-05 |
| c_off_pf | 6.3616 | 6.3616 | 7.7363 | 6.3613 | 7.7359 |

## trim

| Figure | ff_low_hot | ss_bcs | ff_wcs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| v3_offset_mv | 5.0706e-08 | -9.4427e-08 | -4.6005e-08 | 1.4209e-07 | 5.9627e-08 |
| f_code | 194 | 191 | 89 | 193 | 88 |
| q_code | 16 | 17 | 2 | 16 | 2 |
| f0_khz | 448.56 | 457.78 | 451.87 | 455.3 | 456.1 |
| q | 38.005 | 35.306 | 35.681 | 35.184 | 34.86 |
| gain_db | 1.3585 | 0.57201 | 1.0391 | 0.67633 | 0.74461 |
| f0_mid_khz | 545.64 | 551.88 | 394.31 | 552.38 | 396.63 |
| q_mid | 43.001 | 39.978 | 19.955 | 38.34 | 19.737 |
| v3_offset_end_mv | 5.0706e-08 | -9.4427e-08 | -4.6005e-08 | 1.4209e-07 | 5.9627e-08 |
