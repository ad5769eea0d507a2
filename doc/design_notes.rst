Design notes
============

Each entry is a design failure met while building MEAQF on transistors, with its cause and the fix. The first
part covers the first cut, the second the revision that replaced Gm5 by the R5 pair and closed the corners.
Figures are from the schematic at tt (1.2 V, 27 C) unless a corner is named. Where a bench is named, the figure is
from that bench (runs/signoff.md, runs/review_benches.txt). The others come from ngspice runs made while the
failure was chased, on the netlists of that moment; those decks were not kept.

Kit parameter names in decks
----------------------------
A deck with a global ``.param`` named like a model parameter of the kit (``l``, ``w``, ``ln`` and similar) stopped
with "Undefined parameter". The kit's subcircuits evaluate their own parameters in the global scope. Every
parameter of the project carries a prefix (``tb_`` in benches).

Hand-run decks need the kit's start-up file
-------------------------------------------
Without the kit's ``.spiceinit`` beside a deck, and ``PDK=ihp-sg13g2`` in the environment, the PSP models were
not loaded and every MOSFET was refused. Runs outside signoff write their own start-up file (``meaqf/review.py``).

Output conductance of a plain NMOS mirror
-----------------------------------------
sg13_lv NMOS devices have a low Early voltage (gds/Id about 0.67 per volt at L = 2 um in weak inversion). A plain
mirror output gave about 1.4 uS per side against the 0.1 uS of the Q budget. The output devices are cascoded.

Mirror ratio at low drain voltage
---------------------------------
With the cascode on the output side only, the output mirror device sat at about 65 mV of Vds while the diode sat
at its Vgs, and Gm came out at 14.6 uS against 18.6 uS from the degeneration. The diode side has its own cascode at
the same vbc, so all four mirror devices see equal Vds, and vbc was raised from 0.38 V to about 0.45 V. Gm is now
18.9 uS.

Resistor in the bias gate line
------------------------------
An rppd in series between the ibias pin and the PMOS gate line, carrying no DC current, made the operating point
fail ("trouble with node ibias") in both the DC and the transient start. The PMOS diode now sits on the pin and its
gate line is vbp of every block.

CM loops that could not leave a rail
------------------------------------
With balanced sense pairs and sinks equal to the CMFB diode, a node pair at vdd could be pulled down by at most
2 uA against 6 uA of PMOS output source per side, so V1 to V3 had a stable state at vdd (also found in the second
review of the plan). meaqf_cmfb now has a 22:3 sense pair and the OTA's CM sinks are twelve times its diode, so the
sink reaches twelve times its nominal current when the CM is far above vcm. For V3, whose loop must stay fast, a
comparator branch in meaqf_cmfb3 turns on two NMOS pull-downs once V3's CM is about 0.15 V above vcm.

V3's CM loop oscillated
-----------------------
The first meaqf_cmfb3 used the large sinks and the 11:1 sense pair of meaqf_cmfb. V3's CM load is under 2 pF, so the
loop crossed over near 10 MHz while the cmc node (400 kOhm against 0.8 pF of sink gates) and the sense midpoint
(500 kOhm against 0.6 pF) put poles near 0.5 MHz. In a transient start, V3's CM swung between 0.1 V and 1.1 V with
a period of about 3 us. The sinks were made 1.5u/1u, the sense resistors 206 kOhm and the sense devices small,
and the cmc diode of meaqf_cmfb3 is twice a sink with a fixed 0.65 uA, which halves the loop gain.

V3's CM loop lacks gain (open)
------------------------------
The proportional V3 loop has about 12 uS of CM transconductance, and V3 settles from 56 mV below to 16 mV above vcm
over the five corners. At ss_cold an offset of +28 mV (before vcm was moved) left Gm5's tails near the edge of
saturation, where their gds gave positive CM feedback larger than V3's other conductances, and the open loop read
-180 degrees at 1 kHz. An integrating meaqf_cmfb3 (a degenerated pair meeting a fixed sink of half its tail at cmc,
with 80 kOhm and 6 pF for a zero) held V3 within 15 mV of vcm at every corner with 67 degrees of margin, but
ngspice could not find its operating point by Newton iteration, gmin stepping or source stepping. It then took
the state at the end of its 10 us transient start instead, which was not a DC solution: V3 carried a 34 mV
differential offset that a 5 us start gave differently. AC analyses around such a point are wrong, so that version
was withdrawn. The loop is proportional again, with its fixed current set to 0.65 uA to centre the offsets, and the
miss at ff_hot stands in signoff/pending. A version whose DC point converges needs another structure.

vcm off the centre of the window at ss_cold
--------------------------------------------
The lower-edge replica of meaqf_vcm was an NMOS diode with its Rs, which rises with Vtn. The true lower edge is set by
the output cascode at vbc, whose Vgs cancels vbc's own, so it stays near 0.40 V at every corner. At ss_cold vcm sat
at 0.466 V, the tails lost saturation at the crest, and V3 settled 0.16 V above vcm in a relaxation oscillation
between the latch and the comparator. The lower edge is now a copy of the cascode at vbc with a 241 kOhm drop for its
Vdsat and margin. At the crest the tail and the cascode keep 27 mV each at ss_cold.

V1 and V2 above vcm
-------------------
With a 22:1 sense pair, the CMFB diode took a 23rd of its tails at balance, less than the sinks needed, and V1 and
V2 settled 35 mV above vcm. The pair is 22:3, which leaves them within 14 mV of vcm at the five corners.

Output level of the THD tone
----------------------------
The compression of Gm1 and Gm2 at 150 mV peak (1.7% from a DC sweep of meaqf_ota) lowers f0 by about as much, more
than half the bandwidth. A tone at the small-signal f0 sized from the AC gain reached 240 mVpp, and raising the drive
at that frequency never reached 300 mVpp. The THD bench now moves both the drive and the tone, the tone by the phase
off the small-signal phase at resonance, until the output is 300 mVpp at the large-signal resonance, and prints the
shift of f0 and of the gain.

Peak search at high Q
---------------------
A fine sweep of 41 points over 4% of f0 cannot resolve a peak with a bandwidth under 0.5%. The trim's peak search
narrows the sweep to four bandwidths when the first fine sweep finds a Q above 50.

Operating point of a mismatch sample
------------------------------------
In one of the ten mismatch samples at tt the operating point at f = 122 failed with "trouble with node ibias", and
the trim bench stopped. The fixture's nodeset named V1 to V3 and the cmc lines only. It now also starts ibias at
vdd - 0.52 V, vbc at 0.45 V and vcm at 0.5 V, and the sample trims to Q = 34.3 (trim, runs/signoff.md).

Tone moved by phase at 300 mVpp
-------------------------------
A first level search for the THD tone also moved its frequency by the phase off the small-signal phase, to sit at
the large-signal resonance. The resonance softens with level, the corrections overshot (456, 450, 442, 454 kHz) and
one run fell to 138 mVpp, so the search never ended. The tone now stays at the trimmed f0 and only the drive is
searched, by the secant of log level against log drive; the phase then gives the shift of f0.

Drive without bound at 480 mVpp
-------------------------------
At 480 mVpp the output saturates near 360 mVpp, and the secant raised the drive to 13 Vpp before the run limit. The
search now stops once the output grows slower than the drive to the 0.2, and says that the level is out of reach
(thd480, runs/signoff.md).

Transient end a step short
--------------------------
With 80 steps a period the last point of a transient could fall a few ns before its stop time, so the THD window
lay outside the data and the bench failed. The transient runs two steps past the window, and its end is checked to
within one part in a million.

Positive CM feedback through Gm5's tails
----------------------------------------
Gm5's input is its own output, so a rise of V3's CM lifts its sources and its tails lose gds times the rise. With
22u/4u tails this fed back more than V3's other conductances at ss_cold. The tails are 44u/8u, the same W/L at half
the gds. At ss_hot the open V3 loop still has a right-half-plane pole (cmfb, runs/signoff.md), which is listed.

Revision: V3's grounded conductance as a resistor pair
-------------------------------------------------------
The published biquad ("Operational transconductance amplifier for high-Q continuous-time filters", Section III)
makes V3's grounded conductance with an OTA whose output is tied to its input, and the first cut did the same with
Gm5. At 1.08 V a rise of V3's CM lifted Gm5's sources, its tails lost gds times the rise and fed it back, so the
open V3 loop had a right-half-plane pole at ss_hot, and the loop's low gain left V3 56 mV below vcm at ff_hot
(runs/signoff.md of commit 1e83d10). Gm5 also cost 23 uA and added its noise (F of 8.6 against 1 for a resistor). V3
now carries a pair of equal rppd resistors between v3p and v3n, 32 kOhm each, whose differential conductance is G5.
It carries no CM current, its lag w0 Cp/(2 G5) follows rppd as the Cc lead does, and its centre tap holds V3's CM
alone, which meaqf_cmfb3 senses with a capacitor of its own on the tap. Gm4's lag, which Gm5's used to offset, is
now covered by the fixed part of Cc. Gm5's current went to the tails of Gm1, Gm2 and Gm4 for the level.

Revision: the diode-side stack at ff_hot
----------------------------------------
With the mirror gates on the diode-side drain, the diode-side cascode and the mirror device share the mirror's Vgs.
In weak inversion at ff_hot a 40u/1u device at 7 uA has Vgs 0.126 V against a Vdsat of 0.129 V, so no choice of vbc
and no mirror size left both devices saturated: a sweep of vbc for mirror sizes from 40u/1u to 1u/4u gave at best
+28 mV with a strongly inverted mirror, whose larger Vdsat then narrows the CM window. The mirror gates now sit one
rppd below the diode-side drain, and an NMOS sink pulls a PTAT current through it. A first version with a resistive
divider from the drain to vss gave a shift that grew with Vgs, so at ss the drain rose far enough to push the input
pair out of saturation at the crest. A PTAT shift grows with temperature as Vdsat does.

Revision: mirrors of unequal finger width
-----------------------------------------
The level-shift sinks (24u/4u, one finger) on a vbn diode of 8u/4u at 0.3 uA carried 2.26 uA in the filter, 7.5 times
the diode and not 3. In deep weak inversion a narrow finger has a higher threshold, and a few millivolts multiply
the current. Every ratio that sets a current in the filter is now made of fingers of one width: 4u PMOS fingers off
the 8u/2u reference (tails 14 fingers, cmfb tails one), 1u NMOS fingers for the CM sinks against the cmfb diodes,
and 1u fingers for the damping cell's 5:1 mirror.

Revision: output conductance in a bench with a behavioural CM servo
-------------------------------------------------------------------
A scratch bench held the OTA's cmc by a behavioural source that servoed the output current, and the output
conductance read 0.3 to 0.9 uS. In the AC analysis the servo acted too, so it took part in the figure. With cmc held
by a 1 F capacitor behind 1 GOhm the figure fell, and driving one output alone still coupled to the other through
the shared vbc and vbo lines. The ota_port bench now drives the two outputs in opposite phase, as the filter does,
and takes cmc from a meaqf_cmfb at its balance.

Revision: CM loops with the asymmetric sense pair
-------------------------------------------------
With the new OTA, the first cut's meaqf_cmfb (a 22:3 pair into the cmc diode) left V1 and V2 86 mV below vcm at tt
and 159 mV below at ss_hot, because the diode takes an eighth of the tails at balance and the loop has only a few
microsiemens of CM transconductance. The pairs are now 1:1, and a copy of the sense current is taken from cmc, so the
diode carries little current at balance while the sense counts twice. V1 to V3 settle within 7 mV of vcm at the five
corners (operating points of the filter at mid codes).

Revision: vcm edge replica without current
------------------------------------------
In meaqf_vcm the lower-edge follower at vbc and the rppd into its source shared one sink. With that sink sized as
the reference, the follower carried almost nothing, its source sat near vbc, and vcm came out at 0.60 V at tt. The
sink is twice the reference, so the follower carries its 0.5 uA.

Revision: the Cc lead spreads with the passives
-----------------------------------------------
With 4.5 pF of fixed Cc compensating about 1 degree of lag in each of Gm1, Gm2 and Gm4 and the V3 pole, the phase lead at
455 kHz was 3.8 degrees at tt, 4.7 at ss and 2.9 at ff, since it follows rppd times cap_cmim, which move together
at each passive corner. The mid-code Q then spread from 24 at ss to 88 at ff_hot. The OTA's lag was cut from 1.1 to
0.75 degrees (a 40u input pair, a smaller level-shift rppd, 4.5 kOhm under the mirror), which lets the fixed part fall
to 3.1 pF, and the array steps 149 fF so that the untrimmed spread stays inside the q range with room at each end.

Revision: trim at the end of the q code
---------------------------------------
With the damping cells' degeneration lowered from 2 x 178 to 2 x 152 kOhm and 4.3 pF of fixed Cc, the trim at ss
stopped at q = 0 with 1/Q at 0.0334 against the 0.0289 aimed at (qsweep ss in review/meaqf_review.toml), since the
larger Gm3 added damping that the fixed lead then overshot. The fixed part went down to five pairs of units
(3.08 pF), and the trim picks q = 5 at ss, 10 at tt and 17 at ff.

Revision: V3 off vcm after a start from zero
--------------------------------------------
A powerup run left V3 33 mV above vcm at the end of the start from zero at tt, and the DC operating point agreed, so
the state was real and not a second solution. The level-shift sinks, whose narrow-finger error is described above,
took 2.26 uA from each diode side, Gm4's mirror carried 5.2 uA against 8.4 uA of output source, and meaqf_cmfb3 ran
out of range. Equal finger widths and re-centred CM sinks bring V3 within 7 mV of vcm at every corner, and the
powerup bench now prints the gap between the DC point and the end of its start (row op_dc).

Revision: the V3 loop margin
----------------------------
With the subtracting sense mirror the V3 loop crossed over near 2.5 MHz, where the pole of the cmc node of
meaqf_cmfb3 (23 sink gates on one diode) lies, and its margin was 45 degrees at ff_hot and 49 at tt (bench cmfb). A
5 kOhm rppd in series with the tap capacitor puts a zero near 3 MHz. The margin is now above 76 degrees for the V3
loop at tt, ss_hot, ff_hot and ff_cold (bench cmfb).


Bench: the sign-off took 70 minutes on two cores
-------------------------------------------------
``.ci/run`` pinned to two cores took 70 min 32 s of wall time, past the 60 minutes allowed. The trim, which every
trim, thd, thd480 and function run repeats, took about 105 s at tt (sim trim tt, schematic, alone on the machine):
each AC analysis starts its operating point from the devices' initial junction guesses, and direct Newton never
converged there, so each took some 640 iterations of gmin stepping (1.6 s), and each change of code parsed the whole
deck again (1.2 s). The search now runs on a deck whose nodeset is the operating point at the mid codes (a handful of
iterations per point), the code sources are altered in place, and the second f search looks four codes either side of
the first one's answer before it searches the whole range. The trim at tt takes about 32 s with the same codes and
figures (the bench trim at tt run by hand, schematic). The first form of the fix kept the nodeset for the figures at
the corner's own supply and temperature too: at ss_cold (1.08 V, 0 C) gmin and source stepping then failed from it,
ngspice took the end of a transient start that was no DC solution, and the trim found its peak at 150 kHz. The
nodeset is now used only at the trim's own 1.2 V and 27 C, and only for small-signal runs, and an ngspice run that
reaches that transient start now fails (meaqf/spice.py) in place of being measured. The sign-off on two cores then
took 46 min 3 s (runs/signoff.md).

Layout: finger widths of the first cut
--------------------------------------
The first layout of meaqf_int2 passed DRC and LVS, but the CM loop of the block alone had 52.2 degrees of margin at
tt (bench int2_cmfb, extracted) against 65.6 on the schematic. LVS compares only the total width of merged fingers,
and several devices had been drawn with other fingers than the schematic's (Mtp 6 of 10 um for 15 of 4 um, Mkp 2 of
4.5 um for 9 of 1 um, Mm and Mk 2 wide fingers for 7 and 6 of 1 um), which moves Vth and gm through the narrow-width
effect. With every wiring capacitance scaled to a thousandth the margin was still only 58.5 degrees. The wiring cost
the rest: the CMFB's diode and mirror sat at the two ends of the NMOS row, and cmc and the CMFB's mirror gate carried
58 fF and 55 fF. Every device is now drawn with the schematic's finger count and width, the CMFB's devices sit in one
row beside the CM sinks, and cmc and the mirror gate carry 24 fF and 19 fF. The margin is 64.0 degrees at tt and
61.7 at ff_hot (int2_cmfb, extracted). The four output-mirror devices became two fingers of 5 um in the schematic
too, since a common-centroid quad needs two fingers per device.

Layout: Q at the slow hot corner
--------------------------------
With the first complete layout the filter's Q after trim rose at ss_hot from 39.3 on the schematic to 40.9, and the
gain at f0 there from 1.75 dB to 2.07 dB, past the 2 dB of the gain row (trim bench, extracted). Scaling groups of
the extracted capacitors by a thousandth at ss_hot found the cause in the OTA's mirror path: gp and gn, which lie
behind the 336 kOhm level shifts, carried 17.8 fF to vss (worth 1.3 of Q), dp and dn 10.3 fF (0.8), and dp was
coupled to s1 by 12.6 fF (0.5). The trim cancels that lag at 1.2 V and 27 C, but not its drift. The sinks Mgp and
Mgn now sit beside the mirror quad with the level-shift chains ending straight above them, and dp and dn no longer
run beside their own source tracks. gp and gn carry 13 fF to vss and dp and dn 6 fF. Q at ss_hot is 39.1 and the gain
1.67 dB (trim bench, extracted, all corners run).

Layout: LU.b between long fingers
---------------------------------
With the CM sinks drawn without guard rings (22 um of 1 um fingers each), a part of Mkn lay 23.5 um from the nearest
substrate tie. The kit's DRC deck passed it, because its LU.b check only flags an N+ shape that no grown tie touches
at all. The project's own measurement (meaqf/layout_rules.py) found it. A tie strip now runs along the two sinks, and
the largest distance is 15.8 um.

Layout: operating point of the block alone
------------------------------------------
The int2_cmfb bench on the extracted netlist reached ngspice's transient start at four corners of five, because
gmin stepping failed from the nodeset. Direct Newton converges from the same nodeset within 1000 iterations, so the
fixture sets itl1 to 1000. The bench still fails wherever the transient start is reached.

Layout: two wide lines side by side
-----------------------------------
The first form of the wide-line space measurement checked the layer against its own wide lines with KLayout's
separation check, which reports nothing between two polygons that both lie in the two regions. Two wide lines 0.2 um
apart gave no figure. The space check now runs on the whole layer and keeps the pairs with an edge on a wide line,
and a test with two wide lines on each side of the limit covers it.

Wire loads of the drawn cells
-----------------------------
LVS refuses ideal elements, so meaqf_ota, meaqf_cmfb, meaqf_ccarray and meaqf_int2 lost their estimated wire loads.
meaqf_ota and meaqf_cmfb also serve Gm1, Gm4 and the CMFB of V1, which stay schematics. Their port loads moved into
meaqf_biquad at the nets that they load. The inner nodes' estimates (39 fF over 17 nodes of the OTA) are not carried,
and the extracted meaqf_int2 shows the real figures of a drawn OTA (doc/layout.rst).

Bench: the schematic fault after the layout
-------------------------------------------
The fault cc_on_diode_side moved Cc to the diode side in the schematic of meaqf_ota. Once the filter simulated the
extracted meaqf_int2, the patch no longer reached the second integrator, function_tt stayed met, and the sign-off
failed on the uncaught fault (runs/signoff.md). A slip in a drawn block is in its schematic and its layout alike, so
the patch now makes it in both: in the layout script the mirror's diode-side sources and their Rs take the names sp
and sn, and the output side's take rdp and rdn. The patched layout still passes DRC and LVS against the patched
schematic, and `signoff sim signoff/meaqf.toml function --corner tt` on the patched copy gave trim_failed = 1 and a
rejection of -37.2 dB against at least 17. The schematic-only slip stays a fault of signoff/meaqf_int2.toml
(cc_on_diode_side_schematic), where LVS catches the schematic that no longer matches the drawn block.

Bench: the sign-off on the extracted netlist took 81 minutes
------------------------------------------------------------
With the extracted meaqf_int2, `.ci/run` on two cores took 80 min 54 s against 46 min on the schematic. The
extracted netlist carries each finger as its own device (167 MOSFETs and 43 rppd stripes against 44 and 11 in the
schematic) and 699 capacitors, and every trim, thd, thd480 and function run simulates the whole filter with it: the
function bench at tt took 321 s on it against 215 s on the schematic, one core each. Timed one bench at a time at
tt on one core, on the filter with the extracted meaqf_int2 of 318e97a (`signoff sim` or the bench's command by
hand, 2026-12-24), the benches spent their time in three places, and each was cut at its cause.

- The trim, 63 s, was repeated by every bench at every corner (34 times in a run). Its bisections took 16 peaks,
  each a coarse and a fine AC sweep. The searches now read each next code off the line through the codes found (in
  1/f0^2 for f, which is straight in the code), start at the mid codes, reuse the peaks found, and find a peak near a
  known one by the fine sweep alone: 8 peaks and 27 s, the same codes, and Q within 0.004 (34.3846 against 34.3883).
- The thd benches raised the drive by a secant that began with a slope of 1, which took three transients at tt for
  300 mVpp and four for 480 mVpp. The second drive now comes from the cubic describing function of the first run,
  drive/output = 1/H0 + beta output^2, and thd at tt took two transients and 226 s against 485 s; thd480 three.
  At 300 mVpp the second run lands 0.7% to 1.3% above the level at every corner, inside the bench's 2%, where the
  secant had landed below it; as compression grows with level, level_gain at ff_cold reads -2.36 dB in the
  `.ci/run` of 3550073 against -2.25 dB before (runs/signoff.md).
- The power-up bench took 185 s for three transients with steps of at most 20 ns. At 100 ns it took 66 s, and the
  settling times moved by under 0.01 us (runs/powerup_step.md).

Three other ways were tried and dropped, in the same runs at tt on the extracted view. ngspice's KLU solver refused the trim's nodeset and failed the operating
point without it. A netlist with the fingers merged into one device each (47 MOSFETs) ran the trim in 50 s against
63 s, but moved the untrimmed Q at mid codes from 23.88 to 23.16 and the Q code from 7 to 6, a shift that the
schematic does not show, so the signoff's own extraction stays what is simulated. The function bench at 64 steps a
period in place of 128 gave 0.26 dB less rejection at tt (23.64 against 23.91 dB), so its steps stay.

The `.ci/run` of commit 3550073 on a clean clone then took 58 min 18 s on two cores, with 3059 s in the filter's
rows (runs/signoff.md), within the 60 minutes but with little to spare.

Fresh clone: the trim deck had no meaqf_int2
--------------------------------------------
`make trim` on a fresh clone stopped with "unknown subckt ... meaqf_int2". Once meaqf_int2 was netlisted on its own
(top level only, for LVS), the cell list from which meaqf/review.py builds decks outside signoff still named only the
leaf cells, so `make trim` and `make review` had no meaqf_int2, and the qsweep bench of `make qtemp` did not list it
either. `make qtemp`, `make crossings` and `make review` also did not build the GDS that every `signoff sim` of the
filter needs once meaqf_int2 has a layout key, and a failed `make qtemp` wrote its error, with absolute paths, over
runs/q_temperature.md. CI ran none of these targets. The cell lists now name meaqf_int2, the three targets depend on
the layout, a record names files from the project's root and is left as it was when no run simulated the filter,
and `.ci/run` runs `make trim` after `make test`.

Operating points of the trim on mismatch samples
------------------------------------------------
With ten mismatch samples at ss_hot (`signoff sim signoff/meaqf.toml trim --corner ss_hot --samples 10`, extracted
meaqf_int2, commit 6333434), 8 of 10 trims failed: the operating point at q = 7 and below went through gmin stepping,
source stepping ("singular matrix" at an rppd node of meaqf_int2) and then ngspice's transient start, which the
bench rightly refuses. Every point of the search started from a nodeset taken at the mid codes, and each code
changes the DC voltage of its own switch nodes in the f0 banks and the Cc array by up to vdd, so Newton's first
steps went far off and most points fell back on gmin stepping, whose last step, to no gmin at all, failed once the
largest q bit was off. A 1 GOhm shunt from every node to ground (ngspice's rshunt) removed the failure, while 1 GOhm
from every net of every cell did not, so the nodes that lose Newton are inside the kit's devices; none of this was
changed in the circuit. A dc sweep that turned the q bits off one step at a time from a solved point reached the same
operating point that the transient start had found, to within 1 uV. The trim now carries every operating point over
from the nearest one solved by dc sweeps, each step starting from the last: the code bits by a blend source in the
bench fixture, the supply by the same blend and the temperature by a dc sweep of temp, and the end of the sweep
seeds the point as a nodeset. Every mismatch sample at ss_hot then trims (same command, this revision).

The noise bench read low at high Q
----------------------------------
The noise bench took ngspice's integrated onoise_total, and ngspice integrates each frequency step of a density as a
power law, which underflows to zero where the log-log slope exceeds about 56. The flanks of a peak with Q above about
27 are that steep, so the bench read 0.596 mVrms on the schematic and 0.783 mVrms extracted at ff_hot, against 1.105
and 1.048 mVrms by the trapezoid rule (review bench noise_split, runs/noise_ff_hot.md). The schematic's figure was
the lower one because its peak fell where more steps were lost. A parallel tank at Q = 40 shows the same loss
against kT/C. The noise bench now integrates the density by the trapezoid rule on 500 points a decade, which
tests/test_noise_bench.py holds to 0.5% of a tank's analytic noise at Q = 10, 40 and 80. The noise row, met before
only by this error, is not met at ff_hot (1.048 mVrms extracted, `signoff sim signoff/meaqf.toml noise --corner
ff_hot`), and stays in signoff/pending.

CM loops of V1 and V2 lost on a mismatch sample
-----------------------------------------------
Sample 9 of ten trimmed at 1.2 V and 27 C and lost the CM loops of V1 and V2 when held at a corner. At ss_hot it read
Q = 6.5 and f0 = 293 kHz with cmc1 and the cmc of meaqf_int2 at 0 V (the `.ci/run` of 1061e0d). At ss_cold it read
Q = 2.5 with f0 at 238 kHz, and at tt with 1.08 V and 0 C Q = 22.8, f0 = 441.8 kHz and -2.67 dB (`signoff sim` of the
trim on ten samples at each, extracted meaqf_int2, commit 5abef58; rows q_mismatch_ss_cold and q_mismatch_tt_low).
At ss_cold and mid codes the same draw on the schematic left cmc1 at 19 mV and V1 38 mV below vcm (runs/cm_sinks.md).

The CM sinks of meaqf_ota can only pull down. Their standing current is what the output source delivers beyond the
mirror's copy of the input branch, 7.5 uA of tail less 1 uA of level shift against about 7 uA of output source, so
at balance they carried 0.56 uA at ss_cold, 0.59 uA at ss_hot, 0.98 uA at tt and 1.3 uA at ff, against branch
currents near 7 uA, and over twenty mismatch samples at ss_cold 0 to 0.95 uA (review bench cm_sinks at mid codes on
the schematic, runs/cm_sinks.md). Over those samples cmc1 and the cmc of meaqf_int2 moved together (a correlation
of 0.90), so most of the spread came from meaqf_bias, where the 2u/4u mirror Mn1, Mn2 that copies the reference into
the vbo diode moves every output source at once. On sample 9 the sinks turned off,
nothing held the CM up, and V1 and V2 left the CM window.

The level-shift sinks now take 2 uA (Mc3 of meaqf_bias has two fingers), and Rlsp and Rlsn are halved to 168.2 um, so
the shift is unchanged. The extra microampere leaves the mirror and not the supply, so the CM sinks carry 1 uA more at
every corner. Mn1 and Mn2 are 2u/16u, which cuts their mismatch and the excess current that their unequal drain
voltages gave the output sources (7.4 uA at tt, against 7.8 uA, runs/cm_sinks.md). The sense mirror of meaqf_cmfb copies 5/8 in place of
6/7, and that of meaqf_cmfb3 4/6 in place of 4/5, so each cmc diode carries the larger share that the new sink current
needs at balance, and V1 and V2 sit within 2.2 mV of vcm at the five corners, V3 within 5.3 mV. The sinks now carry
1.40 uA at ss_cold to 1.84 uA at ff_hot, and 1.07 to 1.68 uA over the same twenty samples at ss_cold
(runs/cm_sinks.md). The supply falls by 2.3 uA at tt (supply bench). With the extracted meaqf_int2, the ten samples
read Q 37.5 to 39.1 at ss_hot, 34.3 to 36.2 at ss_cold and 34.4 to 36.0 at tt with 1.08 V and 0 C (`signoff run
signoff/meaqf.toml` on this revision). The smaller mirror current adds lag, so the untrimmed Q at ff_hot rises from
36.5 to 39.6 and the noise there from 1.048 to 1.088 mVrms.

The level shift alone at 2 uA, with the old CMFB mirrors, left V1 and V2 15 to 17 mV above vcm at tt and ff_hot
(operating points of trial netlists, not kept), because each cmc diode has to carry more current at balance to raise
cmc for the larger sink current. The re-centred mirrors above brought them back within 2.2 mV.

The planted fault cc_on_diode_side and the review patch reversed_cmfb no longer applied cleanly, as their context
lines held the level-shift resistor and Mk. Both were written again against the new sources, with the same slips.

The CM loop bench of meaqf_int2 alone then fell back on ngspice's transient start at tt, and at ss_hot and ff_cold
once its nodeset of cmc was raised to the new level of 0.24 V. Its operating point comes from gmin stepping off that
nodeset, which took more than the 1000 iterations allowed. With 3000, every corner converges.
