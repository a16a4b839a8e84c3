Controller
==========

The controller ``sar_ctrl`` (``rtl/sar_ctrl.sv``) is a synchronous state machine on the bit clock. A 4-bit counter walks through cycles 0 to 11, and every output except SAMPLE comes straight from a flip-flop clocked on the rising edge. SAMPLE is the AND of a rising-edge flip-flop that is high in cycles 0 and 1 and a falling-edge flip-flop that follows it half a cycle later. The switches therefore close at the falling edge in cycle 0 and open at the rising edge that starts cycle 2, and the AND cannot glitch because its two inputs never change on the same edge.

Reset is synchronous. It parks the counter at 15, outside the frame, so the first rising edge after release starts cycle 0 and no VALID pulse follows the reset. A nine-bit shift register takes the comparator output at every rising edge. Its newest bit is BIT, and at the edge that starts cycle 0 it is copied with the last decision into DATA.

In test mode the plates are loaded at the edge that starts cycle 3 from the code latched at the edge that starts cycle 0. A bit of TM_CODE acts as a decision only when a lower bit is set.

Ports
-----

======== ========= ===== ===============================================
Port     Direction Width Function
======== ========= ===== ===============================================
clk      in        1     bit clock
rst_n    in        1     synchronous reset, active low
tm       in        1     test mode, latched at the start of cycle 0
tm_code  in        10    held code, latched with tm
cmp      in        1     held comparator decision
sample   out       1     switches on
cmp_en   out       1     comparator enabled, cycles 2 to 11
dac_p    out       9     positive bottom plates, 1 is VREF
dac_n    out       9     negative bottom plates, 1 is VREF
data     out       10    the frame's ten decisions
valid    out       1     one-cycle strobe with each new DATA
bit      out       1     decision registered at the last rising edge
======== ========= ===== ===============================================

Note that ``bit`` is a keyword of SystemVerilog, so the port is written as the escaped identifier ``\bit``. You connect it as ``.\bit (net)``, followed by a space. Yosys writes it as ``\bit`` in the gate netlist, and the SPICE subcircuit calls it ``bit``.

Frame
-----

The table shows what each output does at the rising edge that starts each cycle, as seen in the co-simulation run described below.

===== ============================= ======== ===================================== ============
Cycle SAMPLE                        CMP_EN   Plates                                DATA, VALID
===== ============================= ======== ===================================== ============
0     rises 1.10 ns after the fall  falls    sampling state 0_1111_1111            updated, 1
1     high                          low      held                                  0
2     falls 1.10 ns after the rise  rises    held, MSB decided                     0
3     low                           high     256 group of the lower side raised    0
4-11  low                           high     next group of the higher side lowered 0
===== ============================= ======== ===================================== ============

Co-simulation
-------------

``benches/cosim/sar_ctrl_cosim.spice`` holds the subcircuit ``ctrl_cosim``. It senses its inputs with adc_bridge at vdd/2, runs the RTL in Icarus through d_cosim, and drives DACP, DACN, SAMPLE and CMP_EN through kit buffers (sg13g2_buf_4 on SAMPLE, sg13g2_buf_2 on the rest). DATA, VALID and BIT come from dac_bridges with 50 ps edges. The wrapper ``sar_ctrl_cosim`` in ``benches/cosim/sar_ctrl_cosim.sv`` packs the ports into one input and one output vector, and d_cosim's own ``delay`` gives every output the 1.0 ns launch delay, so the outputs reach the analog side about 1.04 to 1.10 ns after the clock edge at the CLK port. The frame checks below ran with the delay still inside the wrapper; the move is described in the lane's notes.

You must build ``build/cosim/sar_ctrl`` with ``make cosim`` before a run, because the sign-off tool compiles nothing. The model line names it as ``$ROOT/build/cosim/sar_ctrl``. The sign-off tool replaces ``$ROOT`` and links the file into the run folder, because ngspice lowers the case of sim_args. A deck run by hand with ``ngspice -b`` must replace ``$ROOT`` itself.

Until the first rising edge in reset, the outputs are unknown and the dac_bridges drive them to vdd/2. Every bench holds reset for several cycles, so this is over before the first frame.

Synthesis
---------

``scripts/synth_ctrl.tcl`` synthesizes the RTL with Yosys onto sg13g2_stdcell at the typical Liberty corner, and ``scripts/verilog_to_spice.py`` turns the gate netlist into the subcircuit ``sar_ctrl_gates`` for the power bench (``make synth``). The converter takes its pin order from the kit's SPICE netlist and stops with an error on anything it can't map, such as an unknown cell, an unconnected pin or a net that joins two ports. The netlist has 242 cells, of which 56 are sg13g2_dfrbpq_1 flip-flops with RESET_B tied to one sg13g2_tiehi. The falling-edge flip-flop is clocked through an sg13g2_inv_1.

Checks
------

The frame checks below were run once through the sign-off tool's designer mode, with decks and a checker that are not part of the repository. The deck ``cosim_frame.sp`` drives CLK at 150 MHz through an sg13g2_buf_2, holds RST_N low for 20 ns, and feeds CMP a pattern with a period of five cycles that changes 1.5 ns after each falling edge. It runs two normal frames, a frame with TM_CODE = 768, a frame with TM_CODE = 512 and a normal frame, and each change of TM or TM_CODE lands in the middle of a frame. The checker rebuilds the expected outputs of every cycle from CMP, TM and TM_CODE at each rising edge and compares them with the record. The deck ``gates_frame.sp`` applies the same stimulus to ``sar_ctrl_gates`` on the kit's transistors, with a kit buffer as the load on each line that the analog side sees.

====================================== ============= =========================================================
Bench run outside the repository       Corner        Result
====================================== ============= =========================================================
cosim_frame, RTL in Icarus             tt, ss, ff    61 cycles match, launch 1.03 to 1.14 ns
gates_frame, synthesized, transistors  tt_1p20V_27C  61 cycles match, launch 0.30 to 0.38 ns, 209 uA from VDD
====================================== ============= =========================================================

The controller draws 209 uA at 1.2 V over four frames (250 uW), and the sg13g2_buf_2 that drives its clock pins draws 40 uA more (48 uW). The netlist has no clock tree and no wire load yet. The transistor run takes about 3 CPU seconds per simulated nanosecond at default tolerances and 3.8 s with ``method=gear reltol=1e-4``, so reset and three frames cost about 13 minutes for the controller alone.

Logic bench
-----------

``benches/logic_tb.sv`` runs the controller inside the real-number model with the parameters in ``tests/cases/logic.params``, which hold ideal steps with the top-plate attenuation and no noise, offset or leakage, so that every code is exact. It replays the binary search on the same steps for each frame and compares DATA, VALID, BIT, SAMPLE, CMP_EN and both plate buses cycle by cycle. It counts failures and prints the first 200. ``benches/logic_reset_tb.sv`` holds reset from power-up with unknown and then random inputs and counts every output bit that is X or Z after reset and for 24 cycles after release. ``benches/logic_bench.py`` runs both in Icarus and prints ``failures`` and ``unknown_outputs``.

The R10 check reads the two registers behind SAMPLE by their names in the RTL, because Icarus merges a pulse of zero width on SAMPLE itself. A renamed register stops the bench from compiling.

Flow
----

``flow/run_flow.sh`` runs the stock OpenROAD flow on one thread with ``flow/config.mk`` and ``flow/constraint.sdc``, then the flow's KLayout DRC, then ``flow/sta.tcl`` once at each corner on the routed design with that corner's Liberty alone, its parasitics and a 5% derate. ``flow/flow_report.py`` prints the figures. The output delays on the plates, SAMPLE and CMP_EN equal the period less 1.0 ns, so setup slack at or above zero means that the slow corner's launch fits the 1.0 ns that the whole-circuit benches give the co-simulated controller. The run writes its own track file, because the platform's tracks miss the cells' grid.

Failures met
------------

- Icarus printed "constant selects in always_* processes are not fully supported" for the loop that computed the test-mode plates. The loop was replaced by a generate block of continuous assignments, which every tool reads without a message.
- The port name ``bit`` is a SystemVerilog keyword and failed to parse. The port is an escaped identifier.
- ``check -assert`` in Yosys reported every output as undriven, because the kit cells were black boxes without pin directions. The Liberty is now read with ``read_liberty -lib`` before the RTL.
- ``insbuf`` placed buffers between internal nets that Yosys kept as aliases (a bit of test_code and the history bit behind BIT). Internal vectors are now split with ``splitnets`` and purged before ``insbuf``, which leaves no buffer in this design.
- A ``meas`` in the ``.control`` block with ``{vdd/2}`` failed, because vdd is a parameter and not a vector there. Measures that need parameters are ``.meas`` lines.
- The first version of the frame checker classified every output edge as following a rising clock edge, because ``numpy.isclose`` has an absolute tolerance of 10 ns on values in seconds. It now compares times to within 0.1 ps.
- The flow's stock clock tree of sg13g2_buf_4 gave the plates a launch of 1.011 ns at the slow corner, a setup slack of -0.011 ns, and timing repair found no move. The tree is now built of sg13g2_buf_16, and the launch is 0.926 ns.
- ``sta::max_fanout_violation_count`` crashed OpenROAD in a session with one corner loaded. The flow bench counts slew and capacitance violations only.
