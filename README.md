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
| meaqf_ota | Gm1, Gm2, Gm4: 17.5 uS at tt on the schematic (ota_cc_phase, runs/review_benches.txt), 7.5 uA tails |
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
| vcm | out | the filter's CM, for the stage that drives inp and inn; it drives gates only and takes no DC load, as it is the centre of a divider of two long rppd resistors |
| ibias | in | 1.0 uA at 27 C, sunk, proportional to absolute temperature; every figure below is taken with 10 MOhm from ibias to vss beside the 1.0 uA source, as in benches/fixture_biquad.sp |
| f7 to f0 | in | f0 code, static CMOS levels, mid code 128 |
| q4 to q0 | in | Q code, static CMOS levels, mid code 16 |

## Results

Each cell gives the schematic figure, then the figure with the extracted meaqf_int2 in place of its schematic (the
other cells stay schematics), both from the benches of commit 12ab7ec. The extracted figures are those of `signoff run
signoff/meaqf.toml` on that commit (runs/values_extracted.csv), and the schematic figures come from `signoff sim
signoff/meaqf.toml trim thd thd480 noise cmfb supply function powerup -j 5 --schematic` on the same commit
(runs/values_schematic.csv). The tables are written by `python3 -m meaqf.views` from those two files. A row is met
where every corner meets it. Everything unmet stands in signoff/pending with its reason.

Trim rows (limits: f0 445.9 to 464.1 kHz, Q 30 to 41, gain -2 to 2 dB; q_drift holds the tt codes over 0 C to 70 C
and 1.08 V to 1.32 V and shows the largest Q):

| Row | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| f0 | 456.2 / 455.6 | 458.4 / 458 | 451.9 / 451.6 | 452.3 / 452.8 | 461.4 / 461.8 |
| q | 34.58 / 34.45 | 36.25 / 36.07 | 39.05 / 39.07 | 35.54 / 35.97 | 32.2 / 32.38 |
| gain | 0.6404 / 0.5779 | 1.023 / 0.9443 | 1.694 / 1.673 | 0.9052 / 0.9661 | 0.07343 / 0.07912 |
| q_drift | 37.79 / 37.87 | - / - | - / - | - / - | - / - |

Other rows (limits: the mismatch rows as the trim rows, thd at most 1%, noise at most 1 mVrms, cmfb_pm at least 55
deg, idd at most 120 uA, function at least 17 dB, powerup at most 100 us, level_gain -2 to 2 dB, level_f0 -2% to 2%,
op_dc at most 5 mV). idd is taken at 1.2 V and 27 C for each process, so its columns give the process alone and not
the corner's supply and temperature. Every mismatch row trims ten samples at 1.2 V and 27 C and holds their codes at
its corner, and the rows ending in tt_low hold tt's codes at 1.08 V and 0 C. Each shows the sample nearest its limit:
the largest Q for q_mismatch, the smallest for the other Q rows, and the largest f0 and gain. The samples of the two
views are different draws, because the extracted netlist holds each finger as a device of its own.

| Row | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| q_mismatch | 35.34 / 35.48 | - / - | - / - | - / - | - / - |
| q_mismatch_ss_hot | - / - | - / - | 37.47 / 37.46 | - / - | - / - |
| q_mismatch_ff_cold | - / - | - / - | - / - | - / - | 32.11 / 31.95 |
| q_mismatch_ss_cold | - / - | 34.78 / 34.26 | - / - | - / - | - / - |
| f0_mismatch_ss_cold | - / - | 459.8 / 459.9 | - / - | - / - | - / - |
| gain_mismatch_ss_cold | - / - | 1.163 / 1.094 | - / - | - / - | - / - |
| q_mismatch_tt_low | 34.39 / 34.39 | - / - | - / - | - / - | - / - |
| f0_mismatch_tt_low | 458.4 / 457.9 | - / - | - / - | - / - | - / - |
| gain_mismatch_tt_low | 0.9375 / 0.9328 | - / - | - / - | - / - | - / - |
| thd | 0.1224 / 0.1219 | 0.1224 / 0.1281 | 0.04673 / 0.05001 | 0.114 / 0.1131 | 0.1765 / 0.1797 |
| noise | 0.8351 / 0.8071 | 0.6961 / 0.6771 | 0.7933 / 0.7725 | 1.142 / 1.088 | 0.952 / 0.9083 |
| cmfb_pm | 71.22 / 70.71 | 73.26 / 72.92 | 71.49 / 71.1 | 68.03 / 67.3 | 70.36 / 69.68 |
| idd | 110.4 / 110.4 | 109.1 / 109.1 | 109.1 / 109.1 | 111.6 / 111.6 | 111.6 / 111.6 |
| function_tt | 23.97 / 23.76 | - / - | - / - | - / - | - / - |
| function | 23.97 / 23.76 | 25.07 / 24.96 | 23.31 / 23.15 | 22.51 / 22.79 | 24.11 / 24.03 |
| powerup | 21.44 / 21.6 | 23.05 / 23.26 | 22.2 / 22.38 | 20.47 / 20.58 | 20.55 / 20.67 |
| level_gain | -1.032 / -1.073 | -0.7047 / -0.7519 | 1.05 / 1.044 | -0.7695 / -0.7321 | -2.327 / -2.328 |
| level_f0 | -1.064 / -1.069 | -1.068 / -1.073 | -0.5515 / -0.5554 | -1.007 / -1.01 | -1.45 / -1.456 |
| op_dc | 0.000182 / 0.0004348 | 0.0005931 / 0.0005626 | 0.0004475 / 0.001025 | 0.001514 / 0.001488 | 0.0002925 / 0.0006137 |

The stretch row thd_480 has no figure at ff_cold, where the output compresses near 434 mVpp in both views; at the
other corners it runs from 0.142% to 0.391% on the schematic and from 0.158% to 0.384% extracted (the thd480 command
logs of the same two runs).

Two rows are unmet and stand in signoff/pending. The noise at mid codes fails at ff at 70 C at both supplies: at
ff_hot it is 1.142 mVrms on the schematic and 1.088 mVrms extracted, where the untrimmed Q is 43.4 and 39.6, and at
1.08 V and 70 C it is 1.118 mVrms extracted (`signoff sim signoff/meaqf.toml noise --corner ff_hot --at vdd=1.08`).
The noise bench integrates the output density by the trapezoid rule: ngspice's own integral, which the bench of
earlier commits read, drops the flanks of a peak above Q = 27 (runs/noise_ff_hot.md). Gm1, Gm2 and Gm4 give 95% of the
noise (doc/budget.rst). level_gain is -2.33 dB in both views at ff_cold. The CM loop of meaqf_int2 alone, loaded with
the C2 bank at the mid f0 code and the next stage's inputs, keeps at least 55 deg of margin at every corner on the
extracted netlist (int2_cmfb, `signoff run signoff/meaqf_int2.toml`). The first complete layout raised Q at ss_hot to
40.9 and the gain there to 2.07 dB, which the routes of 318e97a mended (doc/design_notes.rst). The CM sinks of Gm1 and
Gm2 carry 1.4 uA or more at balance at every corner, and 1.07 uA or more over twenty mismatch samples at ss_cold
(runs/cm_sinks.md).

The untrimmed Q at mid codes runs from 20.2 (ss_cold) to 39.6 (ff_hot), and the untrimmed f0 from 392.7 kHz to 561.9
kHz, extracted (21.2 to 43.4 and 394.2 to 564.4 kHz on the schematic), from the trim bench of the two runs of commit
12ab7ec above. Held at its trimmed codes, Q stays between 32.3 and 39.1 and f0 between 448.6 and 461.8 kHz from 0 C
to 70 C at 1.08, 1.2 and 1.32 V for tt, ss and ff (`make qtemp` on commit 12ab7ec, runs/q_temperature.md, with the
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
sign-off simulates its extracted netlist (capacitance only, 2.57 pF of wiring in all). doc/layout.rst gives the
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
