Sampling array
==============

Each side of the lane samples onto one cdac, 512 cap_cmim units of 1.145 um square whose top plates (PLUS) form TOP. The bottom plates are grouped into the lines B8 to B0, with 256 to 1 units, and BD, which holds the one unit that no plate driver moves. ``cells/cdac_gen.py`` writes the schematic with every unit as its own instance, so that each draws its own mismatch. VSS ties the drawn array's dummy ring and shields and holds no unit of the schematic.

Ports
-----

===== ============================================================
Port  Function
===== ============================================================
TOP   top plates, to the bootstrapped switch and the comparator
B8    bottom plates of the 256 units
B7    bottom plates of the 128 units
B6    bottom plates of the 64 units
B5    bottom plates of the 32 units
B4    bottom plates of the 16 units
B3    bottom plates of the 8 units
B2    bottom plates of the 4 units
B1    bottom plates of the 2 units
B0    bottom plate of the 1 unit
BD    bottom plate of the unit that stays at its sampling level
VSS   dummy ring, VSS plane and substrate tie
===== ============================================================

Layout
------

``layout/cdac.tcl`` draws the array from the kit's cap_cmim generator, one unit cell placed 608 times, with its own wiring. You change the placement by editing the character map at the top of the script. The script refuses a map in which a group has the wrong number of units, or in which a group of 16 units or more is not centred on the array.

The units sit on a 23 by 23 grid at a pitch of 2.6 um. That is the smallest pitch the kit allows, because each unit's Metal5 plate is 2.35 um square (MIM.c) and two plates wider than 0.39 um need 0.24 um between them. The bottom-plate wiring lies below Metal5 and takes no room between the plates. The groups 256 to 16 are mirrored through the centre of the array, so each has its centroid exactly there. Groups 8 to 1 and BD sit in the three centre columns. Of the 17 sites with no unit, four 2 by 2 notches at the corners lie outside the TOP sheet, and the centre site lies under it. Each holds a bare Metal5 plate tied to VSS, so that every unit sees Metal5 all round.

Every inner column holds one group, so its units reach one Metal2 line under the column's centre. The two outer columns on each side and the three centre columns hold several groups, and their lines are spread across the column (at most five, 0.82 um either side of the centre, so that each unit's via hole stays under its own plate). Lines of several columns are joined by Metal3 buses below the array, 1 um apart. A group that occupies one column has no bus, and its line runs to the bottom edge, where its port is labelled.

Under each unit lies a Metal4 floor on the unit's own line, 2.35 um square, 0.25 um from the next floor (under the plates' own gap) and 0.6 um from the plane around a site with no unit. The floors hide every line from TOP, including the lines that run under another group's units in the mixed columns, except where a line crosses the 0.25 um gap between two floors. Each unit reaches its line through a via stack from its floor. Below the floors' gaps, each unit draws a Metal3 L on its own line under the gaps on its right and above, where the neighbour is a unit, tied up to its floor by a via at the corner. TOP then sees the unit's own line through the gaps instead of the substrate. An L stops 0.21 um short of the next unit's L, and in row 11 left of the centre it stays clear of the plane's strap. A Metal4 plane on VSS covers the rest of the cell: the ring, the buses, the notches and the centre site, whose piece of the plane reaches the plane beyond the left edge through a Metal3 strap under row 11, 0.6 um below the units' islands.

TOP is one TopMetal1 sheet that ends at the outer units' own TopMetal1 squares. Each outer unit's Metal5 plate runs on outward, on its own line, to 0.3 um from the ring's Metal5, so that the sheet's fringe beyond its edge lands on the unit's line rather than on the plane. The dummy ring, 96 units with both plates on VSS, stands 7.5 um beyond the outer units, which leaves its TopMetal1 band 5.86 um from the sheet and its outer edge 7.5 um from it, inside Magic's sidewall halo of 8 um. A ptap strip along the top edge ties the substrate to VSS.

Run with ``CDAC_SPLIT=1``, the same script writes ``cdac_split``: the same drawing, in which the ring's Via4 ties down to the plane and the substrate tie's Via3 up to it are left out, and the ring, the plane and the substrate tie carry the labels RING, PLANE and VSS. ``make layout`` draws both. Its schematic is the array's with RING and PLANE added as ports that hold no device.

Units on the outer ring get slightly less of the sheet's parasitic than inner units, about 0.02 fF of the 0.23 fF that the sheet adds to each unit. The outer columns are therefore mixed so that each group's share of the 84 outer units follows its size, and the script prints the shares into ``build/layout/cdac.log``.

The cell is 75.15 by 75.52 um (5688 um2). Magic draws it in about 1 s, ``signoff extract`` takes about 1.5 s, and the kit's DRC takes about 10 s for each drawing.

Results
-------

The cdac_caps bench drives each line, TOP and VSS in turn with 1 V at 1 MHz on its own copy of the extracted array and reads the currents of the held nets. Its post script computes each group's step error, 512 C_k / C_units - w_k in LSB, and reads the outer ring's shares from the layout log. The array has no supply, so the corners act only through the MIM's wcs and bcs values. The wiring capacitance does not change with the corner.

====================================== ========== ============= ============
Figure                                  tt         ss (wcs)      ff (bcs)
====================================== ========== ============= ============
cdac_step_error (at most 0.25 LSB)      0.103      0.096         0.113
worst group                             B6         B6            B6
C_units (pF)                            1.246      1.347         1.144
TOP to VSS, cdac_top_vss (at most 18)   9.09       9.09          9.09
of it to the dummy ring (fF)            5.20       5.20          5.20
of it to the plane (fF)                 2.70       2.70          2.70
of it to the substrate (fF)             1.20       1.20          1.20
attenuation C_units / (C_units + C_tv)  0.9928     0.9933        0.9921
====================================== ========== ============= ============

The cdac_split bench drives TOP on the array and on ``cdac_split`` and reads the currents of VSS, RING, PLANE and the substrate tie. Its post script (``cdac_caps_post.py --split``) prints TOP to VSS beside its three parts and refuses parts that do not add up to the array's TOP to VSS within 2%, or a split drawing whose units differ from the array's. The two drawings differ only in the ties, so the parts add up to the total to 0.001 fF. The row cdac_top_vss holds TOP to VSS to 18 fF, the array's item of the sampling node's budget.

Each bottom-plate line carries much more than its units, mostly through the coupling between the floors and plates of neighbouring units of different groups. You should size the plate drivers from this table (extracted, typical corner).

====== ============ ============ ============== ==================
Line   To TOP (fF)  To VSS (fF)  Whole line     Step error (LSB)
====== ============ ============ ============== ==================
B8     622.9        145.9        1362.9         +0.001
B7     311.4        68.6         778.5          -0.014
B6     156.0        47.6         459.6          +0.103
B5     77.8         12.5         214.5          -0.019
B4     38.9         6.51         101.3          -0.006
B3     19.4         2.41         70.4           -0.035
B2     9.69         1.09         36.4           -0.017
B1     4.85         3.36         29.1           -0.007
B0     2.42         1.14         16.8           -0.005
BD     2.43         1.44         15.4           -0.001
====== ============ ============ ============== ==================

The whole line is the line's load with every other net held, so it includes its coupling to the other lines (the largest is 357 fF between B7 and B8). The floors take the lines' load to VSS from 296 to 114 fF on B8 but add the coupling between neighbouring floors, so B8's whole line grew from 1150 to 1227 fF and plate_settling at ss went from 0.93 to 1.03 ns (signoff/plate_driver.toml, extracted, within its 1.2 ns). The Metal3 lining under the floors' gaps then took B8's whole line to 1363 fF and plate_settling at ss to 1.12 ns.

Design failures met
-------------------

The first placement scattered the groups over the grid, which left four or five groups in every column, their Metal2 lines 0.41 um apart over the whole height. Magic gives Metal2 about 0.23 fF/um of coupling at 0.21 um, and B7's line carried 1.18 pF against 0.31 pF of units. The placement was changed to one group for each inner column, with the mixed columns' lines spread across the column, and B7's line now carries 0.63 pF.

Without the VSS plane, the scattered placement's lines were open to TOP through the 0.25 um gaps between plates, and B8's step read -0.24 LSB, almost the whole limit. The plane took the error below 0.02 LSB. It costs about 0.9 fF from each unit's plate to VSS, which the drivers carry. With one group in each inner column, the same array without the plane reads at most 0.06 LSB, because each line then sees mostly its own group's gaps, but the lines of the mixed columns would run open under other groups' units.

A dummy ring one pitch from the outer units leaves its TopMetal1 0.96 um from the sheet, which breaks TM1.b. The ring stands 3.3 um out instead.

The cut of TOP to VSS
---------------------

The drawn core's fitted gain of 1.040 to 1.049 came from about 54 fF on each top plate, 33.6 fF of it the array's own TOP to VSS, against the array's item of 18 fF (architecture, Budgets, Sampling node; R29, R34). Each step below was measured on the split drawing, extracted by Magic as ``signoff extract`` does, at any corner (the wiring does not move with the corner); the last line is the cdac_split bench of ``signoff run signoff/cdac.toml``.

============================================================== ==== ===== ========= =====
Drawing                                                        ring plane substrate total
============================================================== ==== ===== ========= =====
as landed: ring 3.3 um out, VSS plane under the whole array    17.9 15.7  0.0       33.6
ring 6 um out                                                  6.9  19.2  0.8       27.0
ring 6 um out, outer plates skirted past the sheet's edge      6.9  14.4  0.8       22.1
the same, plane slotted under the plates' gaps, bridged        6.9  12.1  3.6       22.7
ring 6 um out, skirts, a floor of its own line under each unit 6.9  2.8   4.1       13.8
============================================================== ==== ===== ========= =====

The ring's part is the sidewall of its TopMetal1 band facing the sheet, which Magic gives as 162 / (d + 0.34) aF per um: 81 aF/um at 1.66 um. At 4.5, 5 and 6 um out it read 10.4, 8.9 and 6.9 fF. Moving it out alone gave part of it to the plane, since the sheet's fringe beyond its edge then reached the plane between the outer plates and the ring; the skirts take that fringe onto the outer units' own lines, which counts in C_units, not against it.

Most of the plane's part was not at the sheet's edge but under the 0.25 um gaps between the plates, about 630 um2 of them, where Magic sees the sheet over Metal4 at 19.3 aF/um2. Slots in the plane under the gaps, with a bridge over each line that crosses a gap, saved only 0.5 fF, because the pieces of plane under the plates still coupled to TOP (6.4 fF when the pieces were left floating). The floors take that coupling onto each unit's own line; TOP then sees VSS only through the 0.25 um gaps between floors, down to the substrate (4.1 fF).

The skirts make the outer units larger, about 0.17 fF for each open side, so the groups' step errors follow their shares of the outer ring more closely: B6, with 12 outer units against 10.5 by size, reads +0.13 LSB at tt and +0.145 at ff (it was 0.01). The row's limit is 0.25. A shorter skirt trades the two: 0.3 um from the ring's Metal5 gives 13.8 fF and 0.132 LSB, 3 um gives 17.3 fF and 0.073 LSB. The unit was not grown, so kT/C, the drivers' sizing and the 200 MHz DAC half keep their plan; the lines' load grew (above) and plate_settling was run again.

The cell grew from 66.75 by 71.31 to 72.15 by 74.02 um, 2.7 um on each side, which moves the arrays' inner edges and the plate lines' ends in adc_core by that much.

The fault cdac_ring_on_b5 tied the ring to B5's bus where the bus passed under the ring's bottom row; with the ring 6 um out, the bus lies inside it, and the patch no longer applied (its context was the tie loop, now guarded for the split drawing). It now runs B5's bus on to under the ring's left side and ties it up there. It reads B5's step at +2.4 to +2.9 LSB over the corners, and LVS still passes. The fault's build also draws the split drawing, where it shorts B5 to RING, so the split measurement is a bench of its own, which the fault's row does not run.

The lane after the cut
----------------------

``signoff sim signoff/guibisar.toml convert --corner C --samples 0``, extracted core (every drawn leaf, capacitance only), one run a corner, each with its 200 MHz run (the fast_clock row's ``fclk = 200e6``). The fitted gain before the cut was 1.040 (ss at 200 MHz), 1.041 (ss), 1.044 (tt) and 1.049 (ff).

============== ============ ============ =========== ============== =================
Corner         slope        max error    good frames TOP to VSS     analysis time
============== ============ ============ =========== ============== =================
ss_1p08V_m20C  1.0250       0.55 LSB     16 of 16    13.8 fF        517 s
ss, 200 MHz    1.0250       0.55 LSB     16 of 16    13.8 fF        487 s
tt_1p20V_27C   1.0276       0.28 LSB     16 of 16    13.8 fF        520 s
ff_1p32V_85C   1.0296       0.74 LSB     16 of 16    13.8 fF        526 s
============== ============ ============ =========== ============== =================

The slopes are those of the deck placed from the first runs' gains (below); the times were taken with about ten simulations sharing eight cores, and the same decks on an idle machine took 384 to 411 s. With the gain at 1.0296 at ff, the parasitic left on each top plate is about 0.0296 x 1139 = 34 fF, 13.8 fF of it the array's own; the switch pair with its replica, the comparator and the links have the other 20 fF of the 34.8 fF.

The first runs, on probes placed from gains predicted from the cut (1.0250 to 1.0299), measured 1.0254 (ss, both clocks), 1.0273 (tt) and 1.0307 (ff). At ff frame 10, 371.10 LSB, read 896 instead of about 894, 2.13 LSB from the line, so function and dc_linearity missed there. Its probe stood 1.8 codes below the 896 transition on the ff line, and the open switch's feedthrough, which moves the codes beside 128 and 896 by up to about 1.8 LSB at ff (datasheet), carried it across. The probes were placed again from the measured gains with the nominal gain at 1.0281, which left the ff probe 2.4 codes from its transition, and every corner met. Placing them once more from the second runs' slopes (1.0250 to 1.0296, nominal 1.0273, midway) put frame 10 back at 371.18 LSB, where ff again read 896 (2.16 LSB), so the deck stays on the second placement. The ff probes beside 896 and 128 keep only about half a code beyond the feedthrough's reach until the replica lands.

The second cut
--------------

With the switch pair's replica in place, the lane's fitted gain still read 1.0347 at ff (1.0286 at ss, 1.0317 at tt) against the 1.031 of fitted_gain, so about 4.2 fF more had to come off each top plate. Two changes took the array's TOP to VSS from 13.84 to 9.09 fF. Each line below is the cdac_split bench of ``signoff run signoff/cdac.toml`` on that drawing, which reads the same at every corner.

============================================================== ==== ===== ========= =====
Drawing                                                        ring plane substrate total
============================================================== ==== ===== ========= =====
first cut: ring 6 um out, skirts, floors                       6.92 2.81  4.11      13.84
Metal3 lining under the floors' gaps                           6.92 2.70  1.20      10.82
the same, ring 7 um out                                        5.67 2.70  1.20      9.57
the same, ring 7.5 um out                                      5.20 2.70  1.20      9.09
============================================================== ==== ===== ========= =====

The substrate part was the sheet over the 0.25 um gaps between the floors, about 620 um2 at Magic's 5.65 aF/um2. The Metal3 lining turns most of it into coupling to the units' own lines, which adds 4.9 fF to C_units, evenly enough that the worst step error fell from 0.145 to 0.113 LSB (B6, ff). What is left lies at the gaps' crossings, which the Ls leave open, and beyond the sheet's edge.

The ring was moved out rather than cut into pads, because TM1.b needs 1.64 um between two pieces of TopMetal1 and the dummies' own TopMetal1 squares, 1.64 um on the 2.6 um pitch, are only 0.96 um apart. A continuous band is therefore the only legal TopMetal1 over the ring, and the sheet's edge, already at the outer units' own squares, cannot be drawn back either. At 7.5 um the band's near edge lies 5.86 um from the sheet and its far edge 7.5 um, both inside Magic's 8 um sidewall halo, so the extraction sees the whole band. It misses the sheet's coupling to the substrate tie along the top edge, now 8.5 um from the sheet, which the ring's own Metal5 and TopMetal1 shield. The skirts grew with the ring, and the cell grew by 3 um in width and 1.5 um in height.

The lining adds coupling between neighbouring lines, so plate_settling at ss went from 1.03 to 1.12 ns (signoff/plate_driver.toml, extracted, within its 1.2 ns). The fault cdac_ring_on_b5 now reads B5's step at +1.8 to +2.1 LSB over the corners, since the ring stands further from the sheet.

The lane at ff was run once on the extracted core with ``signoff sim signoff/guibisar.toml convert --corner ff_1p32V_85C --samples 0``. Its slope read 1.0299 (1.0300 at 200 MHz), against 1.0347 before the second cut, with 16 of 16 good frames and a maximum error of 0.58 LSB. The ss and tt corners were not run again. They read lower than ff before the cut and gain the same 4.75 fF.
