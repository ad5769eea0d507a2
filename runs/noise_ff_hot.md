# Output noise at ff_hot by contributor

The noise bench reads 0.596 mVrms at ff_hot on the schematic and 0.783 mVrms with the extracted meaqf_int2, although
the schematic's untrimmed Q at the mid codes is the higher (40.4 against 36.5). The review bench noise_split repeats
the noise bench (f = 128, q = 16, 100 kHz to 1 MHz, differential output) with every device's noise kept, and splits
the output noise by block and by device role inside the OTAs. Its figures show that both readings are short, by
different amounts, because of how ngspice integrates a narrow peak.

## Runs

Both runs were made on the working copy of commit 6333434. Its benches/fixture_biquad.sp held uncommitted sources
that blend the code bits toward a second code (vblend at 0 V, so the codes are the mid codes). With that fixture,
`signoff sim signoff/meaqf.toml noise --corner ff_hot [--schematic]` read 0.78293 mVrms extracted and 0.59609 mVrms
on the schematic (0.59601 before the fixture change, as in the sign-off record).

| Column | View | Command |
|---|---|---|
| Schematic | every cell from its schematic, meaqf_int2 included | `signoff sim review/meaqf_review.toml noise_split --corner ff_hot --schematic -j 1 --out build/noise_split/sch` |
| Extracted | meaqf_int2 extracted from build/gds/meaqf_int2.gds, the other cells from their schematics | `signoff sim review/meaqf_review.toml noise_split --corner ff_hot -j 1 --out build/noise_split/ext` |

The bench deck runs .noise twice. The first run uses the noise bench's grid (dec 100) and ngspice's own integration
(figure vn_bench_mvrms, split as ngspice_BLOCK_mv2). The second run (dec 200) writes every device's density, which
the deck integrates by the trapezoid rule (vn_mvrms) and meaqf.noise_split integrates device by device (BLOCK_mv2,
OTA_ROLE_mv2). Devices of the extracted meaqf_int2 are given the role of the schematic meaqf_ota device that has the
same gate and channel nets, or, for rppd segments, the same chain ends.

## The filter at the noise codes

| Figure | Schematic | Extracted |
|---|---|---|
| untrimmed Q (signed, phase slope at the peak) | 40.36 | 36.50 |
| f0 | 560.73 kHz | 558.34 kHz |
| output noise, ngspice's integration on the noise bench's grid | 0.5961 mVrms | 0.7829 mVrms |
| output noise, trapezoid rule on dec 200 | 1.1051 mVrms | 1.0476 mVrms |
| part of the trapezoid's power that ngspice's integration keeps | 29.1% | 55.9% |

## By block

Mean-square output noise from 100 kHz to 1 MHz. The two ngspice columns are ngspice's own integrated figures on the
noise bench's grid, summed over each device's noise sources.

| Block | Schematic, mV² | Share | Extracted, mV² | Share | Extracted / schematic | ngspice, schematic | ngspice, extracted |
|---|---|---|---|---|---|---|---|
| Gm1 (meaqf_ota) | 0.3854 | 31.6% | 0.3476 | 31.7% | 0.902 | 0.1642 | 0.1951 |
| Gm2 (meaqf_ota in meaqf_int2) | 0.3578 | 29.3% | 0.3229 | 29.4% | 0.902 | 0.0818 | 0.1799 |
| Gm4 (meaqf_ota) | 0.4173 | 34.2% | 0.3728 | 34.0% | 0.893 | 0.0955 | 0.2078 |
| Gm3 and Gm6 (meaqf_ota_damp) | 0.0255 | 2.1% | 0.0228 | 2.1% | 0.893 | 5.83e-03 | 0.0127 |
| R5 pair | 0.0352 | 2.9% | 0.0314 | 2.9% | 0.893 | 8.05e-03 | 0.0175 |
| meaqf_cmfb twice, meaqf_cmfb3 | 6.17e-07 | 0.0% | 6.46e-07 | 0.0% | 1.046 | 1.67e-07 | 3.63e-07 |
| meaqf_bias, meaqf_vcm | 6.56e-20 | 0.0% | 1.24e-06 | 0.0% | | 3.68e-20 | 6.96e-07 |
| f0 banks (switches, cap_cmim series resistance) | 2.65e-05 | 0.0% | 2.37e-05 | 0.0% | 0.894 | 6.28e-06 | 1.33e-05 |
| Cc array (switches, cap_cmim series resistance) | 1.89e-05 | 0.0% | 1.45e-05 | 0.0% | 0.767 | 4.35e-06 | 8.10e-06 |
| next stage's input and its bias (load) | 3.19e-07 | 0.0% | 2.86e-07 | 0.0% | 0.897 | 7.61e-08 | 1.61e-07 |
| bench resistors | 1.30e-06 | 0.0% | 1.16e-06 | 0.0% | 0.894 | 2.97e-07 | 6.46e-07 |
| layout dummies and the ties of floating nets | 0 | 0.0% | 1.09e-14 | 0.0% | | 0 | 6.07e-15 |
| Total | 1.2212 | 100% | 1.0974 | 100% | 0.899 | 0.3553 | 0.6130 |

The bias cells' noise is common mode. It cancels in the symmetric schematic and leaks slightly through the drawn
block, 1e-6 of the total.

## By device role inside the OTAs

Mean-square output noise in mV², schematic / extracted.

| Role | Gm1 | Gm2 | Gm4 | Share of the three OTAs |
|---|---|---|---|---|
| tails | 0.1190 / 0.1073 | 0.1114 / 0.1008 | 0.1271 / 0.1135 | 30.8% / 30.8% |
| mirror (devices with their Rd and Rs) | 0.1249 / 0.1127 | 0.1157 / 0.1044 | 0.1333 / 0.1192 | 32.2% / 32.2% |
| output sources | 0.0657 / 0.0592 | 0.0604 / 0.0544 | 0.0704 / 0.0629 | 16.9% / 16.9% |
| degeneration | 0.0275 / 0.0248 | 0.0257 / 0.0231 | 0.0294 / 0.0262 | 7.1% / 7.1% |
| CM sinks | 0.0177 / 0.0159 | 0.0162 / 0.0146 | 0.0242 / 0.0217 | 5.0% / 5.0% |
| level shift (rppd and sink) | 0.0179 / 0.0161 | 0.0164 / 0.0149 | 0.0191 / 0.0171 | 4.6% / 4.6% |
| input pair | 0.0128 / 0.0116 | 0.0117 / 0.0105 | 0.0136 / 0.0122 | 3.3% / 3.3% |
| cascodes | 8.30e-05 / 7.48e-05 | 7.79e-05 / 7.11e-05 | 9.46e-05 / 8.45e-05 | 0.0% / 0.0% |

The three OTAs give 95.0% of the power in both views. Gm4, which drives V3 as the R5 pair does, is 11.9 times the
pair, the noise factor of meaqf_ota at ff_hot in the terms of the plan's noise budget. Gm4 is 8% above Gm1: its roles
are about 7% above Gm1's, and its CM sinks, which meaqf_cmfb3 drives, 37%.

## Where the two views differ

Integrated by the trapezoid rule, each block above 0.01% of the power is 0.89 to 0.90 times its schematic figure in
the extracted run, and the shares agree within 0.2 points, Gm2 and its roles included. The ratio is that of Q (36.50 / 40.36 = 0.904). The
drawn meaqf_int2 therefore adds no noise source and moves the noise only through the untrimmed Q, which its
parasitics at sp and sn lower. The noise follows kT Q/C: on the schematic, ff_hot against ff_cold (below) is 1.458
in power, where Q and temperature give 1.484.

No circuit element makes the noise bench's figures disagree. ngspice integrates each step of a density as a power
law in frequency, and where the log-log slope of the density is steeper than about 53 that evaluation overflows and
the step is lost. A resonance of quality Q has slopes up to 2Q, so the flanks of a peak with Q above about 27 are
lost in part, and how much depends on where the peak falls between the grid points. At Q = 40.4 with the peak at
560.7 kHz, just under the dec 100 grid point at 562.3 kHz, ngspice keeps 29% of the power on the schematic. At
Q = 36.5 and 558.3 kHz it keeps 56% extracted. The loss also differs from source to source, because each source
is integrated on its own: on the schematic ngspice keeps 43% of Gm1, whose path to the output adds a low-pass slope,
and 23% of the other blocks. On a dec 2000 grid the schematic run's integral is nan (a copy of its deck, not kept).

The same loss is shown by a parallel tank of 100 uH and 1 nF at Q = 40 (the deck in tests/test_noise_split.py,
dec 200): ngspice's onoise_total is 0.456 kT/C and the trapezoid of its own density 0.989 kT/C. With its
resistor swept on a dec 2000 grid (a similar deck, not kept), ngspice's figure is 0.98 kT/C up to Q = 25, then
0.91 at Q = 26.9, 0.81 at 28.5, 0.66 at 31.6 and 0.39 at 47.4.

The band is not the cause. f0 is 558 to 561 kHz in both views, and 98.8% of the extracted noise from 10 kHz to
10 MHz lies inside 100 kHz to 1 MHz (a copy of the extracted run's deck at dec 400 over the wider band, not kept).
The trapezoid on dec 200 is within 0.25% of the same rule on dec 2000, by subsampling the dec 2000 densities of both
views.

## Other corners

Extracted, from `signoff sim review/meaqf_review.toml noise_split --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out
build/noise_split/ext_corners`, and the schematic at ff_cold from `signoff sim review/meaqf_review.toml noise_split
--corner ff_cold --schematic -j 1 --out build/noise_split/sch_ff_cold`, on the same working copy.

| Corner | View | Q | f0, kHz | Noise bench, mVrms | Trapezoid, mVrms |
|---|---|---|---|---|---|
| tt | extracted | 23.88 | 471.47 | 0.7629 | 0.7812 |
| ss_cold | extracted | 19.25 | 404.24 | 0.6456 | 0.6557 |
| ss_hot | extracted | 20.49 | 398.36 | 0.7428 | 0.7550 |
| ff_cold | extracted | 31.08 | 568.69 | 0.6618 | 0.8705 |
| ff_hot | extracted | 36.50 | 558.34 | 0.7829 | 1.0476 |
| ff_cold | schematic | 34.18 | 571.22 | 0.6892 | 0.9153 |
| ff_hot | schematic | 40.36 | 560.73 | 0.5961 | 1.1051 |

Below Q = 25 the two integrations agree within 2.5%. At ff_hot the output noise exceeds the noise row's 1 mVrms in
both views.

## The revision with the 2 uA level shift

The level-shift sinks of meaqf_ota take 2 uA in place of 1 uA, which leaves the mirror 1 uA less (doc/design_notes.rst).
The same two commands on that revision (`signoff sim review/meaqf_review.toml noise_split --corner ff_hot -j 1`,
with and without `--schematic`, out folders build/noise_split/sch and build/noise_split/ext) give:

| Figure | Schematic | Extracted |
|---|---|---|
| untrimmed Q | 43.38 | 39.62 |
| f0 | 553.30 kHz | 550.88 kHz |
| output noise, trapezoid rule | 1.1400 mVrms | 1.0884 mVrms |

| Block | Schematic, mV² | Share | Extracted, mV² | Share | Extracted / schematic |
|---|---|---|---|---|---|
| Gm1 (meaqf_ota) | 0.4110 | 31.6% | 0.3760 | 31.7% | 0.915 |
| Gm2 (meaqf_ota in meaqf_int2) | 0.3851 | 29.6% | 0.3525 | 29.8% | 0.915 |
| Gm4 (meaqf_ota) | 0.4383 | 33.7% | 0.3971 | 33.5% | 0.906 |
| Gm3 and Gm6 (meaqf_ota_damp) | 0.0278 | 2.1% | 0.0252 | 2.1% | 0.906 |
| R5 pair | 0.0374 | 2.9% | 0.0339 | 2.9% | 0.906 |
| other blocks | 4.81e-05 | 0.0% | 4.25e-05 | 0.0% | |
| Total | 1.2996 | 100% | 1.1847 | 100% | 0.912 |

| Role | Gm1 | Gm2 | Gm4 | Share of the three OTAs |
|---|---|---|---|---|
| tails | 0.1257 / 0.1150 | 0.1187 / 0.1089 | 0.1331 / 0.1206 | 30.6% / 30.6% |
| mirror (devices with their Rd and Rs) | 0.1203 / 0.1100 | 0.1125 / 0.1029 | 0.1273 / 0.1154 | 29.2% / 29.2% |
| output sources | 0.0674 / 0.0616 | 0.0626 / 0.0572 | 0.0715 / 0.0648 | 16.3% / 16.3% |
| level shift (rppd and sink) | 0.0296 / 0.0271 | 0.0277 / 0.0254 | 0.0314 / 0.0285 | 7.2% / 7.2% |
| degeneration | 0.0290 / 0.0265 | 0.0274 / 0.0250 | 0.0307 / 0.0278 | 7.1% / 7.0% |
| CM sinks | 0.0254 / 0.0233 | 0.0236 / 0.0216 | 0.0298 / 0.0270 | 6.4% / 6.4% |
| input pair | 0.0135 / 0.0124 | 0.0125 / 0.0114 | 0.0143 / 0.0129 | 3.3% / 3.3% |
| cascodes | 8.05e-05 / 7.36e-05 | 7.61e-05 / 7.05e-05 | 8.80e-05 / 7.97e-05 | 0.0% / 0.0% |

The three OTAs give 95.0% of the power in both views, and Gm4 is 11.7 times the R5 pair. The smaller mirror current
adds lag and raises the untrimmed Q at ff_hot from 36.50 to 39.62 extracted; the noise rises with it, from 1.0476 to
1.0884 mVrms, while the OTAs' shares move from the mirror to the level shift and the CM sinks. Each block is 0.91 of
its schematic figure extracted, the ratio of the two Q.
