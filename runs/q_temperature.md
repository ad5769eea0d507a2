# Q against temperature

The filter is trimmed once at 1.2 V and 27 C at each process, as the trim bench does, and then held at those codes while f0 and the signed Q are read at each supply and temperature below. A negative Q means that the filter oscillates. The figures are from the extracted meaqf_int2 with the other cells' schematics.

Written by `make qtemp`, which runs `signoff sim review/meaqf_review.toml qsweep --corner C --out build/qtemp/C` for C in tt, ss, ff.

| Corner | Process | Passives | Trim at 1.2 V, 27 C | f code | q code | V3 offset before and after (mV) |
|---|---|---|---|---|---|---|
| tt | tt | typical | done | 138 | 7 | -7.43e-08 to -7.43e-08 |
| ss | ss | wcs | done | 92 | 2 | -2.3e-07 to -2.3e-07 |
| ff | ff | bcs | done | 199 | 14 | 4.03e-08 to 4.03e-08 |

## tt

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 457.7 | 35 | 459.1 | 33.18 | 460.8 | 31.74 |
| 10 | 456.6 | 35.41 | 458.0 | 33.57 | 459.6 | 32.17 |
| 20 | 455.6 | 35.86 | 456.8 | 34.05 | 458.4 | 32.6 |
| 30 | 454.5 | 36.41 | 455.6 | 34.54 | 457.2 | 33.11 |
| 40 | 453.4 | 36.97 | 454.5 | 35.12 | 456.0 | 33.68 |
| 50 | 452.3 | 37.58 | 453.3 | 35.69 | 454.7 | 34.26 |
| 60 | 451.1 | 38.27 | 452.1 | 36.36 | 453.5 | 34.92 |
| 70 | 449.9 | 39.01 | 450.8 | 37.05 | 452.2 | 35.57 |

## ss

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 458.0 | 35.01 | 458.3 | 32.91 | 459.4 | 31.33 |
| 10 | 457.0 | 35.45 | 457.1 | 33.29 | 458.1 | 31.74 |
| 20 | 456.0 | 35.89 | 456.0 | 33.76 | 456.9 | 32.16 |
| 30 | 455.1 | 36.41 | 454.8 | 34.26 | 455.7 | 32.67 |
| 40 | 454.1 | 37.02 | 453.6 | 34.77 | 454.5 | 33.18 |
| 50 | 453.2 | 37.64 | 452.4 | 35.35 | 453.2 | 33.73 |
| 60 | 452.2 | 38.35 | 451.2 | 36 | 451.9 | 34.34 |
| 70 | 451.3 | 39.12 | 450.0 | 36.68 | 450.7 | 34.99 |

## ff

| Temperature (C) | f0 at 1.08 V (kHz) | Q at 1.08 V | f0 at 1.2 V (kHz) | Q at 1.2 V | f0 at 1.32 V (kHz) | Q at 1.32 V |
|---|---|---|---|---|---|---|
| 0 | 456.7 | 34.93 | 458.9 | 33.32 | 461.1 | 32 |
| 10 | 455.6 | 35.35 | 457.8 | 33.76 | 460.0 | 32.44 |
| 20 | 454.5 | 35.85 | 456.6 | 34.24 | 458.8 | 32.94 |
| 30 | 453.5 | 36.4 | 455.5 | 34.78 | 457.6 | 33.49 |
| 40 | 452.3 | 36.96 | 454.4 | 35.37 | 456.4 | 34.09 |
| 50 | 451.2 | 37.61 | 453.2 | 36 | 455.2 | 34.72 |
| 60 | 450.1 | 38.31 | 452.0 | 36.72 | 454.0 | 35.43 |
| 70 | 448.9 | 39.08 | 450.8 | 37.44 | 452.8 | 36.17 |
