Reference decoupling
====================

Design
------

The reference decoupling (``cells/vref_decap.sch``) is sixteen cap_cmim units of 30 um by 30 um between VREF and VSS, about 22 pF at the typical corner. adc_core places it on VREFA, behind the 5 ohm of the reference source and 1 ohm of distribution, where it supplies the charge of each plate step. A 256-unit step dips VREFA by 3 to 5 mV, and the node has recovered within the plate settling time (see the plate driver's notes).

===== ===========================================================
Port  Function
===== ===========================================================
VREF  reference, the units' top plates
VSS   ground, the units' bottom plates and the substrate
===== ===========================================================

Layout
------

``layout/vref_decap.tcl`` places the sixteen units from the kit's generator in a 4 by 4 grid at a pitch of 31.2 um, so that their Metal5 bottom plates abut and form one sheet. One TopMetal1 sheet over all sixteen units joins the top plates. The unit plates alone would be 1.6 um apart, under the 1.64 um TopMetal1 space (TM1.b), so the gaps are filled. A VSS frame 2 um wide surrounds the bottom-plate sheet, with a substrate tie under it and vias from Metal1 up to Metal5 along its whole length. VREF is labelled on TopMetal1 and VSS on the frame's Metal1.

The cell is 128.8 um square (16,589 um2). It has no N+ diffusion, so LU.b has nothing to judge. The wiring adds 73 fF (vref_decap.wiring_fF), mostly TopMetal1 over the bottom-plate sheet between the units.

Failures met while drawing the cell:

- The planted fault leaves the last column's plates off the TopMetal1 sheet, and the first run of it gave no value. The cut-off plates formed a floating node in the extracted netlist, ngspice found no operating point, and the bench stopped. The bench now gives every node 1 Tohm to ground, so a floating plate reads as missing capacitance (0.75 of the schematic's) and the row fails.

Testbench
---------

``benches/decap_bench.py`` runs one small-signal AC point at 1 MHz with the cell biased at the corner's VREF. It runs once on the extracted netlist and once on the schematic's netlist, and it takes each capacitance from the imaginary part of the source current. It prints ``cap_extracted_pf``, ``cap_schematic_pf`` and ``cap_ratio``, the extracted capacitance over the schematic's. The row decap_ratio holds the ratio between 0.98 and 1.10. The extracted units are the same devices as the schematic's, so the ratio falls below 1 only when a unit is cut off from VREF or VSS (one unit of sixteen is 6%). The wiring adds to it, and more than 10% would mean that the drawn cell no longer holds the decoupling that the drivers were settled against.

Results
-------

From ``signoff run signoff/vref_decap.toml``:

================ ============ ============ ======== ==========
Corner           Extracted    Schematic    Ratio    CPU
================ ============ ============ ======== ==========
tt_1p20V_27C     21.750 pF    21.677 pF    1.0034   0.72 s
ss_1p08V_m20C    23.906 pF    23.833 pF    1.0031   0.70 s
ff_1p32V_85C     19.594 pF    19.521 pF    1.0038   0.77 s
================ ============ ============ ======== ==========
