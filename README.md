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

Figures from the schematic netlists in the sign-off run recorded in runs/signoff.md (`.ci/run`, five corners of
process, supply and temperature, ten mismatch samples at tt). A row is met where every corner run meets it.
Everything unmet stands in signoff/pending with its reason.

| Row | Limit | tt | Worst, where | View | Status |
|---|---|---|---|---|---|
| f0 after trim | 445.9 to 464.1 kHz | 455.4 kHz | 460.9 kHz, ff_cold | schematic | met |
| Q after trim | 30 to 41 | 34.2 | 31.9 at ff_cold, 38.7 at ss_hot | schematic | met |
| Q after trim, 10 mismatch samples | 30 to 41 | 33.9 to 35.6 | 33.9, sample 3 | schematic | met |
| Q after trim held over 0 C to 70 C, 1.08 V to 1.32 V | 30 to 41 | 31.5 to 38.7 | 31.5 at 0 C, 1.32 V | schematic | met (project's row) |
| gain at f0 after trim | -2 to 2 dB | +0.51 dB | +1.61 dB, ss_hot | schematic | met |
| THD, 300 mVpp at f0 | at most 1% | 0.118% | 0.179%, ff_cold | schematic | met |
| gain at f0, 300 mVpp | -2 to 2 dB | -0.99 dB | -2.21 dB, ff_cold | schematic | unmet at ff_cold (project's row, listed) |
| shift of f0, 300 mVpp | -2% to 2% | -1.02% | -1.39%, ff_cold | schematic | met (project's row) |
| THD, 480 mVpp (stretch) | at most 1% | 0.363% | 0.363%, tt; none at ff_cold | schematic | stretch, listed at ff_cold |
| output noise, 100 kHz to 1 MHz | at most 1 mVrms | 0.798 mVrms | 0.798 mVrms, tt | schematic | met |
| CMFB phase margin, worst loop | at least 55 deg | 67.0 deg | 64.6 deg, ff_hot | schematic | met |
| supply at 1.2 V, 27 C | at most 120 uA | 112.7 uA | 114.7 uA, ff | schematic | met |
| rejection, typical corner | at least 17 dB | 23.7 dB | 23.7 dB | schematic | met |
| rejection, every corner | at least 17 dB | 23.7 dB | 22.7 dB, ff_hot | schematic | met |
| CM settling after power-up | at most 100 us | 25.3 us | 31.6 us, ss_cold | schematic | met |
| DC point against the end of the start | at most 5 mV | 0.0002 mV | 0.0014 mV, ff_hot | schematic | met (project's row) |
| model rows (Q agreement, f0 trim range and step) | | none | | model | not built |

The untrimmed Q at mid codes runs from 20.8 (ss_cold) to 42.6 (ff_hot), and the untrimmed f0 from 400.6 kHz to
571.4 kHz (trim bench, same run). Held at its trimmed codes, Q stays between 31.1 and 38.9 and f0 between 448.9 and
460.9 kHz from 0 C to 70 C at 1.08, 1.2 and 1.32 V for tt, ss and ff (`make qtemp`, runs/q_temperature.md, from the
schematic), which shows the Cc lead tracking the lags that it cancels.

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
