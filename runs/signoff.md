# Sign-off run with the drawn meaqf_int2

`.ci/run` on a clean clone of commit 318e97a with an empty HOME, on 2026-12-24, pinned to two cores
(`taskset -c 0,1`), took 80 min 54 s of wall time (4854 s), past the 60 minutes allowed, and ended with exit 1 at
`signoff run signoff/meaqf.toml`: SIGNOFF FAIL, because the fault cc_on_diode_side was not caught. Its patch edits
the schematic of meaqf_ota, and the filter now simulates the extracted meaqf_int2, which the patch does not reach.
The spec check itself was OPEN: 14 of 19 items passed, and the five that failed are on signoff/pending (the four
model rows, and level_gain at -2.2483 dB at ff_cold). The spec check took 4508 s and the fault 307 s. The run stopped
there, so `signoff run signoff/meaqf_int2.toml` did not run in it.

After that run, the miss of cc_on_diode_side was listed in signoff/pending, the same patch was added as a fault of
signoff/meaqf_int2.toml (caught by LVS), and `signoff run signoff/meaqf_int2.toml` was run by hand in the same
clone: SIGNOFF OPEN, with DRC, LVS, pex and int2_cmfb passing and layout_cc_swap the listed miss. A whole `.ci/run`
with these changes has not been made. The time on two cores is listed in signoff/pending (ci_two_core_time).

The spec folder of the CI run was emptied by a later `signoff run --only faults` in the same clone, so its
values.csv was not kept. The figures below were read from its command logs before that (trim, thd, function and
powerup) or printed in its summary.

| Figure (extracted meaqf_int2, .ci/run on 318e97a) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| f0 after trim (kHz) | 456.0 | 458.0 | 451.3 | 452.8 | 461.1 |
| Q after trim | 34.39 | 35.01 | 39.12 | 36.17 | 32.00 |
| gain at f0 (dB) | +0.54 | +0.67 | +1.67 | +0.99 | -0.04 |
| THD at 300 mVpp (%) | 0.122 | 0.118 | 0.063 | 0.118 | 0.175 |
| shift of f0 at 300 mVpp (%) | -1.03 | -1.02 | -0.65 | -0.99 | -1.41 |
| rejection (dB) | 23.9 | 24.6 | 22.8 | 22.8 | 24.2 |
| CM settling (us) | 25.4 | 31.5 | 30.8 | not read | not read |

Q over the ten mismatch samples at tt ran from 34.01 to 35.40. level_gain ran from -2.2483 dB (ff_cold) to
+0.7571 dB. THD at 480 mVpp had no figure at ff_cold, where the output compresses at 427.1 mVpp.

The CM loop of meaqf_int2 alone (`signoff run signoff/meaqf_int2.toml`, by hand, same clone): 64.03 deg at tt,
64.40 at ss_cold, 62.10 at ss_hot, 61.69 at ff_hot, 64.77 at ff_cold, against at least 55.

## Runs behind the README's table

- Schematic: `signoff sim signoff/meaqf.toml trim thd thd480 noise cmfb supply function powerup -j 3 --schematic`
  on a copy of the tree with the circuit of 318e97a (runs/values_schematic.csv).
- Extracted, trim rows: `signoff sim signoff/meaqf.toml trim --samples 0 -j 5` on the layout of 318e97a
  (runs/values_extracted_trim.csv).
- Extracted, other rows: the same benches as the schematic run on the layout of bafb7b2, whose amplifier differs
  from 318e97a's only in the routes of gp, gn, dp and dn (runs/values_extracted_preview.csv). Its trim rows are not
  used, because Q and gain at ss_hot moved with those routes (doc/design_notes.rst, "Layout: Q at the slow hot
  corner").
