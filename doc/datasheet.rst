guibisar datasheet
==================

guibisar converts a differential input of 1.8 V peak to peak around 0.55 V into a 10-bit offset-binary code at 12.5 MS/s from a 150 MHz bit clock. The input is sampled on the top plates of two 512-unit cap_cmim arrays by bootstrapped NMOS switches. The MSB is decided on the sampled charge, the next step raises the lower side's 256-unit group, and every later step lowers the higher side's next group, so the comparator's common mode returns to the sampled value for the final bits.

Every figure on this page is from one CI run of ``signoff run signoff/guibisar.toml`` and ``signoff run signoff/comparator.toml``, unless its row names another run. The comparator and its clock buffer are drawn and simulated extracted (Magic, capacitance only). The other blocks are schematics (xschem leaves, hand-written adc_core with estimated wire loads, kit models and junction areas). The behavioural model does not exist yet.

Ports of adc_core
-----------------

=================== ========= ====================================================
Port                Direction Function
=================== ========= ====================================================
VINP, VINN          in        differential input, 0.1 to 1.0 V a side
VREF                in        0.9 V reference, feeds the plate drivers
CLK                 in        150 MHz bit clock
SAMPLE              in        switches on, from the controller
CMP_EN              in        comparator enabled, cycles 2 to 11
DACP8..0, DACN8..0  in        bottom-plate levels, 1 is VREF
Q                   out       held comparator decision, 1 when VINP's plate is higher
VDD, VSS            supply    1.08 to 1.32 V
=================== ========= ====================================================

The controller sar_ctrl adds clk, rst_n (synchronous, active low), tm, tm_code[9:0], data[9:0], valid and bit. Code c covers differential inputs from (c - 512) to (c - 511) LSB, so the 511/512 edge lies at 0 V.

Operating conditions
--------------------

================================ ==================================
Supply                           1.08 to 1.32 V, sg13_lv devices
Temperature                      -20 to 85 C
Reference                        0.9 V, fed through 5 ohm in the benches
Input                            0.55 V common mode, 1.8 V peak to peak differential
Clock                            150 MHz, twelve cycles a conversion
LSB                              1.76 mV
================================ ==================================

Performance at each corner
--------------------------

============================== =============== ============== ============== ==============
Figure (bench)                 Limit           tt_1p20V_27C   ss_1p08V_m20C  ff_1p32V_85C
============================== =============== ============== ============== ==============
good frames (convert)          16              16             16             16
largest code error (convert)   2 LSB           0.24           0.29           0.27
gain, codes per LSB            within 5% of 1  1.025          1.022          1.027
good frames at 200 MHz         16 (stretch)    16             16             16
SFDR, -0.5 dBFS at 31/64 fs    62 dBc          96.2           88.8           93.2
switch pedestal (sampler)      20 mV           13.5           10.1           17.9
switch on-resistance           100 ohm         63             89             56
largest switch device voltage  1.5 V           1.30           1.21           1.44
comparator delay, 1 mV         1.8 ns          0.93           1.62           0.82
comparator noise (.noise)      0.35 LSB        0.20           0.16           0.25
test-mode MSB shift            1 LSB           0              0              0
shift at TM_CODE = 768         printed         0              0.47           0
highest top plate (convert)    1.0 V           0.974          0.974          0.975
lowest top plate (convert)     0.1 V           0.087          0.088          0.087
============================== =============== ============== ============== ==============

The comparator figures are from the extracted comparator. The same cell drawn alone in signoff/comparator.toml resolves in 0.93, 1.62 and 0.82 ns, and on the schematic it resolves in 0.75, 1.28 and 0.69 ns, so the drawn wiring costs about 0.34 ns at ss_1p08V_m20C. The noise estimate counts the integration phase and the reset kT/C of the integration nodes. It leaves out the regeneration phase, the latch's own gain before it takes over, the reset noise of the latch outputs and clock jitter. The largest switch device voltage is the largest drain-source, gate-source or gate-drain voltage of any device of one switch over the sampler run, with the input at -0.5 dBFS (0.10 to 1.00 V a side), against the kit's 1.5 V for sg13_lv devices.

The gain sets the unclipped input range. With the gains above, codes clip beyond plus and minus 0.878 V at tt_1p20V_27C, 0.880 V at ss_1p08V_m20C and 0.877 V at ff_1p32V_85C, within the specified 0.9 V. The sixteen DC inputs lie within 0.85 V, and twelve of them are probes 2.5 codes either side of the transitions at 128, 256, 384, 640, 768 and 896, where a wrong decision after the MSB shows.

The switches open at least 2.62 ns before the MSB comparison at 150 MHz and 1.78 ns before it at 200 MHz, both at ff_1p32V_85C (sample_margin_ns of the convert bench).

Mismatch
--------

Mismatch is simulated at tt_1p20V_27C with fixed seeds. In five samples of the convert bench the largest code error is 0.87 LSB, and the offset of the best-fit line lies between -3.0 and 2.9 LSB. In sixteen samples of the offset bench (cmp_offset) the comparator's offset lies between -4.7 and 7.7 mV, and its change from 0.53 V to 0.78 V of common mode, the MSB and second-decision levels of bidirectional single-side switching, has a spread of 1.10 mV rms against the one LSB (1.76 mV) of the row comparator_offset_shift. The largest change in a sample is 2.31 mV. The comparator notes record how the sizes were traded for this figure against delay and noise.

The lowest top plate falls below the 0.1 V of the architecture's stress rule for a few hundred picoseconds while the 256 group rises at a full-scale input. The dip forward-biases no junction. It is listed as open in the design notes.

Crossings
---------

Each block's shortest bench ran once outside CI at slow and at fast devices hot at low supply, and at slow devices with bcs passives and fast devices with wcs passives. Every row that these benches feed was met at every crossing. The slowest comparator was 1.58 ns (ss with bcs passives) and the largest switch device voltage 1.44 V (ff with wcs passives). doc/crossings.rst holds every figure with its run.

Power
-----

The power bench runs reset and two frames at tt_1p20V_27C with the controller synthesized onto sg13g2_stdcell at transistor level (242 cells), and averages over both frames. The lane draws 0.351 mW from VDD, the clock buffer included, and 0.011 mW from VREF, 0.362 mW in all against the 1.0 mW limit. Both frames had one VALID pulse and ten comparator pulses (row power_frames). The sampler bench gives 5.9 uW for both switches at tt_1p20V_27C, and one comparator with its clock buffer draws 41 uW in the cmp_delay bench there.

Timing
------

====== ================================ ======== ========================================
Cycle  SAMPLE                           CMP_EN   Plates at the rising edge
====== ================================ ======== ========================================
0      rises at the falling edge        low      back to the sampling state 0_1111_1111
1      high                             low      held
2      falls at the rising edge         high     held, MSB decided at the falling edge
3      low                              high     lower side's 256 group raised
4-11   low                              high     higher side's next group lowered
====== ================================ ======== ========================================

The comparator fires about 0.4 ns after each falling edge through sg13g2_dlygate4sd3_1, and DATA and VALID change at the rising edge that starts cycle 0. In the whole-circuit benches the controller's outputs reach the analog side 1.0 ns after the clock edge, the launch delay of the architecture's timing budget.

CMP_EN reaches the comparator's clock gate through a latch that is transparent only while the delayed clock is high, so the gate cannot fire a runt evaluation whatever the launch delay. Two convert runs outside CI at tt_1p20V_27C showed it, one with the shortest launch of the kit's fast Liberty (0.106 ns, sg13g2_dfrbpq_1 from clock to Q at its smallest load, followed by the transistor-level sg13g2_buf_2 of the co-simulation) and one with 1.0 ns. Each gave ten comparator pulses in every one of its sixteen frames and sixteen good frames, at 150 MHz and at 200 MHz, with the switches opening 3.57 ns and 2.68 ns before the MSB comparison at 150 MHz.

In test mode the plates hold, from cycle 3 to cycle 11, the state in which a normal conversion tests the edge below TM_CODE, and the nine decisions on the held code appear on BIT in cycles 4 to 11 and in cycle 0 of the next frame.

CPU time of the benches
-----------------------

The table is built from the final CI run of this revision, from a clean clone with an empty HOME on eight cores. Each time is ngspice's analysis time of one run at tt_1p20V_27C from the run's log, taken while eight runs shared the eight cores, so it reads longer than on an idle machine. The offset bench's time is from a run of its sixteen samples outside CI (4 CPU minutes), because its log holds the time of its last trial only.

============================ =============== ============= ========== ================================
Bench                        Planned a run   Measured      Runs in CI Note
============================ =============== ============= ========== ================================
convert                      8 min           6.4 min       11         three corners, 200 MHz, 5 samples
sampler                      4 min           8.2 min       3          with the comparator on the top plates
cmp_delay                    1 min           3 s           3
cmp_noise                    1 min           1 s           3          three analyses and a .noise
cmp_offset                   1 min           15 s          16         samples, 22 trials each
testmode                     8 min           12.7 min      3          30 frames, the longest single run
power                        15 min          12.2 min      1          two frames
fault pair_width_typo        (cmp_noise)     2 s           3          after the spec check
comparator.toml              none            under 1 min   1          DRC, LVS, cmp_delay at 3 corners, 2 faults
model                        3 min           not built     3
agreement                    12 min          not built     3
logic                        1 min           not built     1
flow                         10 min          not built     1
============================ =============== ============= ========== ================================

The spec check of signoff/guibisar.toml took 1191 s of wall time and 146 CPU minutes of analysis. The fault phase and the comparator's own configuration, which run after it, add under a minute, because their benches are the short comparator benches. The whole run took 1216 s (20.3 minutes). The testmode and sampler runs are over their planned budgets, and they are the first candidates to shorten when the model, agreement, logic and flow benches are added.
