Budgets
=======

The plan's budgets set against what the blocks of this revision measure on the schematic. A run named ``sim BENCH
CORNER`` is ``signoff sim signoff/meaqf.toml BENCH --corner CORNER`` on the netlists of the revision with the 2 uA
level shift (``make review``, runs/review_benches.txt), and ``signoff run`` is the sign-off recorded in
runs/signoff.md. Figures are at tt
(1.2 V, 27 C) and mid codes (f = 128, q = 16) unless a corner is named.

Supply current
--------------

The total is measured by the supply bench with the bench's 10 MOhm across ibias. The split follows from the finger
counts off the 1 uA reference (4u PMOS fingers of 0.5 uA each, 4u/16u fingers of 1 uA off vbo) and was not measured
block by block.

.. list-table::
   :header-rows: 1

   * - Block
     - Count
     - Plan, each
     - This design, each
   * - meaqf_ota (tails 2 x 7.5 uA, output sources 2 x 7.4 uA at tt, runs/cm_sinks.md)
     - 3
     - 30 uA
     - 29.8 uA
   * - meaqf_ota_damp (tails 2 x 1 uA, output sources 2 x about 0.4 uA)
     - 2
     - 2.4 to 3.3 uA
     - 2.8 uA
   * - meaqf_cmfb (tails 2 x 0.5 uA), meaqf_cmfb3 (tail 1 uA)
     - 3
     - 4.7 uA in all
     - 3.0 uA in all
   * - meaqf_bias (reference, vbo, vbc, vbn) and meaqf_vcm
     - 1
     - 5.0 uA
     - 7.0 uA
   * - Total, with the ibias shunt
     -
     - 112 uA
     - 105 uA from the nominal currents, 110.4 uA measured (sim supply tt); signoff run for every process

Noise factor
------------

F of meaqf_ota is its output noise current at 455 kHz over 4 kT Gm (sim ota_noise tt). The plan allowed 6.

.. list-table::
   :header-rows: 1

   * - Devices
     - Share of F
   * - tails (weak inversion, for the CM window)
     - 3.65
   * - NMOS mirror with its 4.5 kOhm Rs (gm Rs about 0.8)
     - 3.42
   * - output sources (self-cascode at vbo, 4u/16u fingers)
     - 1.88
   * - level-shift sinks (2 uA) and rppd
     - 0.86
   * - degeneration rppd
     - 0.78
   * - CM sinks (1.6 uA at balance)
     - 0.75
   * - input pair
     - 0.35
   * - Total
     - 11.7

F is near twice the plan's. The tails stay in weak inversion because the CM window at ss_hot has no room for a larger
Vdsat, and the mirror runs at gm Rs of about 0.75 (the former 0.9, scaled by the mirror's current) in place of 1.5
because a larger Rs drop would close the window at its lower edge. The level-shift sinks take 2 uA of each 7.5 uA
branch so that the CM sinks keep a standing current of 1.4 uA or more at every corner (doc/design_notes.rst), which
moves some of the mirror's noise into them. The untrimmed Q at mid codes is 20.2 at ss_cold, 25.4 at tt and 39.6 at
ff_hot with the extracted meaqf_int2, and the noise bench reads 0.68 to 1.09 mVrms over the five corners, 0.81 at tt
(signoff run). The noise row is not met at ff_hot (below).

Output noise at ff_hot
~~~~~~~~~~~~~~~~~~~~~~

At ff_hot and mid codes, before trim, the output noise from 100 kHz to 1 MHz is 1.140 mVrms on the schematic and
1.088 mVrms with the extracted meaqf_int2, at an untrimmed Q of 43.4 and 39.6 and an f0 of 553.3 and 550.9 kHz (review
bench noise_split on each view, runs/noise_ff_hot.md). Both are above the noise row's 1 mVrms, and so is the noise at
ff with 1.08 V and 70 C, 1.118 mVrms extracted (``signoff sim signoff/meaqf.toml noise --corner ff_hot --at
vdd=1.08``).

.. list-table::
   :header-rows: 1

   * - Block
     - Share of the power, schematic
     - Share of the power, extracted
   * - Gm4
     - 33.7%
     - 33.5%
   * - Gm1
     - 31.6%
     - 31.7%
   * - Gm2 (meaqf_int2)
     - 29.6%
     - 29.8%
   * - R5 pair
     - 2.9%
     - 2.9%
   * - Gm3 and Gm6
     - 2.1%
     - 2.1%
   * - CMFB cells, bias, f0 banks, Cc array, load
     - under 0.01%
     - under 0.01%

Inside the three OTAs, in both views, the tails give 30.6% of their power, the mirror with its Rd and Rs 29.2%, the
output sources 16.3%, the level shift 7.2%, degeneration 7.1%, the CM sinks 6.4% and the input pair 3.3%. Each block
above 0.01% is 0.91 times its schematic figure in the extracted run, which is the ratio of the two Q, so the drawn
block adds no noise of its own. The noise at ff_hot is set by the noise factor of meaqf_ota, mirror and tails
first, times the Q that the ff corner reaches at the mid codes before trim, as kT Q/C predicts: on the schematic,
ff_hot is 1.44 times ff_cold in power, against 1.46 from Q and temperature.

The noise bench of commit 3550073 read 0.596 mVrms (schematic) and 0.783 mVrms (extracted) at ff_hot because ngspice
integrates each step of a density as a power law and drops the steps where that fit overflows, which happens where
the log-log slope is steeper than about 53. Those steps are the flanks of a peak with Q above about 27, and the part
lost depends on Q and on where the peak falls between the grid points: 71% of the power on the schematic, 44%
extracted. The band is not the cause, since it holds 98.8% of the extracted noise from 10 kHz to 10 MHz. The
noise_split bench therefore integrates the densities by the trapezoid rule on 200 points a decade, within 0.25% of a
grid ten times finer (both from copies of the bench deck that were not kept, runs/noise_ff_hot.md). It reads 0.871 mVrms at ff_cold against the old bench's 0.662 (extracted), and below Q = 25 (tt,
ss_cold, ss_hot) the two agree within 2.5%. The noise bench itself now integrates its density by the trapezoid rule on
500 points a decade, which reads a tank's analytic noise within 0.5% up to Q = 80 (tests/test_noise_bench.py), and
gives 1.088 mVrms at ff_hot extracted (signoff run).

CM window at the crest of 300 mVpp
----------------------------------

The headroom bench holds meaqf_ota at 75 mV above and below the vcm of meaqf_vcm, with the output crest in phase and in
opposite phase with the input crest, and prints the smallest Vds - Vdsat of each device group. The window's upper edge
is set by the tails and the input pair, its lower edge by the output cascodes above the mirror drains, which vbc holds
near 0.2 V at 27 C.

.. list-table::
   :header-rows: 1

   * - Item, mV
     - ss_hot
     - ss_cold
     - tt
     - ff_hot
   * - vcm from meaqf_vcm
     - 469
     - 424
     - 509
     - 605
   * - tail
     - 17
     - 54
     - 138
     - 219
   * - input pair
     - 45
     - 95
     - 152
     - 199
   * - diode-side cascode
     - 114
     - 165
     - 104
     - 32
   * - diode-side mirror
     - 49
     - 35
     - 24
     - 9
   * - output mirror
     - 33
     - 22
     - 14
     - 2
   * - output cascode
     - -3
     - 30
     - 97
     - 163
   * - output source (PMOS cascode)
     - 121
     - 250
     - 250
     - 222

(sim headroom at each corner.) At ss_hot the window is spent: the tail keeps 17 mV and the output cascode is 3 mV
short at the crest. At ff_cold the output mirror sits 1 mV inside triode at the crest, which leaves the 1:1 ratio
alone because the diode side and the output side see the same drain voltage through their cascodes.

V1 and V2 settle within 2.2 mV and V3 within 5.3 mV of vcm at the five corners (review bench cm_sinks at mid codes
on the schematic, runs/cm_sinks.md), so the CM loops take a few millivolts of the window. A CM step of 0.1 uA a side into V3
moves it by 3.7 mV and settles in 43 ns (sim cm_step tt).

Q terms
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - This design
     - Run
   * - Gm of meaqf_ota
     - about 15.8 uS
     - 17.5 uS at tt, 16.3 at ss_cold, 19.0 at ff_hot
     - sim ota_cc_phase
   * - OTA phase at 455 kHz with the fixed Cc only (q = 0)
     - 
     - +0.88 degrees at tt, +1.28 at ss_cold, +0.50 at ff_hot
     - sim ota_cc_phase
   * - Cc lead per q step
     - 0.0006 of 1/Q
     - 0.075 degrees at tt (0.88 to 3.22 degrees from q = 0 to 31), about 0.0011 of 1/Q
     - sim ota_cc_phase
   * - Cc array
     - fixed part and 5 or 6 bits
     - 3.08 pF fixed, 5.53 pF at q = 16, 7.83 pF at q = 31
     - sim ccarray_c
   * - Output conductance per side, outputs in opposite phase
     - at most 0.1 uS
     - 0.129 uS
     - sim ota_port
   * - V3 parasitic Cp per side
     - at most 0.40 pF
     - about 0.16 to 0.19 pF: the Gm2 input (35 fF) and the Gm4 output (87 fF) measured, the two damping cells, the
       R5 pair and 15 fF of route estimated
     - sim ota_port tt, summed by hand
   * - q code chosen by the trim at 1.2 V, 27 C
     - three steps to spare at each end
     - 8 at tt, 2 at ss, 16 at ff with the extracted meaqf_int2
     - trim bench at each corner, signoff run
   * - 1/Q drift at the trimmed codes, 0 C to 70 C, 1.08 V to 1.32 V
     - +/-0.0045 less half a step
     - Q from 32.3 to 39.1 over tt, ss and ff, 1/Q from 0.0256 to 0.0309 around the 0.0289 aimed at
     - make qtemp (runs/q_temperature.md)

The OTA's own lag is about 0.75 degrees at 455 kHz, so the fixed Cc, about 3.1 pF floating between sp and sn, carries
a lead of about 3 degrees that also covers the V3 pole. That lead follows rppd times cap_cmim and so moves by about a
fifth with the passive corner, which sets the untrimmed spread of 1/Q. The step of 149 fF covers that spread with
the trim's codes between 2 and 16 with the extracted meaqf_int2 (make qtemp, runs/q_temperature.md), so ss keeps two
steps to the low end of the array, and the mismatch samples at ss trim at q = 2 and 3 (signoff run).

Level and current
-----------------

The first cut's compression at 300 mVpp lowered f0 by 2.3% and the gain by 4.4 dB at tt. The R5 pair freed Gm5's
23 uA. With tails at 7.5 uA and Gm near 17.7 uS, Gm/Io is 2.4 per volt against 3.4, the compression falls by about
(3.4/2.4)^2, and the shift of f0 at 300 mVpp is about -1.1% at tt. At ff_cold, where the PTAT current is 9% low and
bcs rppd raises Gm, the shift is -1.39% and the gain at the trimmed f0 falls 2.2 dB below its small-signal value.
runs/level_attempts.md records the four attempts on this row and why it stays open: more current would exceed the
supply row, and a larger Gm6 breaks the gain row at ss_hot.
