# Q against temperature

The filter is trimmed once at 1.2 V and 27 C at each process, as the trim bench does, and then held at those codes while f0 and the signed Q are read at each supply and temperature below. A negative Q means that the filter oscillates. The figures are from the schematic netlists.

Written by `make qtemp`, which runs `signoff sim review/meaqf_review.toml qsweep --corner C --out build/qtemp/C` for C in tt, ss, ff.

| Corner | Process | Passives | Trim at 1.2 V, 27 C | f code | q code | V3 offset before and after (mV) |
|---|---|---|---|---|---|---|
| tt | tt | typical | done | 140 | 10 | 3.85e-08 to 3.85e-08 |
| ss | ss | wcs | done | 93 | 5 | -8.12e-08 to -8.12e-08 |
| ff | ff | bcs | done | 201 | 17 | 8.57e-09 to 8.57e-09 |

## tt

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 457.3 | 34.73 | 458.5 | 32.96 | 460.1 | 31.54 |
| 10 | 456.2 | 35.12 | 457.4 | 33.35 | 458.9 | 31.96 |
| 20 | 455.2 | 35.61 | 456.2 | 33.82 | 457.7 | 32.42 |
| 30 | 454.1 | 36.12 | 455.1 | 34.33 | 456.5 | 32.93 |
| 40 | 453.0 | 36.69 | 453.9 | 34.89 | 455.3 | 33.49 |
| 50 | 451.9 | 37.34 | 452.7 | 35.51 | 454.0 | 34.11 |
| 60 | 450.8 | 37.98 | 451.5 | 36.17 | 452.8 | 34.76 |
| 70 | 449.6 | 38.71 | 450.3 | 36.84 | 451.5 | 35.44 |

## ss

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 458.9 | 34.7 | 459.0 | 32.67 | 460.0 | 31.11 |
| 10 | 458.0 | 35.08 | 457.9 | 33.06 | 458.7 | 31.51 |
| 20 | 457.0 | 35.58 | 456.7 | 33.49 | 457.5 | 31.98 |
| 30 | 456.1 | 36.07 | 455.5 | 33.99 | 456.3 | 32.44 |
| 40 | 455.1 | 36.7 | 454.4 | 34.55 | 455.0 | 32.98 |
| 50 | 454.2 | 37.29 | 453.2 | 35.13 | 453.8 | 33.55 |
| 60 | 453.4 | 38 | 452.0 | 35.79 | 452.5 | 34.18 |
| 70 | 452.5 | 38.74 | 450.8 | 36.46 | 451.3 | 34.84 |

## ff

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 456.7 | 34.73 | 458.8 | 33.15 | 460.9 | 31.86 |
| 10 | 455.6 | 35.17 | 457.6 | 33.6 | 459.7 | 32.32 |
| 20 | 454.6 | 35.66 | 456.5 | 34.09 | 458.6 | 32.84 |
| 30 | 453.5 | 36.23 | 455.4 | 34.64 | 457.4 | 33.36 |
| 40 | 452.4 | 36.78 | 454.2 | 35.22 | 456.2 | 33.99 |
| 50 | 451.2 | 37.44 | 453.1 | 35.87 | 455.0 | 34.59 |
| 60 | 450.1 | 38.13 | 451.9 | 36.6 | 453.7 | 35.28 |
| 70 | 448.9 | 38.89 | 450.7 | 37.31 | 452.5 | 36.03 |
