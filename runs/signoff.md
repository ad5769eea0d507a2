# Sign-off run of the revised circuit

`.ci/run` on a clean clone of commit e0d9a13 with an empty HOME, on 2026-12-24, pinned to two cores
(`taskset -c 0,1`). The whole run (install, `make test`, `signoff run signoff/meaqf.toml`) took 46 min 3 s of wall
time and 89 min (5311 s user, 22 s system) of CPU time (`/usr/bin/time`). The verdict was SIGNOFF OPEN with exit 0:
the items that fail stand in signoff/pending (the four model rows, whose model is not built, and level_gain at
ff_cold). The fault cc_on_diode_side was caught: with it, function_tt read -30.5 dB against 23.7 dB on the clean
design.

Two earlier runs of the same circuit on this machine: commit b4444f4 on eight cores took 29 min 23 s of wall time
and 190 min of CPU time, and commit 5e9b49a on two cores took 70 min 32 s, past the 60 minutes allowed; both gave
the figures below. The trim's operating points then came from some 640 iterations of gmin stepping each; the trim
now starts them from a nodeset (doc/design_notes.rst, "Bench: the sign-off took 70 minutes on two cores"), and its
codes and figures are unchanged to the digits printed here. Commit 5d2b133, which kept that nodeset at the corners'
own supply and temperature, failed at ss_cold (42 min 25 s on two cores) and is described in the same note.

All figures are from the schematic netlists, at each corner's own supply and temperature; "none" means that the
bench printed no such figure there.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| f0 after trim (kHz) | 455.4 | 458.9 | 452.5 | 452.5 | 460.9 |
| Q after trim | 34.19 | 34.70 | 38.74 | 36.03 | 31.86 |
| gain at f0 (dB) | +0.51 | +0.61 | +1.61 | +0.99 | -0.05 |
| f code | 140 | 93 | 93 | 201 | 201 |
| q code | 10 | 5 | 5 | 17 | 17 |
| f0 at mid codes (kHz) | 473.7 | 406.3 | 400.6 | 561.0 | 571.4 |
| Q at mid codes | 26.4 | 20.8 | 22.2 | 42.6 | 35.5 |
| THD at 300 mVpp (%) | 0.118 | 0.110 | 0.047 | 0.114 | 0.179 |
| shift of f0 at 300 mVpp (%) | -1.02 | -0.99 | -0.55 | -0.98 | -1.39 |
| gain at f0 at 300 mVpp (dB) | -0.99 | -0.87 | +0.92 | -0.58 | -2.21 |
| THD at 480 mVpp, stretch (%) | 0.363 | 0.353 | 0.157 | 0.336 | none |
| output noise (mVrms) | 0.798 | 0.671 | 0.772 | 0.533 | 0.699 |
| worst CMFB margin (deg) | 66.96 | 67.21 | 65.04 | 64.62 | 67.54 |
| V3 loop margin (deg) | 80.8 | 84.4 | 81.1 | 74.5 | 78.5 |
| supply at 1.2 V, 27 C (uA) | 112.7 | 110.5 | 110.5 | 114.7 | 114.7 |
| rejection (dB) | 23.7 | 24.7 | 23.5 | 22.7 | 24.1 |
| CM settling (us) | 25.3 | 31.6 | 30.9 | 22.8 | 22.0 |
| DC point against the end of the start (mV) | 0.00016 | 0.00055 | 0.00063 | 0.0014 | 0.00042 |

Q after trim over the ten mismatch samples at tt: 33.90 to 35.61. V3's offset, the trim's DC check, was equal
before the search and after the measurement in every sample.

Q after trim at tt, held at the codes chosen at 1.2 V and 27 C (row q_drift): 34.73 at 0 C and 1.08 V, 31.54 at
0 C and 1.32 V, 38.71 at 70 C and 1.08 V, 35.44 at 70 C and 1.32 V.

At 480 mVpp the output at ff_cold compresses near 428 mVpp (it grows as the drive to the 0.19), so the stretch row
has no figure there.
