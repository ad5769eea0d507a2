# CM sinks of Gm1 at ss_cold over mismatch

The review bench cm_sinks takes the DC operating point of the filter at the mid codes (f = 128, q = 16) in the
filter's fixture, and prints the smaller standing current of Gm1's two CM sinks, cmc1, and the CM offsets of V1 and
V2 from vcm. Both runs are `signoff sim review/meaqf_review.toml cm_sinks --corner ss_cold --schematic`, twenty
mismatch samples each, every cell from its schematic. "Before" is commit 5abef58, with the bench and the review
configuration copied in; "after" is the commit that made the level-shift sinks 2 uA, the vbo mirror 2u/16u and the
CMFB mirrors 5/8 and 4/6. Sample 9 is the draw whose CM loops failed at ss_hot, at ss_cold and at tt with 1.08 V
and 0 C before the change.

| Sample | sink_gm1_ua before | cmc1_v before | v1_offset_mv before | v2_offset_mv before | sink_gm1_ua after | cmc1_v after | v1_offset_mv after | v2_offset_mv after |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.529 | 0.267 | 1.300 | 0.200 | 1.521 | 0.306 | 3.008 | 1.444 |
| 2 | 0.857 | 0.283 | 4.889 | 4.172 | 1.469 | 0.304 | 3.467 | 1.683 |
| 3 | 0.522 | 0.266 | -2.350 | -0.991 | 1.379 | 0.301 | -1.664 | 0.237 |
| 4 | 0.582 | 0.270 | -0.636 | -0.606 | 1.358 | 0.301 | -1.728 | -0.621 |
| 5 | 0.465 | 0.262 | 0.826 | -5.061 | 1.352 | 0.301 | 1.109 | -4.098 |
| 6 | 0.648 | 0.274 | 1.241 | 3.210 | 1.355 | 0.301 | 0.291 | 2.348 |
| 7 | 0.712 | 0.276 | 0.497 | -0.014 | 1.449 | 0.303 | -0.556 | -0.302 |
| 8 | 0.209 | 0.239 | -4.092 | -4.157 | 1.105 | 0.294 | -2.400 | -3.134 |
| 9 | 0.000 | 0.019 | -37.544 | -8.464 | 1.067 | 0.291 | -4.242 | -1.730 |
| 10 | 0.404 | 0.259 | 1.191 | -0.077 | 1.328 | 0.301 | 1.618 | 1.157 |
| 11 | 0.636 | 0.274 | 1.979 | -0.595 | 1.403 | 0.303 | 3.036 | -0.986 |
| 12 | 0.605 | 0.271 | -3.023 | -2.302 | 1.342 | 0.300 | -4.417 | -3.814 |
| 13 | 0.951 | 0.288 | 3.375 | 4.663 | 1.681 | 0.310 | 2.819 | 4.069 |
| 14 | 0.275 | 0.245 | -0.864 | -5.640 | 1.229 | 0.297 | -0.387 | -4.859 |
| 15 | 0.480 | 0.264 | -2.785 | 1.717 | 1.293 | 0.299 | -2.687 | 0.916 |
| 16 | 0.514 | 0.267 | -5.178 | 0.141 | 1.387 | 0.303 | -4.220 | 1.580 |
| 17 | 0.465 | 0.263 | -1.843 | 1.480 | 1.217 | 0.297 | -2.104 | 0.257 |
| 18 | 0.685 | 0.276 | 4.273 | -0.749 | 1.376 | 0.302 | 2.424 | -1.195 |
| 19 | 0.741 | 0.279 | 1.170 | -1.917 | 1.492 | 0.305 | 0.850 | -3.270 |
| 20 | 0.322 | 0.252 | 2.239 | -1.157 | 1.222 | 0.298 | 3.403 | 0.764 |

Before, the sinks carried 0.000 to 0.951 uA, and sample 9 left cmc1 at 19 mV and V1 38 mV below vcm. After, they
carry 1.067 to 1.681 uA (sample 9 the lowest), cmc1 stays between 0.291 and 0.310 V, and V1 and V2 stay within 5 mV
of vcm.
