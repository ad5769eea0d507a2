# Sign-off runs with the drawn meaqf_int2

## Commit ccf4672, six cores, and the README's commands on two

`.ci/run` on a clean clone of commit ccf4672 with an empty HOME and CI=true, on 2026-12-25, pinned to six cores
(`taskset -c 2-7`) of the eight-core machine, took 35 min 21 s of wall time (2121 s) and exited with 0; its processes
used 171 min of CPU time. At the same time, on cores 0 and 1, another clean clone with an empty HOME ran every make
target that the README names besides test and signoff, which the `.ci/run` covers: `make trim` (47 s), `make cells`,
`make layout`, `make rules` and `make doc/layout.png` (5 s together), `make qtemp` (531 s), `make crossings` (337 s)
and `make review` (358 s). Each exited with 0, and the clone's tree was unchanged afterwards, so the committed records
and plots are those that the targets write.

| Part | Time | Verdict |
|---|---|---|
| packages, `make test` (191 tests, layout, rules), `make trim` | 84 s | passed |
| `signoff run signoff/meaqf.toml`, spec | 1654 s | OPEN: 21 of 27 items passed; the four model rows (not built), noise at ff_hot and level_gain at ff_cold are on signoff/pending |
| `signoff run signoff/meaqf.toml`, faults | 319 s | PASS: cc_on_diode_side caught by function_tt |
| `signoff run signoff/meaqf_int2.toml` | about 65 s | OPEN: DRC, LVS, pex and int2_cmfb passed; layout_mirror_gate and cc_on_diode_side_schematic caught by LVS; layout_cc_swap is the listed miss |
| all of signoff | 2037 s | SIGNOFF OPEN for both configurations |

Its values.csv of both configurations is the same, line for line, as runs/values_extracted.csv and
runs/values_int2_extracted.csv.

## Commit ca9492b, eight cores

`.ci/run` on a clean clone of commit ca9492b with an empty HOME and CI=true, on 2026-12-25, on all eight cores of
the machine, took 26 min 45 s of wall time (1605 s) and exited with 0; its processes used 160 min of CPU time. Two
short runs of the review bench cm_sinks (operating points only) shared the machine for about a minute. Commit
ca9492b holds the 2 uA level shift of 12ab7ec, and the commits after it change records, documents and the review
bench cm_sinks, which CI does not run.

| Part | Time | Verdict |
|---|---|---|
| packages, `make test` (191 tests, layout, rules), `make trim` | 66 s | passed |
| `signoff run signoff/meaqf.toml`, spec | 1168 s | OPEN: 21 of 27 items passed; the four model rows (not built), noise at ff_hot and level_gain at ff_cold are on signoff/pending |
| `signoff run signoff/meaqf.toml`, faults | 305 s | PASS: cc_on_diode_side caught by function_tt |
| `signoff run signoff/meaqf_int2.toml` | about 65 s | OPEN: DRC, LVS, pex and int2_cmfb passed; layout_mirror_gate and cc_on_diode_side_schematic caught by LVS; layout_cc_swap is the listed miss |
| all of signoff | 1539 s | SIGNOFF OPEN for both configurations |

Its values.csv is the same, line for line, as runs/values_extracted.csv, which came from `signoff run
signoff/meaqf.toml` on the working tree of 12ab7ec; runs/values_int2_extracted.csv is its meaqf_int2 run. The
mismatch rows q_mismatch_ss_hot (37.46 to 39.14), q_mismatch_ss_cold (34.26 to 36.17), q_mismatch_tt_low (34.39 to
36.04), and the f0 and gain rows of the last two, are met on every sample. The trim ran 59 times, 20 more than
before for the new rows, which with the thd, thd480 and function benches sets most of the time.

## Commit cfc9556, two cores

`.ci/run` on a clean clone of commit cfc9556 with an empty HOME and CI=true, on 2026-12-25, pinned to two cores
(`taskset -c 0,1`) of the eight-core machine, took 45 min 23 s of wall time (2723 s) and exited with 0; its processes
used 85 min 50 s of CPU time. Nothing else ran on the machine. Its verdicts and figures are those of the six-core run
of 1061e0d below, whose benches and circuit it shares (cfc9556 adds records and documents, and the view named in the
records of `make qtemp` and `make crossings`).

| Part | Time | Verdict |
|---|---|---|
| packages, `make test` (191 tests, layout, rules), `make trim` | 53 s | passed |
| `signoff run signoff/meaqf.toml`, spec | 2441 s | OPEN: 14 of 21 items passed; the four model rows (not built), noise at ff_hot, level_gain at ff_cold and q_mismatch_ss_hot are on signoff/pending |
| `signoff run signoff/meaqf.toml`, faults | 177 s | PASS: cc_on_diode_side caught by function_tt |
| `signoff run signoff/meaqf_int2.toml` | about 70 s | OPEN: DRC, LVS, pex and int2_cmfb passed; layout_mirror_gate and cc_on_diode_side_schematic caught by LVS; layout_cc_swap is the listed miss |
| all of signoff | 2670 s | SIGNOFF OPEN for both configurations |

## Commit 1061e0d, six cores

`.ci/run` on a clean clone of commit 1061e0d with an empty HOME and CI=true, on 2026-12-25, pinned to six cores
(`taskset -c 2-7`) of the eight-core machine, took 20 min 15 s of wall time (1215 s) and exited with 0; its processes
used 94 min 22 s of CPU time. Every make target that the README names ran on cores 0 and 1 of another clean clone
with an empty HOME at the same time, and exited with 0: `make trim` (24 s), `make cells`, `make layout`, `make
rules` and `make doc/layout.png` (4 s together) on 1061e0d, and `make qtemp` (323 s), `make crossings` (192 s) and
`make review` (226 s) on 93b0971, whose records are runs/q_temperature.md, runs/crossings.md and the review records.

| Part | Time | Verdict |
|---|---|---|
| packages, `make test` (190 tests, layout, rules), `make trim` | 56 s | passed |
| `signoff run signoff/meaqf.toml`, spec | 901 s | OPEN: 14 of 21 items passed; the four model rows (not built), noise at ff_hot, level_gain at ff_cold and q_mismatch_ss_hot are on signoff/pending |
| `signoff run signoff/meaqf.toml`, faults | 227 s | PASS: cc_on_diode_side caught by function_tt |
| `signoff run signoff/meaqf_int2.toml` | about 30 s | OPEN: DRC, LVS, pex and int2_cmfb passed; layout_mirror_gate and cc_on_diode_side_schematic caught by LVS; layout_cc_swap is the listed miss |
| all of signoff | 1159 s | SIGNOFF OPEN for both configurations |

The figures of the filter are runs/values_extracted.csv (the spec folder's values.csv of this run) and those of
meaqf_int2 alone runs/values_int2_extracted.csv. q_mismatch_ff_cold reads 31.67 to 32.69 over its ten samples and
is met. q_mismatch_ss_hot reads 6.49 on sample 9 and 41.45 on sample 7, and 38.5 to 40.7 on the others.

Time per bench and corner on one core, from the start and end of each command log of this run (s):

| Bench | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| thd480 | 231 | 266 | 285 | 184 | 262 |
| thd | 175 | 211 | 199 | 191 | 183 |
| function | 186 | 208 | 215 | 222 | 190 |
| powerup | 39 | 45 | 31 | 31 | 31 |
| cmfb | 22 | 25 | 26 | 18 | 20 |
| trim | 32 | 57 | 58 | 48 | 58 |

The trim's 29 other runs (the four q_drift points and ten mismatch samples at tt, ss_hot and ff_cold) took 30 to 67 s
each. Every operating point of the trim is now carried over from the nearest one solved by dc sweeps, which takes
about 3.5 s a point against 2 to 3 s of gmin stepping before, but the operating point of every later analysis then
starts next to its answer. The thd, thd480 and function benches took 10% to 40% less than in the two-core run of
3550073 below, which shared the machine with another run, so the two are no controlled comparison.

## Commit 3550073, two cores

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

- Extracted: the six-core run of commit 1061e0d above (runs/values_extracted.csv).
- Schematic: `signoff sim signoff/meaqf.toml trim thd thd480 noise cmfb supply function powerup -j 6 --schematic`
  on the same clean clone after that run, on six cores (runs/values_schematic.csv). It took 563 s and exited with 1,
  as its rows noise and level_gain are missed on the schematic too.
