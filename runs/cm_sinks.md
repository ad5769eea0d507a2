# Operating point of Gm1's output branch and the CM offsets

The review bench cm_sinks takes the DC operating point of the filter at the mid codes (f = 128, q = 16) in the
filter's fixture. It prints the smaller standing current of Gm1's two CM sinks, the current of one of its output
sources, the gm/gds of its NMOS output cascode, cmc1, and the CM offsets of V1, V2 and V3 from vcm. Every run is on
the schematic of every cell. "Before" is commit 5abef58 with the bench and the review configuration copied in;
"after" is commit 12ab7ec and later, where the level-shift sinks take 2 uA, the vbo mirror is 2u/16u and the CMFB
mirrors copy 5/8 and 4/6. The tables give the figures of each run's run.log, rounded to three decimals.

## At the five corners

`signoff sim review/meaqf_review.toml cm_sinks --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --schematic`

| Corner | sink (uA) before | source (uA) before | cascode gm/gds before | V1 (mV) before | V2 (mV) before | V3 (mV) before | sink (uA) after | source (uA) after | cascode gm/gds after | V1 (mV) after | V2 (mV) after | V3 (mV) after |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.981 | 7.842 | 29.674 | 3.172 | 3.188 | 5.334 | 1.637 | 7.402 | 29.529 | 0.002 | 0.039 | 4.494 |
| ss_cold | 0.556 | 6.625 | 28.143 | -0.162 | -0.133 | 2.159 | 1.403 | 6.484 | 28.150 | 0.254 | 0.310 | 4.724 |
| ss_hot | 0.590 | 8.161 | 23.669 | -2.220 | -2.182 | 0.281 | 1.650 | 8.003 | 23.649 | -2.169 | -2.089 | 3.229 |
| ff_hot | 1.321 | 9.322 | 31.053 | 4.811 | 4.823 | 6.796 | 1.838 | 8.580 | 30.732 | -1.675 | -1.647 | 2.997 |
| ff_cold | 1.351 | 7.820 | 36.832 | 7.120 | 7.131 | 9.120 | 1.670 | 7.111 | 36.598 | 1.387 | 1.409 | 5.251 |

## Twenty mismatch samples at ss_cold

`signoff sim review/meaqf_review.toml cm_sinks --corner ss_cold --schematic`. Sample 9 is the draw whose CM loops
failed at ss_hot, at ss_cold and at tt with 1.08 V and 0 C before the change.

| Sample | sink (uA) before | source (uA) before | cmc1 (V) before | V1 (mV) before | V2 (mV) before | V3 (mV) before | sink (uA) after | source (uA) after | cmc1 (V) after | V1 (mV) after | V2 (mV) after | V3 (mV) after |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.529 | 6.589 | 0.267 | 1.300 | 0.200 | 3.709 | 1.521 | 6.585 | 0.306 | 3.008 | 1.444 | 8.760 |
| 2 | 0.857 | 6.969 | 0.283 | 4.889 | 4.172 | -2.106 | 1.469 | 6.613 | 0.304 | 3.467 | 1.683 | -2.483 |
| 3 | 0.522 | 6.594 | 0.266 | -2.350 | -0.991 | 2.819 | 1.379 | 6.453 | 0.301 | -1.664 | 0.237 | 5.957 |
| 4 | 0.582 | 6.685 | 0.270 | -0.636 | -0.606 | 6.203 | 1.358 | 6.483 | 0.301 | -1.728 | -0.621 | 7.619 |
| 5 | 0.465 | 6.377 | 0.262 | 0.826 | -5.061 | -0.070 | 1.352 | 6.284 | 0.301 | 1.109 | -4.098 | 2.752 |
| 6 | 0.648 | 6.703 | 0.274 | 1.241 | 3.210 | 5.363 | 1.355 | 6.454 | 0.301 | 0.291 | 2.348 | 6.295 |
| 7 | 0.712 | 6.803 | 0.276 | 0.497 | -0.014 | 4.246 | 1.449 | 6.556 | 0.303 | -0.556 | -0.302 | 6.031 |
| 8 | 0.209 | 6.418 | 0.239 | -4.092 | -4.157 | 0.869 | 1.105 | 6.344 | 0.294 | -2.400 | -3.134 | 3.227 |
| 9 | 0.000 | 6.180 | 0.019 | -37.544 | -8.464 | -2.962 | 1.067 | 6.282 | 0.291 | -4.242 | -1.730 | 3.410 |
| 10 | 0.404 | 6.585 | 0.259 | 1.191 | -0.077 | 2.401 | 1.328 | 6.532 | 0.301 | 1.618 | 1.157 | 5.325 |
| 11 | 0.636 | 6.580 | 0.274 | 1.979 | -0.595 | 4.961 | 1.403 | 6.339 | 0.303 | 3.036 | -0.986 | 6.759 |
| 12 | 0.605 | 6.756 | 0.271 | -3.023 | -2.302 | 2.048 | 1.342 | 6.498 | 0.300 | -4.417 | -3.814 | 3.995 |
| 13 | 0.951 | 6.934 | 0.288 | 3.375 | 4.663 | 4.901 | 1.681 | 6.666 | 0.310 | 2.819 | 4.069 | 6.419 |
| 14 | 0.275 | 6.354 | 0.245 | -0.864 | -5.640 | -0.975 | 1.229 | 6.362 | 0.297 | -0.387 | -4.859 | 2.924 |
| 15 | 0.480 | 6.798 | 0.264 | -2.785 | 1.717 | -0.643 | 1.293 | 6.614 | 0.299 | -2.687 | 0.916 | 2.121 |
| 16 | 0.514 | 6.573 | 0.267 | -5.178 | 0.141 | 9.159 | 1.387 | 6.473 | 0.303 | -4.220 | 1.580 | 13.123 |
| 17 | 0.465 | 6.575 | 0.263 | -1.843 | 1.480 | 1.312 | 1.217 | 6.364 | 0.297 | -2.104 | 0.257 | 2.697 |
| 18 | 0.685 | 6.819 | 0.276 | 4.273 | -0.749 | 3.491 | 1.376 | 6.580 | 0.302 | 2.424 | -1.195 | 4.084 |
| 19 | 0.741 | 6.733 | 0.279 | 1.170 | -1.917 | 1.392 | 1.492 | 6.515 | 0.305 | 0.850 | -3.270 | 3.387 |
| 20 | 0.322 | 6.464 | 0.252 | 2.239 | -1.157 | -3.693 | 1.222 | 6.398 | 0.298 | 3.403 | 0.764 | 0.861 |

Before, the sinks carried 0.000 to 0.951 uA, and sample 9 left cmc1 at 19 mV and V1 38 mV below vcm. After, they
carry 1.067 to 1.681 uA (sample 9 the lowest), cmc1 stays between 0.291 and 0.310 V, and V1 and V2 stay within 5 mV
of vcm. V3's offset spreads as before, with a standard deviation of 3.2 mV over the twenty samples, about a mean of
4.7 mV in place of 2.1 mV, and reaches 13.1 mV on sample 16.
