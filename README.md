# MEAQF

MEAQF is the IF channel filter in the receiver of a wearable patient monitor: a fully balanced gm-C bandpass biquad
with f0 = 455 kHz and Q = 35, drawing under 120 uA from 1.2 V, on IHP SG13G2 sg13_lv devices. Two integrators with
cap_cmim banks and a resistive summing node V3 are built from one source-degenerated OTA: rppd between the sources of
a PMOS pair, a 1:1 NMOS output mirror in weak inversion with rppd under each device, its diode side level-shifted
and both sides cascoded at a replica-biased vbc, self-cascoded PMOS output sources, and CM sinks driven by the CMFB.
V3's grounded conductance is a pair of rppd resistors whose centre tap carries V3's common mode. An 8-bit f0 code
switches cap_cmim units on both integrating nodes. A 5-bit Q code switches a floating cap_cmim array across the Rs
of the output-side mirror devices of Gm2, whose zero cancels the lag of the OTAs and of V3's parasitic capacitance.
The filter carries the design of "Operational transconductance amplifier for high-Q continuous-time filters" to this
process.

## Block diagram

```
 inp/inn ---> Gm6 ---+
                     v           V3: R5 pair (centre tap to meaqf_cmfb3)
 V1 ---> Gm4 ------->o---> meaqf_int2 (Gm2, Cc array, meaqf_cmfb) ---> V2 = outp/outn ---> next stage
 ^                   ^                                                 |
 |                   +--------- Gm3 (damping) <------------------------+
 +-- f0 bank C1 <---- Gm1 (inverting) <--------------------------------+      f0 bank C2 on V2
```

| Cell | What it is |
|---|---|
| meaqf_ota | Gm1, Gm2, Gm4: 17.7 uS at tt on the schematic (ota_cc_phase, runs/review_benches.txt), 7.5 uA tails |
| meaqf_ota_damp | Gm3 and Gm6, about G5/32, with a 5:1 mirror and 1 uA tails |
| meaqf_cmfb | CM loop of V1 and V2: gate sense, a copy of the sense current taken from cmc |
| meaqf_cmfb3 | CM loop of V3: senses the R5 centre tap, with 10.8 pF on the tap behind 5 kOhm |
| meaqf_ccarray | Cc: 3.08 pF fixed and 5 bits of 149 fF by design (3.08 to 7.83 pF at tt on the schematic, ccarray_c), floating between sp and sn |
| meaqf_capbank | f0 bank: 170 fixed and 255 switched units of 41 fF per side by design (7.05 to 17.4 pF at tt on the schematic, capbank_range) |
| meaqf_bias | vbp (the ibias diode), vbo for the output sources, vbn for the level-shift sinks, vbc from a cascode replica |
| meaqf_vcm | vcm at the centre of the CM window, from replicas of both edges |
| meaqf_int2 | the second integrator: meaqf_ota, meaqf_cmfb, meaqf_ccarray, drawn in Magic (doc/layout.rst), 357.95 um by 219.45 um |
| meaqf_biquad | the filter, hand-written SPICE in spice/, with the R5 pair |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | in | differential input, CM at vcm, 300 mVpp nominal |
| outp, outn | out | bandpass output, loaded by the next stage's input OTA |
| vcm | out | the filter's CM, for the stage that drives inp and inn |
| ibias | in | 1.0 uA at 27 C, sunk, proportional to absolute temperature |
| f7 to f0 | in | f0 code, static CMOS levels, mid code 128 |
| q4 to q0 | in | Q code, static CMOS levels, mid code 16 |

## Results

Each cell gives the schematic figure, then the figure with the extracted meaqf_int2 in place of its schematic (the
other cells stay schematics), both from the benches of commit 1061e0d (runs/signoff.md). The extracted figures are
those of the `.ci/run` of that commit on a clean clone (runs/values_extracted.csv), and the schematic figures come
from `signoff sim signoff/meaqf.toml trim thd thd480 noise cmfb supply function powerup -j 6 --schematic` on the same
commit (runs/values_schematic.csv). The tables are written by `python3 -m meaqf.views` from those two files. A row
is met where every corner meets it. Everything unmet stands in signoff/pending with its reason.

Trim rows (limits: f0 445.9 to 464.1 kHz, Q 30 to 41, gain -2 to 2 dB; q_drift holds the tt codes over 0 C to 70 C
and 1.08 V to 1.32 V and shows the largest Q):

| Row | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| f0 | 456.6 / 456 | 458.3 / 458 | 451.6 / 451.3 | 452.2 / 452.8 | 460.7 / 461.1 |
| q | 34.6 / 34.38 | 35.41 / 35.01 | 39.33 / 39.12 | 36.07 / 36.17 | 32.16 / 32 |
| gain | 0.6268 / 0.5364 | 0.8039 / 0.6738 | 1.75 / 1.674 | 1.006 / 0.9881 | 0.03598 / -0.03982 |
| q_drift | 39.05 / 39.01 | - / - | - / - | - / - | - / - |

Other rows (limits: the three mismatch rows 30 to 41, thd at most 1%, noise at most 1 mVrms, cmfb_pm at least 55 deg,
idd at most 120 uA, function at least 17 dB, powerup at most 100 us, level_gain -2 to 2 dB, level_f0 -2% to 2%,
op_dc at most 5 mV). q_mismatch shows the largest Q of its ten samples at tt, and q_mismatch_ss_hot and
q_mismatch_ff_cold the smallest of theirs; the samples of the two views are different draws, because the extracted
netlist holds each finger as a device of its own.

| Row | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| q_mismatch | 35.34 / 35.39 | - / - | - / - | - / - | - / - |
| q_mismatch_ss_hot | - / - | - / - | 38.43 / 6.49 | - / - | - / - |
| q_mismatch_ff_cold | - / - | - / - | - / - | - / - | 31.77 / 31.67 |
| thd | 0.1249 / 0.1251 | 0.119 / 0.1212 | 0.06585 / 0.0665 | 0.1212 / 0.1213 | 0.1865 / 0.1819 |
| noise | 0.8107 / 0.7812 | 0.6758 / 0.6557 | 0.7776 / 0.755 | 1.105 / 1.048 | 0.9154 / 0.8704 |
| cmfb_pm | 66.97 / 66.15 | 67.23 / 66.61 | 65.05 / 64.37 | 64.62 / 63.6 | 67.56 / 66.62 |
| idd | 112.7 / 112.7 | 110.5 / 110.5 | 110.5 / 110.5 | 114.7 / 114.7 | 114.7 / 114.7 |
| function_tt | 24.12 / 23.91 | - / - | - / - | - / - | - / - |
| function | 24.12 / 23.91 | 24.77 / 24.63 | 22.95 / 22.79 | 22.54 / 22.82 | 24.29 / 24.18 |
| powerup | 25.23 / 25.4 | 31.29 / 31.54 | 30.58 / 30.81 | 22.73 / 22.85 | 21.98 / 22.09 |
| level_gain | -0.9931 / -1.057 | -0.8639 / -0.9441 | 0.7385 / 0.6865 | -0.6699 / -0.6869 | -2.31 / -2.363 |
| level_f0 | -1.048 / -1.051 | -1.037 / -1.04 | -0.6694 / -0.6748 | -1.009 / -1.012 | -1.454 / -1.459 |
| op_dc | 0.0001127 / 0.0002266 | 0.0004949 / 0.0006957 | 0.0006168 / 0.0006876 | 0.001544 / 0.001626 | 0.0003278 / 0.0003917 |

The stretch row thd_480 has no figure at ff_cold, where the output compresses near 434 mVpp in both views; at the
other corners it runs from 0.258% to 0.378% on the schematic and from 0.279% to 0.379% extracted (the thd480 command
logs of the same two runs).

Three rows are unmet and stand in signoff/pending. The noise at ff_hot is 1.105 mVrms on the schematic and 1.048
mVrms extracted, at the mid codes before trim, where the untrimmed Q is 40.4 and 36.5. The noise bench integrates
the output density by the trapezoid rule: ngspice's own integral, which the bench of earlier commits read, drops the
flanks of a peak above Q = 27 and had put ff_hot at 0.596 and 0.783 mVrms (runs/noise_ff_hot.md). Gm1, Gm2 and Gm4
give 95% of the noise (doc/budget.rst). level_gain is -2.31 dB on the schematic and -2.36 dB extracted at ff_cold.
Of the ten mismatch samples at ss_hot, one loses V1's CM loop at 1.08 V and 70 C on the extracted view and reads Q =
6.5, and another reads 41.4 at q code 1, while the ten schematic samples read 38.4 to 41.0. The CM loop of meaqf_int2
alone, loaded with the C2 bank at the mid f0 code and the next stage's inputs, keeps at least 55 deg of margin at
every corner on the extracted netlist (int2_cmfb, runs/signoff.md). The first complete layout raised Q at ss_hot to
40.9 and the gain there to 2.07 dB, which the routes of 318e97a mended (doc/design_notes.rst).

The untrimmed Q at mid codes runs from 19.2 (ss_cold) to 36.5 (ff_hot), and the untrimmed f0 from 398.4 kHz to 568.7
kHz, extracted (20.4 to 40.3 and 399.8 to 571.2 kHz on the schematic), from the trim bench of the two runs of commit
1061e0d above. Held at its trimmed codes, Q stays between 31.3 and 39.1 and f0 between 448.9 and 461.1 kHz from 0 C
to 70 C at 1.08, 1.2 and 1.32 V for tt, ss and ff (`make qtemp` on commit 93b0971, runs/q_temperature.md, with the
extracted meaqf_int2). Q rises with temperature and falls with supply at every process, so the Cc lead does not yet
track the lags that it cancels.

![Q against temperature at the trimmed codes](doc/q_temperature.png)

![Response at tt after trim](doc/response_tt.png)

The plot is written by `make trim` (build/response_tt.png), from the schematic at tt.

## Layout

meaqf_int2 is drawn by layout/meaqf_int2.tcl on the kit's device generators: the amplifier on the left, the Cc
array of 72 units in one common-centroid array with a ring of dummy units on the right. The input pair, the mirror
quad and the degeneration halves are in common centroid or interdigitated with dummies, and every N+ area lies
within 15.8 um of a substrate tie (LU.b, `make rules`). It passes the kit's DRC deck and LVS, and the filter's
sign-off simulates its extracted netlist (capacitance only, 2.60 pF of wiring in all). doc/layout.rst gives the
floorplan, the matching, the wiring capacitance per net and the rule figures.

![Layout of meaqf_int2](doc/layout.png)

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its shared library at
/usr/local/lib/libngspice.so, xschem, Magic, Netgen, GNU make, Python 3.11 with numpy, scipy, matplotlib and pytest,
a Python with KLayout's module (`PYTHON_EXE`, /opt/eda/bin/python by default), and `signoff`, the sign-off tool of
this workplace. `signoff run signoff/meaqf_int2.toml` judges the drawn meaqf_int2 (DRC in the kit's KLayout deck,
LVS, extraction and the CM loop of the block alone), and `signoff run signoff/meaqf.toml` judges the filter on
transistors at five corners of process, supply and temperature, with the extracted meaqf_int2 in place of its
schematic. The last line of each is the verdict, and only SIGNOFF PASS is signed off. Until then the open items
stand in signoff/pending, which CI prints.

## Commands

On a fresh machine, from the top of the repository:

```
make trim    # installs the Python packages, netlists the cells, trims at tt and writes build/response_tt.png
make test    # installs the Python packages, netlists the cells, draws meaqf_int2, runs the tests and the rule figures
```

`make layout` draws meaqf_int2 into build/gds/meaqf_int2.gds, `make rules` measures LU.b and the wide-line spaces on
it (meaqf/layout_rules.py), and `make doc/layout.png` writes the plot of the layout. `make signoff` runs the sign-off and `make review` repeats the runs of the design review into runs/. Two targets run
what CI does not: `make qtemp` trims tt, ss and ff once at 1.2 V and 27 C and holds the codes from 0 C to 70 C at
1.08, 1.2 and 1.32 V (runs/q_temperature.md, doc/q_temperature.png), and `make crossings` runs the shortest block
benches and the trim at the crossings of process, passives, supply and temperature (runs/crossings.md). Both go
through review/meaqf_review.toml, a configuration outside signoff/.

The leaf schematics in cells/ are the edited sources, with the reason for each size beside its devices. Only the
two regular arrays, meaqf_capbank and meaqf_ccarray, are typed out, by cells/gen_arrays.py (`make cells`), and a
test checks that the script reproduces them.

## Documents

doc/design_review.rst holds the findings of the design reviews and what covers them, doc/budget.rst the plan's
budgets against the blocks (supply, noise, CM window, Q terms, level), doc/layout.rst the layout of meaqf_int2, and
doc/design_notes.rst each design failure met so far with its cause and fix. runs/ holds the recorded runs: the sign-off, the review benches, the Q sweep, the
crossings, and the attempts on the level row.
