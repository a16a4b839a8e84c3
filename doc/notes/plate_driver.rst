Plate driver
============

Design
------

The plate driver (``cells/plate_driver.sch``) is one unit of two inverters. The first (M2, M1) runs from VDD and drives MID. The last stage (M4, M3) runs between VREF and VSS and drives a group's bottom plates, so OUT follows IN with the levels VSS and VREF. M4 sits in its own N-well at VREF, which keeps its threshold free of body effect. The unit has no size parameter. adc_core repeats it with its outputs tied, eight times for the 256 group, four for the 128 group, twice for the 64 group and once for each smaller group.

===== ===========================================================
Port  Function
===== ===========================================================
IN    plate level from the controller, high for VREF
OUT   the group's plate line
VDD   supply of the first inverter
VREF  reference, supply of the last stage and its N-well
VSS   ground and substrate
===== ===========================================================

============ ======== ====================== ==========================================
Device       Type     W / L (um), fingers    Function
============ ======== ====================== ==========================================
M2           pmos     1.5 / 0.13             first inverter, pull-up from VDD
M1           nmos     0.75 / 0.13            first inverter, pull-down
M4           pmos     8 / 0.13, 1            last stage, pull-up to VREF
M3           nmos     3 / 0.13, 1            last stage, pull-down to VSS
============ ======== ====================== ==========================================

Layout
------

``layout/plate_driver.tcl`` draws the unit on the kit's device generators in two rows that share a VSS rail across the middle of the cell. The first inverter is drawn upright above it with VDD on the top edge, and the last stage is mirrored below it with VREF on the bottom edge. Each row has the comparator's arrangement of a lower track, the NMOS, a gate track, the PMOS and an upper track. MID rises on Metal3 from the first inverter's tracks to the last stage's gates, and OUT joins the drains of M3 and M4 on a second Metal3 riser. IN is labelled on Metal2 at the left and OUT on Metal2 at the right.

The cell is 3.80 um by 21.11 um (80.2 um2). Every rail and both N-wells run across the whole width, so units abut in a row with their rails and wells joined, and a mirrored row can share the VREF edge. A row of three abutted units with a mirrored row below passes the kit's DRC. The two N-wells are more than 1.8 um apart (NW.b1) because the NMOS rows lie between them. The substrate ties under the VSS rail put every N+ area within 2.3 um of a tie (LU.b, 20 um). The wiring adds 6.6 fF (plate_driver.wiring_fF).

The extracted unit, in small signal at 100 MHz, loads IN with 2.7 to 2.9 fF over the three corners and both input levels. OUT has 9.3 to 9.4 fF with OUT low and 10.4 fF with OUT high, of which 3.2 fF is wiring. The schematic's pre-layout estimates give 3.4 fF and 6.8 to 8.8 fF. The 256 group's eight units thus add about 80 fF to its line, beside the 30 fF of the line estimate in adc_core.

Failures met while drawing the unit:

- The first drawing gave M4 four fingers and M3 two, so each extracted unit held eight devices and the lane's forty units 320. A four-frame convert run at tt_1p20V_27C took 244 s of CPU with those units and 176 s with their fingers merged into four devices, because the lane's run time follows its device count. The last stage is now drawn with one finger each, which makes the cell 7.5 um taller, and the extracted unit holds the schematic's four devices. Its settling at ss_1p08V_m20C moved from 0.613 ns to 0.614 ns.

- A planted fault that labelled the last stage's rail VDD instead of VREF passed LVS. The match is made on the wiring, and a second rail labelled VDD is a separate net in the same place as VREF. The planted fault was changed to a wiring slip, the OUT riser left off the PMOS drains' track, which LVS refuses.

Testbench
---------

``benches/plate_settling.sp`` runs eight extracted units in parallel from one sg13g2_buf_2, as at the controller's outputs, through adc_core's line estimate (10 ohm, 30 fF) onto B8 of the drawn cdac, which the configuration lists as a second cell so that the units drive its extracted lines. Every other group is held at VREF by its own units, as many as adc_core gives it, with its own line estimate, and the dummy unit is on VREFA. VREF comes from a 0.9 V source through 5 ohm and adc_core's 1 ohm onto VREFA, with the vref_decap cell there. TOP carries 30 fF to VSS for the switch and comparator, and 1 Gohm to 0.55 V sets its operating point.

The buffer's input rises at 1 ns and falls 6 ns later. Each step is timed from the 50% crossing of the units' input to the last time TOP is more than 0.44 mV (a quarter LSB) from its value 5.5 ns after that crossing. The bench prints ``settle_rise_ns``, ``settle_fall_ns`` and the larger of the two as ``settle_ns``, which the row plate_settling holds to 1.2 ns. It also prints the step at TOP (``step_mv``) and the dip of VREFA during the rising step (``vref_dip_mv``).

Results
-------

From ``signoff run signoff/plate_driver.toml``, with the extracted units and the extracted array:

================ ========= ========= ========= ======== ============ ==========
Corner           Rise (ns) Fall (ns) Row (ns)  Step     VREFA dip    CPU
================ ========= ========= ========= ======== ============ ==========
tt_1p20V_27C     0.759     0.722     0.759     428 mV   8.4 mV       1.2 s
ss_1p08V_m20C    0.932     0.910     0.932     429 mV   6.4 mV       2.1 s
ff_1p32V_85C     0.649     0.598     0.649     426 mV   10.7 mV      2.1 s
================ ========= ========= ========= ======== ============ ==========

The drawn array's B8 line carries about 1.15 pF, twice its 0.61 pF to TOP, because the Metal4 plane that shields the lines from TOP adds about 0.9 fF to VSS at every unit. Against the schematic's array the same bench gave 0.613 ns at ss_1p08V_m20C. Before the array was drawn, a run outside CI at ss_1p08V_m20C added a quarter of each group from B8 to B2 as more cap_cmim units and varied the units on B8: eight units settled in 0.667 ns, five in 0.689 ns, three in 0.905 ns and two in 1.199 ns, because beyond about five units the line and the reference set the settling rather than the units. Eight units are kept for the 256 group, which leaves 0.27 ns of the 1.2 ns at ss_1p08V_m20C with the drawn array.
