Layout of meaqf_int2
====================

meaqf_int2, the second integrator (meaqf_ota, meaqf_cmfb and meaqf_ccarray), is the drawn block of MEAQF. The
other cells stay schematics in the sign-off of the filter, which simulates the extracted meaqf_int2 in their place.
``layout/meaqf_int2.tcl`` draws it in Magic on the kit's own device generators (``make layout``) and writes
``build/gds/meaqf_int2.gds``. Magic writes rppd without the EXTBlock layer (111/0), so ``layout/extblock.py`` copies
each rppd body's salicide block to EXTBlock afterwards. ``make doc/layout.png`` writes the plot below from that GDS.

.. image:: layout.png

Floorplan
---------
The cell is 357.95 um by 219.45 um (78552 um2). The amplifier, 170.7 um by 146.7 um, sits at the left, the Cc array,
173.25 um by 219.45 um, at the right, and a 14 um channel lies between them. Both share the vss rail along the bottom
edge. The amplifier's vdd rail runs along its top edge. The amplifier is drawn in rows, from the bottom:

====================  ===========================================================================================
Row                   Devices, left to right
====================  ===========================================================================================
NMOS                  Mcop, Mcdp, Mgp, the mirror quad, Mgn, Mcdn, Mcon
CM loop               Rkp and Rkn, Mkp, Mkn, Md, Mra, Mrb, Mk, Msa, Msb, Mm, Mta, Mtb
resistors             Rlsp (15 stripes), Rdp, Rsp, Rsn, Rdn, the degeneration block, Rlsn (15 stripes), Rd
PMOS                  Mqop, Mtp, the input pair, Mtn, Mqon
output sources        Mpop and Mpon, split into four and three fingers and crossed between two rows
====================  ===========================================================================================

Each device keeps the schematic's finger count and finger width. The level-shift resistors Rlsp and Rlsn are rppd
0.5 um wide and 168.2 um long, about 88 kOhm at the kit's 260 Ohm per square (res_typ). Their gp and gn ends lie
straight above the sinks Mgp and Mgn, which sit beside the mirror quad, so that gp and gn stay short. Every net has
its own Metal3 track in the channels between the rows, fed by Metal2 drops, and nets that use two channels are
joined by Metal4. The Cc array uses Metal3 to TopMetal2 and the amplifier Metal1 to Metal4.

The outputs and the q code leave the channel on Metal2 at the bottom edge. sp and sn run on Metal3 out of the
amplifier, up the channel on two Metal4 lines 0.5 um apart, and into the array on Metal3. The other ports are Metal3
stubs at the left edge of the amplifier.

================  ==========================================  =========================
Port              Place                                       Layer
================  ==========================================  =========================
vbc, vbn          left edge, 5.1 um to 7.7 um                 Metal3
vbp, vcm          left edge, 38.4 um to 41.0 um               Metal3
inn, inp, vbo     left edge, 112.7 um to 118.5 um             Metal3
outn, outp        bottom edge, in the channel                 Metal2
q4 to q0          bottom edge, in the channel                 Metal2
vss               bottom rail under the channel               Metal1
vdd               top rail of the amplifier                   Metal1
================  ==========================================  =========================

Matching
--------
The input pair is split into halves in four NWells in the order Mip, Min, Min, Mip. Each well holds four active
fingers and a dummy finger at each end, and it is tied to its own source (s1 or s2) with the dummies, whose gates and
diffusions are on that net too. The four mirror devices share one diffusion in the order X A B C D D C B A X (Mmdp,
Mmop, Mmon, Mmdn, with dummies X on vss), so each has its centroid at the centre of the quad. The degeneration
resistors R1 and R2 are split into halves of 22.1 um in the order dummy, R1a, R2a, R2b, R1b, dummy. The CM sinks Mkp
and Mkn sit side by side, with a substrate tie strip running along them. The p and n halves of the nmos row are
mirror images about the quad.

The Cc array is one common-centroid array of 8 by 9 active units, the fixed part and the five bits, inside a ring of
38 dummy units whose plates are both on vss. Columns alternate between top plate on sp and top plate on sn, so each
column's TopMetal1 strap carries one net. The sp columns are mirrored about the centre row and about their own
centre, and the sn columns are their point reflection, which puts the centroid of every bit and of the fixed part at
the centre of the array. The sp and sn halves of the fixed part are centred to within 0.3 of a column, because each
has a single unit on the centre row. The unit map is typed into the script (top row first, ``f`` a fixed unit, even
columns on sp)::

    44333344
    22444422
    44ffff44
    33444433
    110ff011
    33444433
    44ffff44
    22444422
    44333344

The bottom plates run on Metal4 tracks under each column to twelve Metal3 buses below the array, in the mirrored
order sp, x4 to x0, y0 to y4, sn, between two vss shields, so that sp and sn and every x and y pair have the same
neighbours. The switches and hold devices sit in a row under the buses, next to the vss rail.

Substrate ties
--------------
Every device has its own guard ring except those of the CM-loop row, where the 1 um fingers of the sinks and of
the CMFB's NMOS would see their gate capacitance nearly doubled by a ring and a second gate contact. Tie strips hold
the substrate beside them. The kit's rule LU.b (every part of an N+ area outside an NWell within 20 um of a substrate
tie) is measured by ``meaqf/layout_rules.py``, because the kit's KLayout deck only flags an N+ shape that no grown
tie touches at all, and passes a long finger whose far end lies beyond 20 um.

Rule figures
------------
``make rules`` measures two of the kit's rules on the GDS. The figures below are from ``build/gds/rules.txt`` of the
layout with the 2 uA level shift (Rlsp and Rlsn of 168.2 um, Mk of five fingers and Mm of eight).

========================================================  ==========  =============================================
Figure                                                    Value       Where
========================================================  ==========  =============================================
LU.b, largest distance from N+ to a tie                   16.99 um    Mm in the CM-loop row (margin 3.01 um)
wide-line spacing, smallest margin                        0.15 um     Metal5 plates of the Cc array (M5.f, 0.75 um
                                                                      against 0.6 um)
========================================================  ==========  =============================================

Wiring capacitance
------------------
The figures are the sums of the capacitors on each net, to every other net, of the extracted netlist that ``signoff
run signoff/meaqf_int2.toml`` simulates (capacitance only, on the layout with the 2 uA level shift). The total is
2568 fF.

==================  ===========  ==========  ==================================================================
Net                 Total (fF)   To vss      Note
==================  ===========  ==========  ==================================================================
inp, inn            18.7, 17.7   3.3, 4.1    2.9 fF between them
outp, outn          52.5, 43.5   16.5, 15.8  outp crosses the amplifier to reach the channel
sp, sn              342, 337     82, 77      127 fF between them, which adds 4% to the 3.08 pF fixed part
cmc                 23.4         13.7        the gates of the 1 um sink fingers take about 15 fF of it
m (CMFB mirror)     20.1         12.0
gp, gn              19.4, 20.5   13.1, 12.4  behind the 88 kOhm level shift, so every fF adds lag
dp, dn              28.0, 25.9   6.8, 6.1    10 fF of each to s1 or s2, mostly inside the input pair
s1, s2              52.0, 52.4   11.3, 10.0
x4, y4              292, 291     68, 69      the largest bit's bottom plates
vbo                 315          20          runs over the 16 um gates of the output sources
==================  ===========  ==========  ==================================================================

The sp and sn totals include the array's own wiring to the bottom-plate nodes, which couples through the units as
Cc does.

Checks
------
``signoff run signoff/meaqf_int2.toml`` runs the kit's KLayout DRC deck (zero errors), LVS against
``build/lvs/meaqf_int2.spice`` (int2 and its three cells), the extraction, and the CM loop of meaqf_int2 alone
(bench int2_cmfb). Three faults are planted in copies of the project. The results below are from
``signoff run signoff/meaqf_int2.toml --only faults``.

==========================  ==================================================  ====================================
Fault                       Slip                                                Result
==========================  ==================================================  ====================================
layout_mirror_gate          both fingers of Mmop take gn in place of gp in the  caught by LVS
                            gate list of the mirror quad (layout script)
layout_cc_swap              sp and sn exchanged where the channel joins the     missed, listed in signoff/pending
                            array (layout script)
cc_on_diode_side_schematic  Cc moved to the diode side in the schematic of      caught by LVS
                            meaqf_ota alone
==========================  ==================================================  ====================================

With layout_mirror_gate, gp gates one mirror device and gn three, against two each in the schematic, so LVS reports
both level-shift nets as unmatched. The Cc array is symmetric between sp and sn (x and y, and the two halves of the
fixed part, trade places), so the wiring of layout_cc_swap is the same circuit and LVS matches it. The slip of
cc_on_diode_side_schematic made in the layout script too is a fault of the filter, caught by function_tt.
