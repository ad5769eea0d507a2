# Q against temperature

The filter is trimmed once at 1.2 V and 27 C at each process, as the trim bench does, and then held at those codes while f0 and the signed Q are read at each supply and temperature below. A negative Q means that the filter oscillates. The figures are from the extracted meaqf_int2 with the other cells' schematics.

Written by `make qtemp`, which runs `signoff sim review/meaqf_review.toml qsweep --corner C --out build/qtemp/C` for C in tt, ss, ff.

| Corner | Process | Passives | Trim at 1.2 V, 27 C | f code | q code | V3 offset before and after (mV) |
|---|---|---|---|---|---|---|
| tt | tt | typical | done | 134 | 8 | 1.58e-07 to 1.58e-07 |
| ss | ss | wcs | done | 88 | 2 | -8.3e-08 to -8.3e-08 |
| ff | ff | bcs | done | 194 | 16 | 5.07e-08 to 5.07e-08 |

## tt

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 457.2 | 34.91 | 458.9 | 33.51 | 460.9 | 32.33 |
| 10 | 456.1 | 35.18 | 457.7 | 33.81 | 459.6 | 32.71 |
| 20 | 455.0 | 35.51 | 456.5 | 34.17 | 458.3 | 33.06 |
| 30 | 453.8 | 35.89 | 455.2 | 34.58 | 457.1 | 33.5 |
| 40 | 452.7 | 36.35 | 454.0 | 35.07 | 455.8 | 33.97 |
| 50 | 451.6 | 36.82 | 452.8 | 35.56 | 454.5 | 34.5 |
| 60 | 450.4 | 37.31 | 451.5 | 36.09 | 453.2 | 35.03 |
| 70 | 449.3 | 37.87 | 450.3 | 36.63 | 451.9 | 35.64 |

## ss

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 458.0 | 36.07 | 458.6 | 34.43 | 460.0 | 33.11 |
| 10 | 457.0 | 36.36 | 457.4 | 34.7 | 458.7 | 33.44 |
| 20 | 456.0 | 36.66 | 456.2 | 35.08 | 457.4 | 33.82 |
| 30 | 455.1 | 37.05 | 455.0 | 35.45 | 456.2 | 34.26 |
| 40 | 454.2 | 37.48 | 453.8 | 35.89 | 454.9 | 34.7 |
| 50 | 453.3 | 37.95 | 452.6 | 36.39 | 453.6 | 35.21 |
| 60 | 452.4 | 38.48 | 451.3 | 36.93 | 452.3 | 35.73 |
| 70 | 451.6 | 39.07 | 450.1 | 37.48 | 451.0 | 36.32 |

## ff

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 456.8 | 34.78 | 459.3 | 33.46 | 461.8 | 32.38 |
| 10 | 455.7 | 35.08 | 458.1 | 33.82 | 460.5 | 32.74 |
| 20 | 454.5 | 35.45 | 456.9 | 34.21 | 459.3 | 33.15 |
| 30 | 453.4 | 35.86 | 455.7 | 34.67 | 458.0 | 33.62 |
| 40 | 452.2 | 36.32 | 454.4 | 35.19 | 456.7 | 34.14 |
| 50 | 451.0 | 36.82 | 453.2 | 35.68 | 455.4 | 34.72 |
| 60 | 449.8 | 37.38 | 451.9 | 36.29 | 454.1 | 35.3 |
| 70 | 448.6 | 38.01 | 450.7 | 36.89 | 452.8 | 35.97 |
