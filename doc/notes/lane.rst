Whole lane
==========

These are the failures met while bringing up adc_core and the whole-circuit benches, each with its cause and fix.

Second analysis in batch mode
-----------------------------

The convert deck ran its transient twice. ngspice in batch mode runs the netlist's ``.tran`` again after a ``.control`` block that already called ``run``, and the second pass, with Icarus already at the end of its run, wrote failed measures over good ones. Every whole-circuit deck now ends its ``.control`` block with ``quit``.

Time steps cut by the co-simulation
-----------------------------------

ngspice lowers trtol to 1 when a circuit holds XSPICE devices, which shortened the average time step and cost about 22% of the run time of the convert bench in a short run at tt_1p20V_27C. The decks set ``xtrtol=7``, the analog default, and the 20 ps maximum step still bounds every step.

Time reversal in the Icarus shim
--------------------------------

At ss_1p08V_m20C the convert bench printed "time reversal in Icarus Shim VPI" about twenty times and the run was voided. The launch delay sat inside the Verilog wrapper, so Icarus woke on its own 1.0 ns after each clock edge. When the output edges then made ngspice reject the analog step, the time went back, and Icarus cannot go back. The delay is now d_cosim's own ``delay`` parameter, which XSPICE's event queue can roll back, and a 30-cycle run at ss_1p08V_m20C showed no reversal where the old wrapper showed four.

Plate drivers as repeated units
-------------------------------

The first adc_core repeated a unit driver for the larger groups (eight for the 256 group, 40 drivers in all). To cut the plate drivers from 160 transistors to 72, the driver then took a ``scale`` parameter that widened every device and added fingers, with nine drivers an array. A drawn leaf is one fixed cell, so a size parameter cannot be drawn, and the driver is again one unit with no parameter, repeated eight, four and two times for the 256, 128 and 64 groups and once for the others. A convert run at ss_1p08V_m20C with the repeated units gave sixteen good frames at 150 and 200 MHz and the same 0.29 LSB as the scaled drivers. The lane holds 88 more transistors than with the scaled drivers, which lengthens every whole-lane run.

Top plate below 0.1 V during the 256-unit raise
-----------------------------------------------

At a full-scale input the low top plate dips to about 0.08 V for a few hundred picoseconds when the other group's plates pull on the reference as the 256 group rises, then settles at its value. The architecture keeps each top plate between 0.1 and 1.0 V for the stress rule. The dip forward-biases nothing (a junction needs about -0.3 V), and the convert bench prints it as top_min_v. It is left open.

Top-plate load above its budget
-------------------------------

The resized comparator has twice the input pair width, and its drawn wiring adds to the top plates as well, so the fitted gain rose from 1.014 to 1.018 codes per LSB to 1.022 at ss_1p08V_m20C, 1.025 at tt_1p20V_27C and 1.027 at ff_1p32V_85C (convert runs with the extracted comparator). The top-plate parasitics are now about 2.4% of the array against the architecture's 2%, and codes clip beyond about plus and minus 0.877 V at ff. The best-fit line removes the gain error, and every DC input stays within 0.85 V, so no row moves. The convert probes and the testmode sweep are placed from these gains, and the stimulus notes say how to update them. The wider pair was kept because it carries the smaller offset shift of the comparator notes.

The drawn core
--------------

With every leaf drawn and extracted, the top-plate parasitics rose to about 5% of the array: the array's own TOP to VSS is 33.6 fF (cdac_caps at tt_1p20V_27C), and the switch's and comparator's drawn wiring add to their devices. The fitted gain is 1.040 at ss_1p08V_m20C, 1.044 at tt_1p20V_27C and 1.049 at ff_1p32V_85C (convert, extracted core), 0.1% inside the 5% that the convert measurement accepts for a best-fit line at ff_1p32V_85C, and codes clip beyond about 0.86 V. The convert probes and the test-mode sweeps are placed from these runs.

The drawn switch carries 0.22 to 0.27% of its input's move onto the held plate. The convert deck moves the input halfway through each conversion, so the codes beside 128 and 896 move by up to 1.8 LSB at ff_1p32V_85C, and the model, until it took the feedthrough, differed from the transistors by 2 LSB at tt_1p20V_27C. A cancelling dummy switch fixed both but raised the gain beyond 5% (the switch notes). The model now carries the feedthrough, and agrees with the transistors at ss_1p08V_m20C and within one code at tt_1p20V_27C. At ff_1p32V_85C the probe pair beside 896 sits where the 128-unit decision is taken on a residue of under 0.1 LSB, the transistors and the model take it opposite ways, and the next frame's input, arriving through the feedthrough, carries the codes 3 apart. model_agreement is open there, with the model's residue at 0.19 LSB.

The extracted core costs CPU: a convert run takes 5.7 to 7.3 minutes of analysis even with the 80 ps largest step. A CI run pinned to two cores took 112 minutes and about 200 CPU minutes (the datasheet's CPU table), over the 180 planned.

Relative tolerance of the lane transients
-----------------------------------------

The convert and test-mode decks ran gear at reltol 1e-4. At 1e-3 a convert run took 45% of the time, but it moved codes: frame 7 read 254 where 253 was due at tt_1p20V_27C, and frames 7 and 11 moved by one code at ff_1p32V_85C, although every probe stands at least 0.15 code from a code edge. At 3e-4 the sixteen codes were those of 1e-4 at all three corners, with the last residue within 3, 6 and 20 uV at tt_1p20V_27C, ss_1p08V_m20C and ff_1p32V_85C, in 283 to 298 s of analysis against 458 to 468 s, and the test-mode runs found the same edges at 512 and 768 at every corner. Under mismatch, though, sample 5 read 380 at its last probe where 1e-4 read 379, an error of 1.23 LSB against the line that 3e-4 hid. Runs of that sample at 2e-4, 1.5e-4 and 3e-5 all read 379. The decks therefore run at 2e-4 (convert with the offset frame, extracted core before the array's cut, runs side by side on a loaded machine). The model's block runs stay at 1e-4, because 3e-4 saved them little and moved the model's SNDR at tt_1p20V_27C from 57.60 to 57.56 dB.

The sampling node
-----------------

The switch pair and the array's two cuts changed the lane together. The array's own TOP to VSS came down from 33.6 to 9.1 fF, and the pair's replicas cancel the input feedthrough to 0.0030 to 0.0035% of a differential move (the array and switch notes). With the first cut and the single switch the fitted gain read 1.025 to 1.030. The pair then raised it to 1.028 to 1.035 although it halved MS, because the feedthrough had been pulling the fitted slope down: the convert deck moves the input at cycle 6 to a level of the other sign, so every code had lost about 0.2% of its input. The second cut brought the gain to 1.0256 at ss_1p08V_m20C, 1.0278 at tt_1p20V_27C and 1.0304 at ff_1p32V_85C, within the 1.031 of fitted_gain by 0.0006 at ff. The largest code error at ff_1p32V_85C fell from 1.81 to 0.59 LSB, and model_agreement reads one code at every corner (convert and agreement, extracted core).

The low top plate now dips to 0.042 to 0.069 V during the 256-unit raise at a full-scale input, below the 0.08 to 0.09 V of the single switch, since less parasitic holds the plate. The dip forward-biases nothing and stays open as before.

The convert probes and the 768 sweeps are placed from the gains of the lane with the pair and the cut arrays. A first placement from the gains before the pair missed its transitions at every corner, and the first 768 sweep, centred on the old edges moved by the gain alone, found no edge. The old edges had sat about 1.2 LSB off the gain line only because the feedthrough had pulled the convert runs' slope down, by about 1.3 LSB at 256 LSB from the centre, while the test-mode frames barely move their input. The sweeps are now centred on the edges of the gain lines, which the runs found within 0.25 LSB.
