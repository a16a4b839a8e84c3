Comparator
==========

The comparator (``cells/comparator.sch``) is an NMOS-input StrongARM latch with MIM capacitors on its integration nodes, followed by two inverters a side and a NAND SR latch that holds the decision through reset. The schematic is drawn with its wiring in three groups: the clock buffer on the left, the StrongARM mirrored about its centre line, and the output buffers with the NAND latch on the right. The convert bench counts pulses on ``xcomparator.clk_eval``, so keep that net name.

The clock buffer forms the tail clock CLK_EVAL as the NOR of CLK and ENB, so the comparator evaluates while CLK is low and EN is high and resets otherwise. ENB comes from a latch that is transparent while CLK is high and holds while CLK is low. CMP_EN therefore reaches the NOR only while CLK holds CLK_EVAL low, and the gate cannot produce a runt evaluation whatever the controller's launch delay. The latch adds nothing to the path from CLK to CLK_EVAL. Because the latch holds while CLK is low, a DC operating point with CLK low has two solutions, and the noise bench names the enabled one with a nodeset.

While CLK_EVAL is low, four PMOS devices hold DP, DN, XP and XN at VDD and the tail is off. When CLK_EVAL rises, the input pair discharges DP and DN, each loaded by eight cap_cmim units. Once DP and DN have fallen by about a threshold, the latch NMOS devices conduct, XP and XN follow, and the cross-coupled pair regenerates. The side whose input is higher pulls its own XP low, and Q rises. The inverters between XP, XN and the NAND latch give both latch outputs the same load whatever state the NAND latch holds.

The tail is deliberately narrow. At 0.53 V of common mode it stays in triode and costs little, but at 0.78 V it limits the current, TAIL rises with the inputs and the pair keeps nearly the same gm/Id. The integration gain then changes less between the MSB and the second decision, so the latch's own offset, referred to the input, changes less as well.

Ports
-----

===== ============================================================
Port  Function
===== ============================================================
INP   positive input, top plate of the positive array
INN   negative input
CLK   bit clock delayed about 0.4 ns, evaluates while low
EN    CMP_EN, changes only while CLK is high
Q     1 when INP was higher at the last evaluation
VDD   supply
VSS   ground
===== ============================================================

Sizes
-----

Lengths are 0.13 um unless the table says otherwise. Widths are totals, and every device wider than 2 um is split into fingers of 2.5 um or less. The schematic carries the same reason beside each device.

=========================== ============ ================ ===================================================
Devices                     Type         W / L (um)       Reason
=========================== ============ ================ ===================================================
M1, M2 input pair           nmos         10 / 0.35, ng 4  gm/Id held at 0.78 V, so the offset moves less
M0 tail                     nmos         2.0              narrow, so TAIL follows the input common mode
M3, M4 latch                nmos         4.0 / 0.4, ng 2  their Vt mismatch set most of the offset shift
M5, M6 latch                pmos         2.0 / 0.3        offset, holds the losing side at VDD
M7 to M10 reset             pmos         0.3              light load, reset within half a cycle
C0 to C15 integration       cap_cmim     1.145 square     eight units a side (17 fF) for noise at ff
M30, M31 and M34, M35       pmos, nmos   0.6, 0.2         first buffer, light and skewed to trip early
M32, M33 and M36, M37       pmos, nmos   1.6, 1.0         second buffer, drives the NAND
M11 to M18 NAND latch       pmos, nmos   2.0, 2.0         drives Q into sg13g2_buf_1 and 5 fF
M22, M23 NOR stack          pmos         4.0, ng 2        CLK_EVAL rises in about 60 ps at ss
M24, M25 NOR                nmos         1.5              reset edge
M26, M27 CLK inverter       pmos, nmos   0.84, 0.55       clock of the EN latch
M20, M21, M40 to M47        pmos, nmos   0.84, 0.55       EN latch, off the timing path
=========================== ============ ================ ===================================================

Threshold against length
------------------------

At ss, 1.08 V and -20 C the pair sees 0.53 V of common mode and the latch needs Vtn + ``|Vtp|`` out of 1.08 V, so the lengths come from a threshold sweep at that corner. The threshold is taken at a drain current of 100 nA times W/L with ``|Vds|`` = VDD/2 and W = 2 um. The halo implants make the short devices the slow ones, so the threshold falls as the length grows.

========= ========== ========== ========== ========== ========== ==========
L (um)    Vtn ss     Vtp ss     Vtn tt     Vtp tt     Vtn ff     Vtp ff
========= ========== ========== ========== ========== ========== ==========
0.13      0.489      0.515      0.390      0.404      0.279      0.279
0.18      0.430      0.485      0.329      0.396      0.217      0.291
0.22      0.400      0.472      0.299      0.389      0.187      0.289
0.30      0.363      0.457      0.264      0.379      0.154      0.282
0.40      0.337      0.447      0.240      0.370      0.132      0.275
0.60      0.310      0.437      0.216      0.361      0.111      0.267
1.00      0.285      0.429      0.195      0.353      0.094      0.260
========= ========== ========== ========== ========== ========== ==========

At 0.2 um the latch needs about 0.89 V at ss against 1.00 V at 0.13 um. For the pair, a second sweep gave the drain current per femtofarad of gate capacitance at 0.52 V gate, 0.6 V drain and ss, -20 C: 0.75 uA/fF at 0.13 um, 1.8 at 0.18 um, 2.6 at 0.25 um, 2.5 at 0.35 um and 2.0 at 0.5 um. The pair uses 0.35 um, which is as efficient as 0.25 um and has more area for matching.

Testbenches
-----------

``benches/cmp_delay.sp`` runs two comparators from one clock through sg13g2_buf_1, each with its own EN buffer, a buf_1 and a 5 fF cap_cmim on Q. Each input is the top plate of a cdac cell in the sampling state, fed from a DC source through 10 Mohm, so the kickback acts on held charge. The inputs are 0.53 V plus and minus 0.5 mV, positive for comparator a and negative for comparator b. For the first decision a bench source lowers B3 to BD (16 units) of one array, which gives about 27 mV of the other sign, and it restores them during reset. The second decision is timed from the 50% fall of CLK at the pin to the 50% crossing of Q. ``resolve_ns`` is the slower of the two polarities. A polarity whose Q did not follow its input reads 99, so a comparator with a systematic offset above 1 mV fails the row. ``resolve_any_ns`` leaves such a polarity out and is only meant for mismatch runs. ``input_pos_mv`` and ``input_neg_mv`` give the held differential at the timed edge, and ``power_uw`` is the average supply power of one comparator over a cycle with a decision.

``benches/cmp_noise.sp`` gives an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. A transient of one decision measures the integration time Tint, from the 50% rise of CLK_EVAL until the mean of XP and XN has fallen 5% below VDD, and the mean of DP and DN over that time. The same comparator is then held with CLK low, DP and DN at that mean voltage and XP and XN at VDD, through 1 kH inductors that are opened by 1 Tohm resistors during the transient and closed with ``alter`` before .noise. The output noise across DP and DN is referred to the input point by point with the simulated gain (ngspice's inoise) and integrated from 1 kHz to 1/(2 Tint).

The estimate also counts the reset kT/C of the two integration nodes. When the reset devices open, each of DP and DN keeps a sample of kT/C, so the difference carries 2kT/C. The bench measures the node capacitance with a 1 GHz AC probe while DP and DN are held at VDD, and the integration gain from two transients with the 1 mV input reversed (the change of DP - DN at the end of integration over the change of input). The reset noise divided by that gain is added in quadrature and printed as ``reset_noise_mv``, beside ``integration_noise_mv``. The estimate still leaves out the noise of the regeneration phase, the gain that the latch adds before it takes over, the reset noise of XP and XN, and the clock jitter.

``benches/cmp_offset.sp`` finds the offset at 0.53 V and at 0.78 V of common mode, the MSB and the second decision, and prints both and their difference (``shift_mv``). Each trial holds the input on the top plates of two arrays in the sampling state through 10 Mohm, starts from the reset phase and makes one decision. Eleven trials of a bisection over plus and minus 32 mV give the offset to 31 uV at each common mode, and the same mismatch sample is kept through all 22 trials. A search that ends at either edge of the span prints no figure and fails the run, since the offset then lies outside it. The row comparator_offset_shift holds the spread of ``shift_mv`` over sixteen fixed-seed samples at tt_1p20V_27C to 1.76 mV rms (one LSB). Because the arrays hold charge, the kickback of each decision acts on them as it does in the lane.

Results
-------

These figures are from the schematic netlist with the kit models, run with ``signoff sim signoff/guibisar.toml BENCH --schematic`` at the three corners. The figures that the rows judge come from the extracted layout and are in the datasheet.

=================== ============ ============ ============ =========
Figure              tt 1.20 V    ss 1.08 V    ff 1.32 V    Limit
                    27 C         -20 C        85 C
=================== ============ ============ ============ =========
resolve_ns          0.747        1.277        0.688        1.8
power_uw            27.3         21.2         41.6         150
noise_lsb           0.209        0.160        0.268        0.35
integration noise   0.329 mV     0.256 mV     0.409 mV
reset noise         0.164 mV     0.118 mV     0.234 mV
integration gain    3.40         4.23         2.70
node capacitance    26.5 fF      28.2 fF      24.8 fF
=================== ============ ============ ============ =========

Offset against common mode
--------------------------

Bidirectional single-side switching decides the MSB near 0.53 V of common mode and the second decision near 0.76 V, so a comparator whose offset moves with common mode puts a step into the transfer at quarter and three-quarter scale, which the best-fit line does not remove. The first sizes moved the offset by 4.9 mV rms between the two common modes (24 samples of cmp_offset at tt_1p20V_27C), almost three LSB.

Runs with the mismatch of all but one group of devices switched off (the kit's ``mm_ok`` instance parameter, in scratch netlists) showed where the shift came from, with the pair at 10 um and the latch at 4/0.4 um: the latch NMOS 1.49 mV rms, the input pair 0.69, the latch PMOS 0.59 and every other device together 0.25. The latch NMOS threshold mismatch is referred to the input through the integration gain, and at 0.78 V that gain was about 2.7 times lower than at 0.53 V. Larger latch devices alone gave diminishing returns and cost delay, so the tail was narrowed to keep the pair's gm/Id at the higher common mode. The trade, each line with 24 samples for the shift and the schematic's cmp_delay at ss_1p08V_m20C and cmp_noise at ff_1p32V_85C:

======================================================== =========== =========== ===========
Change                                                   shift, rms  delay, ss   noise, ff
======================================================== =========== =========== ===========
first sizes (pair 5/0.35, latch 1/0.2, tail 4, 5 units)  4.94 mV     1.08 ns     0.32 LSB
latch NMOS 4/0.4, pair 10/0.35, tail 8, 8 units          2.49 mV     1.10 ns     0.31 LSB
and latch PMOS 2/0.3                                     2.16 mV     1.15 ns     0.29 LSB
and tail 2 um                                            1.30 mV     1.34 ns     0.26 LSB
======================================================== =========== =========== ===========

A tail of 1 um cut the latch NMOS share from 0.95 to 0.63 mV rms but resolved in 1.64 ns at ss on the schematic, too close to the 1.8 ns row once the layout adds its wiring. The drawn comparator's wiring then added about 0.35 ns at ss, so the tail was settled on the extracted cell (cmp_offset with its sixteen samples at tt_1p20V_27C, cmp_delay at ss_1p08V_m20C):

========== =========== ===========
Tail       shift, rms  delay, ss
========== =========== ===========
2.0 um     1.00 mV     1.69 ns
2.5 um     1.10 mV     1.62 ns
3.0 um     1.34 mV     1.59 ns
========== =========== ===========

The comparator uses 2.5 um, which leaves about a tenth of the delay row and a third of the offset row as margin. Every noise figure in the table counts the reset kT/C, which the first noise bench left out. The chosen sizes cost about 10 uW more than the first at tt and make the ff corner slower than tt, because the narrow tail limits the current most there.

Layout
------

``layout/comparator.tcl`` draws the cell in Magic with the kit's device generators (``make layout`` writes build/layout/comparator.gds). It takes every size from one table that matches the schematic. The cell is 17.40 um by 43.56 um, in three rows: the clock buffer, the core and the output stages. The input pair is a common-centroid quad (halves A and B of M1 and M2 in ABBA order) with a dummy at each end whose terminals are all on VSS, so LVS drops them. The core and the output rows are mirrored about the centre line, and XP and XN run between VSS shields so that neither couples to CLK_EVAL or to the inputs. The sixteen integration capacitors sit on Metal5 and TopMetal1 over the core, DP's on the left and DN's on the right. Every row has a ptap rail below its NMOS devices and an ntap rail above its PMOS devices, and the project's rule script finds every N+ area within 5.75 um of a substrate tie. The ports and the probed nets (CLK_EVAL, DP, DN, XP, XN) are labelled on metal in the top cell.

.. image:: ../comparator_layout.png

In the final CI run the cell passes the kit's DRC deck with no marker and matches the schematic in LVS, with 101 fF of extracted wiring. That wiring slows the 1 mV decision by about 0.34 ns at ss_1p08V_m20C (1.62 ns extracted against 1.28 ns on the schematic), mostly from about 10 fF each on XP and XN and on DP and DN. Magic draws the cap_cmim units 1.15 um on a side where the schematic has 1.145 um, about 1% more capacitance, which LVS accepts.

Failures met
------------

- The first cut drove the NAND latch straight from XP and XN. The NAND inputs load XP and XN differently depending on the state the latch holds, which gave hysteresis of more than 1 mV, and the 1 mV decision after a decision of the other sign came out wrong. Two inverters a side now isolate the latch.
- The first sizes resolved in 2.9 ns at ss. At 0.53 V the pair current is small, and it also limits regeneration, because the latch current flows through the pair. A wider pair at 0.35 um, smaller latch and reset devices, and a single NOR stage in place of a NOR and two inverters brought it to 1.1 ns. Larger latch devices made it slower.
- Skewing the first buffer harder (0.6/0.15 um) let the losing side's output rise to 0.26 V at ff, because XN dips to 0.74 V before the PMOS latch engages. The NMOS is now 0.2 um.
- In the first noise bench a second comparator was held through inductors while the first one ran the transient. At ff the transient stopped with "timestep too small" at its clock buffer. One comparator now does both, with the hold branches opened by 1 Tohm in the transient.
- .noise stopped with "no data saved for Noise analysis" because of the deck's save list. The deck runs ``delete all`` before .noise.
- ``let band_mhz = band / 1e6`` printed a wrong value after a search and replace that was aimed at the inductor values. It is now ``band * 1e-6``.
- Under mismatch the 1 mV input lies inside the offset, so a delay bench that needs both polarities to follow fails most samples. The bench keeps that strict rule for ``resolve_ns`` and prints ``resolve_any_ns`` and ``followed`` for mismatch runs.
- With the EN latch in place, the noise bench's operating point (CLK held low) found the latch's disabled state, the comparator sat in reset and the noise read 985 LSB. A nodeset on ENB picks the enabled state.
- The scratch configuration for the offset trade first copied signoff/guibisar.toml while it named the comparator's layout, so three variants simulated the same extracted cell and gave identical figures. The variants were rerun with ``--schematic`` and the layout key removed.
- Under the planted pair-width fault, the noise bench's transient at ff_1p32V_85C stopped with "timestep too small" at node clk, exactly at the end of the run, where the next clock edge begins. The sign-off tool counts a voided run as no catch. The transients now stop at 0.9 of a clock period, well after the integration ends.
- After the tail was widened from 2 to 2.5 um, the patch of that fault no longer applied, because its context held the tail's line of the layout script. The patch was written again against the final files, and the fault check of every CI run applies it.
