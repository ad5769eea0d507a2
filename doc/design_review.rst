Design review
=============

The plan of MEAQF was reviewed before design work by readers who had no part in it, and again later from the plan and
the specification alone. This table keeps each finding with its failing case, its severity, the fix or the reason for
none, the test or run that covers it, and the result. Figures are from the schematic. A run named ``sim`` is
``signoff sim signoff/meaqf.toml BENCH --corner CORNER`` on the netlists of this revision, ``review`` is
``make review`` (recorded in runs/), and ``signoff run`` is the whole sign-off recorded in runs/signoff.md. The
results of the first table were taken again on the revised circuit.

.. list-table::
   :header-rows: 1
   :widths: 14 26 6 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - Cc from the mirror gate gives no lead
     - A capacitor from each mirror gate to the opposite output adds a pole with its zero, so the net phase is
       -w0 Cg/gm at every q, and 1/Q stays near 0.004 at tt.
     - serious
     - Cc floats between sp and sn, across the Rs of the output-side mirror devices of Gm2.
     - bench ota_cc_phase (meaqf_ota with meaqf_ccarray)
     - Phase at 455 kHz rises with q: 0.97, 2.30 and 3.50 degrees at q = 0, 16, 31 at tt (review,
       runs/review_benches.txt).
   * - Q from the AC magnitude cannot see its sign
     - With Cc on the diode side, 1/Q is negative, |Q| reads 47 and a magnitude search ends at Q = 35.
     - serious
     - Signed Q from the phase slope at the peak; a negative Q is too little damping to the search; the function
       figure counts all that is left at the output.
     - fault cc_on_diode_side on row function_tt; tests of meaqf.trim and meaqf.bench
     - Caught: function_tt reads -30.5 dB with the fault (sim function tt on a patched copy) against 23.7 dB
       without it (signoff run).
   * - Noise does not close at ff_hot
     - At 10 pF, F of 6.5 and an untrimmed Q of 42, 8 kT F Q/C is 1.08 mVrms at ff_hot.
     - serious
     - C of 13 pF per side, F at most 6, untrimmed Q at most 45.
     - benches ota_noise and noise
     - F is 11.4 at tt (review), above the budget of 6 and listed. The noise bench read 0.53 to 0.80 mVrms over
       the five corners (signoff run), but it read low above Q = 27: the row is not met at ff_hot (review of the
       landing of the drawn block).
   * - One CMFB cell cannot close V3's loop
     - V3 has under 1 pF of CM load, so the shared cell crosses over some 70 times higher, near 1 degree of margin.
     - serious
     - meaqf_cmfb3 for V3 with a resistive sense, small fast devices and half the loop gain of a 1:1 diode.
     - bench cmfb (all three loops), bench cm_step (0.1 uA a side into V3)
     - The V3 cell was rebuilt for the R5 pair (see the review of the revision). Worst margin 64.6 degrees at
       ff_hot, V3 loop 74.5 to 84.4 degrees (signoff run). A CM step of 0.1 uA a side moves V3 by 3.7 mV and
       settles in 47 ns at tt, 4.1 mV and 54 ns at ss_cold (review).
   * - Off f0-bank switches leak
     - An off switch near Vds = 0 at ff_hot adds 0.007 to 0.022 to 1/Q.
     - serious
     - Two series NMOS per bit with the middle node pulled to vdd when off.
     - bench capbank_off
     - 0.00023 uS per side at ff_hot against 0.02 uS (review), and at most 0.00023 uS at the crossings
       (runs/crossings.md).
   * - vcm sat 65 mV under the window's upper edge
     - The PMOS output sources near the edge of saturation at ff_hot add about 0.1 to 1/Q.
     - serious
     - meaqf_vcm builds both edges from replicas and sets vcm at their mean.
     - bench headroom (meaqf_ota at the crest of 300 mVpp)
     - vcm follows the window: 0.469 V at ss_hot, 0.424 V at ss_cold, 0.605 V at ff_hot. The output sources keep
       at least 119 mV at the crest; the window itself is spent at ss_hot (review, doc/budget.rst).
   * - Codes set by alter are lost at a reset
     - Trimmed codes fall back to the mid code, and each reset draws a new mismatch sample.
     - serious
     - Codes and conditions by alterparam and reset, the header's seed, and V3's offset compared before and after.
     - every run of bench trim, thd, thd480 and function; test of the offset check
     - The check is in every trim sample of the signoff run (runs/signoff.md).
   * - The power-up criterion cannot see a CM stuck at a rail
     - Settling to a node's own final value passes a CM latched at vdd.
     - serious
     - The last time that any CM is more than 20 mV from vcm; no figure if it never settles; starts from the ramp
       and from V1 to V3 at vdd and at vss.
     - bench powerup; review run reversed_cmfb (meaqf_cmfb with its gates exchanged)
     - Settles in 22.0 to 31.6 us at the five corners (signoff run). The reversed copy prints no figure: V1
       ends 0.44 V from vcm (review, runs/reversed_cmfb_tt.txt).
   * - The Q budget does not close and the search leaves a full step
     - Drifts of 0.0043 against 0.0042 allowed, and a plain binary search leaves a full step.
     - serious
     - Targets at the centres (1/Q = 0.02886, 455.8 kHz), a search that compares the neighbouring code, a fixed
       part of Cc.
     - review run sweep (both codes around the trim's choice at tt)
     - Agree: in a sweep of f = 136 to 142 and q = 6 to 12 at tt on the schematic the nearest pair is f = 139,
       q = 9, the trim's own choice (review on commit 93b0971, runs/code_sweep_tt.txt).
   * - HD3 formula three times too high
     - x^2/4 in place of x^2/12.
     - minor
     - Corrected in the plan.
     - bench thd
     - 0.118% at tt, at most 0.179% (ff_cold) over the five corners (signoff run).
   * - One bench for both THD rows
     - A failed 480 mVpp run would fail the binding row.
     - minor
     - Separate bench thd480.
     - bench thd480
     - Separate in signoff/meaqf.toml.
   * - The ibias shunt adds to every mirrored current
     - 10 MOhm across ibias adds about 6%.
     - minor
     - Counted in the supply budget.
     - bench supply
     - 110.4 uA at tt, at most 111.6 uA at 1.2 V and 27 C for every process (signoff run).
   * - A latched state with V1 to V3 at vdd
     - With the input pairs of Gm1 to Gm5 off, only a fraction of the output sources sits on cmc, so the nodes stay
       at vdd with cmc fully off.
     - serious
     - CM sinks under the output cascodes that can sink more than a whole output source (nine times the
       meaqf_cmfb diode in this revision, finding 20).
     - bench powerup (starts at vdd and at vss)
     - Fixed: from V1 to V3 at vdd the CM settles in 7.8 to 10.5 us at the five corners (signoff run). See also
       finding 20 below.
   * - f0 and gain move at 300 mVpp
     - Compression of Gm1 and Gm2 lowers f0 by about half the bandwidth, which AC rows and a THD tone sized from
       the AC gain miss.
     - serious
     - The THD bench raises its drive at the trimmed f0 until the output is 300 mVpp, and prints the shift of f0
       and the gain at that level. The revision lowered Gm/Io from 3.4 to 2.4 per volt (finding 13).
     - bench thd; the project's rows level_gain and level_f0
     - At 300 mVpp f0 falls 1.07% and the gain at f0 is -1.07 dB at tt; the worst corner is ff_cold with -1.46%
       and -2.33 dB, where the gain row stays listed (signoff run, runs/level_attempts.md).

Review of the revision
----------------------

The first cut was measured at the five corners and the plan was revised (the R5 pair on V3, the current of Gm5 moved
to Gm1, Gm2 and Gm4, a replica vbc and a level-shifted mirror). The findings below are those of the plan's second
review, numbered as there, and of one more review of the circuit as built: a reader who had no part in it was given
the specification, the plan and a description of the cells, worked by hand and reported faults R1 to R3 with their
failing cases. Figures are from the schematic of commit eb239c1. ``sim BENCH CORNER`` runs one bench at one corner
with that corner's own supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 14 26 6 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 13. The level fix did not fit the supply
     - m = 0.3 in Gm1 and Gm2 by current alone needs 138 to 148 uA.
     - serious
     - The R5 pair frees Gm5's 23 uA; tails at 7.5 uA, Gm near 17.7 uS, Gm/Io 2.4 per volt against 3.4.
     - supply and noise rows; rows level_gain and level_f0
     - 110.4 uA at tt (sim supply tt). The shift of f0 at 300 mVpp is -1.1% at tt. The level row is met but at
       ff_cold, -2.33 dB (runs/level_attempts.md), and stays listed.
   * - 14. No vbc can saturate the diode-side stack at ff_hot
     - At ff_hot the mirror Vgs (0.126 V for 40u/1u at 7 uA) is below the Vdsat of the mirror alone.
     - serious
     - The mirror gates sit one rppd below the diode-side drain, which a PTAT 1 uA sink pulls through; vbc from a
       replica of one cascode finger over a PTAT drop.
     - bench headroom (diode-side cascode and mirror at the crest, every corner); crossing ff_low_hot
     - The diode-side cascode keeps 32 mV at ff_hot and 29 mV at ff, 1.08 V, 70 C (sim headroom ff_hot,
       runs/crossings.md). The mirror devices sit up to 15 mV inside triode at the crest at the bcs crossings
       (6 mV at ff, 1.08 V, 70 C), which leaves the 1:1 ratio alone because both sides see one drain voltage;
       the trim still lands f0, Q and gain inside their rows at every crossing.
   * - 15. The CM window at ss_hot is already spent
     - The first cut's tail kept 19 mV and its output cascode 13 mV at the crest; saturating the mirror spent more.
     - serious
     - Weak-inversion tails and cascodes, a 4.5 kOhm Rs, vbc from a replica with a PTAT margin, CM loops within
       6 mV, vcm from replicas of both edges; budgeted item by item in doc/budget.rst.
     - bench headroom at ss_hot and ss_cold
     - Still spent at ss_hot: the tail keeps 17 mV and the output cascode is 3 mV short at the crest; 54 and
       30 mV at ss_cold (sim headroom).
   * - 16. Lower output conductance on V3 deepens its CM right-half-plane pole
     - With Gm5 as an OTA its tails' gds fed V3's CM back.
     - serious
     - The R5 pair carries no CM current.
     - bench cmfb, V3 loop, every corner and crossing
     - No right-half-plane pole: the V3 loop has 77 to 91 degrees at the five corners and 76 to 89 at the crossings
       (sim cmfb, runs/crossings.md).
   * - 17. The gain after trim is Q Gm6/G5, not Q/Q0
     - G5/Gm6 of 36.5 to 37.7 put the gain at -2.0 dB for Q = 30.
     - serious
     - Gm6 sized against G5 so that the gain sits inside its window at both ends of the drift of Q.
     - trim bench gain at every corner
     - G5/Gm6 is about 32 (the gain is Q/32): +0.05 dB at ff_cold (Q 32.0) to +1.61 dB at ss_hot (Q 38.7)
       (sim trim, runs/level_attempts.md); every corner in the signoff run.
   * - 18. The level row binds at ff_cold
     - PTAT current and bcs rppd compress 1.6 times as much as tt.
     - serious
     - Tails raised to 7.5 uA within the supply row; Gm6 cannot rise without breaking the gain row at ss_hot.
     - row level_gain at every corner; runs/level_attempts.md
     - Open: -2.33 dB at ff_cold after four recorded attempts; listed in signoff/pending.
   * - 19. Gm4's lag is no longer cancelled
     - Untrimmed Q 50 to 63 at tt and a q search near the top of its range.
     - serious
     - A fixed Cc of 3.08 pF and a 149 fF step, so that the untrimmed 1/Q at mid codes lies inside the q range with
       room at each end; five bits suffice.
     - trim bench q code at every corner; review run of the Q sweep
     - q codes 8 at tt, 2 at ss, 16 at ff with the extracted meaqf_int2 (runs/q_temperature.md), and 2 to 17 over
       the crossings (runs/crossings.md): ss and its crossings keep two steps to the low end.
   * - 20. The OTA's cell description brought back the latch at vdd
     - A fraction of the output sources on cmc cannot pull a node pair off vdd.
     - serious
     - NMOS CM sinks under the output cascodes, nine 1u fingers against the one-finger cmfb diode: up to 9 uA a
       side against 7.4 uA of output source. meaqf_cmfb3's comparator pull-down was dropped, since V3's sinks reach
       9 uA a side as well.
     - bench powerup (ramp, and V1 to V3 from vdd and from vss) at every corner
     - Settles in 21.6 us from the ramp and 9.9 us from vdd at tt (signoff run); every corner in the signoff run.
   * - 21. V3's CM accuracy needs a strong loop
     - 3 mV against 0.56 uA of CM spread needs near 90 uS.
     - minor
     - meaqf_cmfb3 subtracts a copy of its sense current from cmc, so the sense counts about 1.7 times and the cmc
       diode carries little at balance: about 90 uS a side.
     - operating point of the filter at the five corners; bench cm_step
     - V1 and V2 within 2.2 mV and V3 within 5.3 mV of vcm at the five corners; 0.1 uA a side moves V3 by 3.7 mV
       (sim cm_step tt).
   * - 22. Minor figures of the plan
     - Gm/35, damping currents, Cu scaling, the ss_hot spare Vsd.
     - minor
     - Taken in the plan.
     - supply bench, bench capbank_range
     - The f0 bank keeps its unit: f0 at mid codes is 455 kHz at tt, and the bank spans +70.6% and -29.1%
       with 0.52% steps (sim capbank_range tt).
   * - Block benches at a fixed CM
     - ota_cc_phase held the OTA at 0.51 V while vcm runs from 0.42 V to 0.60 V.
     - minor
     - Every block bench takes its CM from meaqf_vcm, cmc from a meaqf_cmfb and the PTAT bias of the filter.
     - benches ota_cc_phase, ota_noise, ota_port, headroom
     - In place.
   * - Operating point by gmin stepping
     - At ff_hot the first cut's operating point needed gmin stepping past a 10 GV warning.
     - minor
     - The powerup bench compares the DC operating point with the end of its start from zero, node by node, and
       prints the largest difference; a row of the project holds it under 5 mV.
     - row op_dc at every corner
     - 0.0001 mV at tt (sim powerup tt); every corner in the signoff run.
   * - R1. The V3 loop's phase margin
     - The cmc pole of meaqf_cmfb3 (23 sink gates on a 0.17 uA diode) sits on the crossover near 3 MHz:
       estimated 35 to 45 degrees at ff.
     - serious
     - A 5 kOhm rppd in series with the tap capacitor, a zero near 3 MHz.
     - bench cmfb at every corner
     - Confirmed before the fix: 44.8 degrees at ff_hot, 48.8 at tt (sim cmfb). After it the V3 loop has 74 to
       84 degrees and the worst loop 64.6 (V1 at ff_hot).
   * - R2. vbc too high
     - The PTAT drop under the vbc replica grows at wcs and hot, so the mirror drains at ss_hot take more than their
       Vdsat and the output cascode's room at the crest.
     - minor
     - The drop was lowered from 225 to 210 kOhm; further would push the mirrors at ff into triode at the crest.
     - bench headroom at ss_hot and ff_hot
     - Output cascode -2 mV at ss_hot against -22 mV before; the mirrors at ff_hot 9 mV inside triode at the crest.
   * - R3. Mid-code Q at ff above the plan's 45
     - Noise is taken at mid codes, where Q is 45 to 48 at ff; estimated 0.88 to 0.91 mVrms.
     - minor
     - None: the noise row was read as met with room.
     - noise row at ff_hot
     - 0.51 mVrms at ff_hot with a mid-code Q of 47 (sim noise ff_hot, on the 7.0 uA cut of the revised circuit,
       whose commit is not in the history). That bench read low above Q = 27, and the finding stands: see the
       review of the landing of the drawn block.
   * - Q drifts after trim
     - The first cut, trimmed at tt, read Q = 1116 at 70 C and 1.08 V and was unstable at 70 C and 1.32 V.
     - serious
     - Removed at its causes: the diode-side stack kept in saturation at every corner (14), the OTA lag cut to
       0.75 degrees and compensated by the Cc lead, which follows rppd as the V3 pole does; the PTAT bias holds
       the pairs' gm.
     - row q_drift (tt at 0 C and 70 C, 1.08 V and 1.32 V); make qtemp
     - Q from 31.3 to 39.1 and f0 from 448.9 to 461.1 kHz at the trimmed codes over 0 C to 70 C and 1.08 V to
       1.32 V for tt, ss and ff with the extracted meaqf_int2 (make qtemp on commit 93b0971, runs/q_temperature.md,
       doc/q_temperature.png).

Review of the landing of the drawn block
----------------------------------------

The landing of the drawn meaqf_int2 (commit 6333434) was reviewed by running what CI did not: the README's commands
on a fresh clone, the trim on ten mismatch samples at ss_hot and ff_cold, the noise at ff_hot in both views, and
slips of the drawn block alone. The findings below are from the extracted meaqf_int2 unless the schematic is named.
``sim BENCH CORNER`` is ``signoff sim signoff/meaqf.toml BENCH --corner CORNER`` on this revision.

.. list-table::
   :header-rows: 1
   :widths: 14 26 6 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - The README's first command fails on a fresh clone
     - `make trim` stops with "unknown subckt ... meaqf_int2"; `make qtemp` and `make crossings` fail the same way
       or for want of the GDS, and a failed `make qtemp` overwrote its record with absolute paths.
     - serious
     - The decks outside signoff list meaqf_int2, the targets build the layout, records name files from the root
       and are kept when nothing simulated (design notes).
     - `.ci/run` runs `make trim`; tests of meaqf.review_runs
     - `make trim` passes in `.ci/run` on a clean clone. `make trim`, `cells`, `layout`, `rules`,
       `doc/layout.png`, `qtemp`, `crossings` and `review` exited with 0 on clean clones of 1061e0d and 93b0971
       with an empty HOME (runs/signoff.md).
   * - The trim finds no DC operating point on most mismatch samples at ss_hot
     - 8 of 10 samples at ss_hot fail at q = 7 and below, where gmin and source stepping fail and only ngspice's
       transient start reaches a point; 4 of 10 on the schematic, 1 of 10 at ff_cold.
     - serious
     - Every operating point is carried over from the nearest one solved by dc sweeps of the code bits, the
       supply and the temperature; the transient start still fails the run.
     - rows q_mismatch_ss_hot and q_mismatch_ff_cold; tests of meaqf.trim with the stand-in filter
     - Every sample at ss_hot trims (sim trim ss_hot with 10 samples), and both rows are met (signoff run).
   * - Mismatch sample loses V1 and V2 CM
     - Sample 9 held at ss_hot, ss_cold, tt 1.08 V 0 C: cmc 0 V, Q 6.5, 2.5, 22.8
     - serious
     - Level-shift sinks 2 uA, vbo mirror 2u/16u.
     - mismatch rows
     - Q 34.3 to 39.1
   * - The noise at ff_hot is lower on the schematic than extracted, at a higher Q
     - 0.596 mVrms at Q 40.4 (schematic) against 0.783 at Q 36.5 (extracted), while ff_cold reads 0.689 at Q 34.2.
     - serious
     - No element of the layout does it. The bench read ngspice's own integral, which drops the flanks of a peak
       above Q = 27. The bench now integrates by the trapezoid rule; the split by device is in doc/budget.rst.
     - review bench noise_split (runs/noise_ff_hot.md); tests/test_noise_bench.py; noise row
     - 1.142 mVrms (schematic) and 1.088 mVrms (extracted) at ff_hot, above the noise row's 1 mVrms: open, in
       signoff/pending. Gm1, Gm2 and Gm4 give 95% of it, tails and mirror first.
   * - No slip of the drawn block alone is caught
     - The Cc array is symmetric between sp and sn, so layout_cc_swap exchanges nothing.
     - serious
     - A second layout fault, layout_mirror_gate: the p half's output-side mirror device gated from gn.
     - fault layout_mirror_gate of signoff/meaqf_int2.toml
     - Caught by LVS, with DRC still clean (`signoff run signoff/meaqf_int2.toml --only faults`); layout_cc_swap
       stays a listed miss.
   * - The level shift's resistance in doc/layout.rst
     - gp and gn were given as behind 336 kOhm, while Rlsp and Rlsn were 0.5 um by 336.5 um of rppd.
     - minor
     - About 175 kOhm at 260 Ohm/sq (res_typ) for that length.
     - doc/layout.rst
     - Corrected.
