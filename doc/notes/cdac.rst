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

A Metal4 plane on VSS covers the whole array, the ring and the buses. It hides every line from TOP, including the lines that run under another group's units in the mixed columns. Each unit reaches its line through a Metal4 island in a hole of the plane, and the hole lies wholly under the unit's own plate.

TOP is one TopMetal1 sheet that ends at the outer units' own TopMetal1 squares. The dummy ring, 96 units with both plates on VSS, stands 3.3 um beyond the outer units rather than one pitch, because its TopMetal1 band must keep 1.64 um from the sheet (TM1.b). A ptap strip along the top edge ties the substrate to VSS.

Units on the outer ring get slightly less of the sheet's parasitic than inner units, about 0.02 fF of the 0.23 fF that the sheet adds to each unit. The outer columns are therefore mixed so that each group's share of the 84 outer units follows its size, and the script prints the shares into ``build/layout/cdac.log``.

The cell is 66.75 by 71.31 um (4760 um2). Magic draws it in about 1 s, ``signoff extract`` takes about 1.5 s, and the kit's DRC takes about 10 s.

Results
-------

The cdac_caps bench drives each line, TOP and VSS in turn with 1 V at 1 MHz on its own copy of the extracted array and reads the currents of the held nets. Its post script computes each group's step error, 512 C_k / C_units - w_k in LSB, and reads the outer ring's shares from the layout log. The array has no supply, so the corners act only through the MIM's wcs and bcs values. The wiring capacitance does not change with the corner.

====================================== ========== ============= ============
Figure                                  tt         ss (wcs)      ff (bcs)
====================================== ========== ============= ============
cdac_step_error (at most 0.25 LSB)      0.040      0.037         0.044
worst group                             B8         B8            B8
C_units (pF)                            1.224      1.325         1.123
TOP to VSS and dummies (fF)             33.6       33.6          33.6
attenuation C_units / (C_units + C_tv)  0.9733     0.9753        0.9710
====================================== ========== ============= ============

Each bottom-plate line carries much more than its units, mostly through the plane under its plates and the lateral coupling between neighbouring plates of different groups. You should size the plate drivers from this table (extracted, typical corner).

====== ============ ============ ============== ==================
Line   To TOP (fF)  To VSS (fF)  Whole line     Step error (LSB)
====== ============ ============ ============== ==================
B8     611.8        296.5        1150.0         -0.040
B7     306.0        147.4        627.7          +0.018
B6     153.0        85.8         358.3          -0.010
B5     76.5         33.7         170.5          +0.007
B4     38.3         17.1         80.5           +0.005
B3     19.1         9.2          59.0           +0.010
B2     9.57         4.54         30.7           +0.005
B1     4.79         5.16         24.8           +0.003
B0     2.39         2.01         15.0           +0.001
BD     2.39         2.39         13.3           +0.001
====== ============ ============ ============== ==================

The whole line is the line's load with every other net held, so it includes its coupling to the other lines (the largest is 148 fF between B7 and B8).

Design failures met
-------------------

The first placement scattered the groups over the grid, which left four or five groups in every column, their Metal2 lines 0.41 um apart over the whole height. Magic gives Metal2 about 0.23 fF/um of coupling at 0.21 um, and B7's line carried 1.18 pF against 0.31 pF of units. The placement was changed to one group for each inner column, with the mixed columns' lines spread across the column, and B7's line now carries 0.63 pF.

Without the VSS plane, the scattered placement's lines were open to TOP through the 0.25 um gaps between plates, and B8's step read -0.24 LSB, almost the whole limit. The plane took the error below 0.02 LSB. It costs about 0.9 fF from each unit's plate to VSS, which the drivers carry. With one group in each inner column, the same array without the plane reads at most 0.06 LSB, because each line then sees mostly its own group's gaps, but the lines of the mixed columns would run open under other groups' units.

A dummy ring one pitch from the outer units leaves its TopMetal1 0.96 um from the sheet, which breaks TM1.b. The ring stands 3.3 um out instead.
