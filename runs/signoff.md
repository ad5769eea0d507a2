# Sign-off run with the drawn meaqf_int2

`.ci/run` on a clean clone of commit 3550073 with an empty HOME and CI=true, on 2026-12-24, pinned to two cores
(`taskset -c 0,1`) of an eight-core machine, took 58 min 18 s of wall time (3498 s) and exited with 0. For its first
22 minutes a schematic run of the same benches (below) ran on the other six cores; nothing else ran on cores 0 and 1.

| Part | Time | Verdict |
|---|---|---|
| packages, `make test` (166 tests, layout, rules) | 35 s | passed |
| `signoff run signoff/meaqf.toml`, spec | 3059 s | OPEN: 14 of 19 items passed; the four model rows (not built) and level_gain at ff_cold are on signoff/pending |
| `signoff run signoff/meaqf.toml`, faults | 298 s | PASS: cc_on_diode_side caught by function_tt |
| `signoff run signoff/meaqf_int2.toml` | 136 s | OPEN: DRC (24 s), LVS (6 s), pex (3 s) and int2_cmfb (89 s) passed; layout_cc_swap is the listed miss |
| all of signoff | 3463 s | SIGNOFF OPEN for both configurations |

The previous clean-clone run, on commit 318e97a, took 80 min 54 s on two cores and exited with 1: the fault
cc_on_diode_side edited only the schematic, which the extracted meaqf_int2 no longer used. Between the two, the trim
searches took half the evaluations, the thd benches' second drive came from a describing function of the first run,
the power-up bench took 100 ns steps (runs/powerup_step.md), and the fault made its slip in the layout script too
(doc/design_notes.rst).

The extracted figures of the filter are runs/values_extracted.csv (the spec folder's values.csv of this run), and
those of the CM loop of meaqf_int2 alone are runs/values_int2_extracted.csv: 64.03 deg at tt, 64.40 at ss_cold,
62.10 at ss_hot, 61.69 at ff_hot and 64.77 at ff_cold, against at least 55. The stretch row thd_480 has no value in
values.csv, because ff_cold gave none: the output compresses at 433.8 mVpp there. Its other figures, from the thd480
command logs, are 0.379% at tt, 0.373% at ss_cold, 0.279% at ss_hot and 0.337% at ff_hot.

Time per bench and corner on one core, from the start and end of each command log of this run (s):

| Bench | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| thd480 | 366 | 414 | 418 | 235 | 317 |
| thd | 292 | 365 | 348 | 296 | 260 |
| function | 261 | 296 | 357 | 312 | 335 |
| powerup | 62 | 79 | 66 | 61 | 57 |
| trim | 24 to 44 (tt, its 4 drift points and 10 samples) | 64 | 62 | 39 | 49 |

Little margin is left under the 60 minutes: the transients of thd, thd480 and function take four fifths of the spec
time, and a model bench at every corner will add to it.

## Runs behind the README's table

- Extracted: the run above (runs/values_extracted.csv).
- Schematic: `signoff sim signoff/meaqf.toml trim thd thd480 noise cmfb supply function powerup -j 6 --schematic`
  on a working copy at commit 3550073, on six cores beside the run above (runs/values_schematic.csv).
