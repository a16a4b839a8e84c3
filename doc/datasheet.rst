guibisar datasheet
==================

guibisar converts a differential input around 0.55 V into a 10-bit offset-binary code at 12.5 MS/s from a 150 MHz bit clock. Its nominal full scale is 1.8 V peak to peak, and the codes clip beyond about plus and minus 0.873 to 0.878 V, depending on the corner (convert bench, extracted core). The input is sampled on the top plates of two 512-unit cap_cmim arrays by a pair of bootstrapped NMOS switches, each with a replica of its input coupling fed from the other input, so the open switches carry almost none of the input's later moves onto the held plates. The MSB is decided on the sampled charge, the next step raises the lower side's 256-unit group, and every later step lowers the higher side's next group, so the comparator's common mode returns to the sampled value for the final bits.

Every figure on this page is from the final CI run of this revision (``signoff run`` on signoff/guibisar.toml and on each leaf's configuration), unless it names another run. Every leaf of adc_core is drawn in Magic and simulated extracted (capacitance only): the comparator with its clock buffer, the bootstrapped switch pair, the array, the plate driver unit and the reference decoupling. The wiring between the leaves is an estimated load in the hand-written adc_core, the kit's standard cells are simulated from their SPICE netlists, and the controller of the whole-lane benches is its RTL co-simulated, except in the power bench, which runs it synthesized at transistor level. "Extracted core" on this page means all of this. The spectrum, the code density and the controller's bench use the real-number model, whose parameters come from block runs on the extracted core at the same corner (the model notes).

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

The controller sar_ctrl adds clk, rst_n (synchronous, active low), tm, tm_code[9:0], data[9:0], valid and bit. Code c covers differential inputs from (c - 512) to (c - 511) LSB divided by the fitted gain, so the 511/512 edge lies at 0 V.

Operating conditions
--------------------

================================ ==============================================================================================================
Supply                           1.08 to 1.32 V, sg13_lv devices
Temperature                      -20 to 85 C
Reference                        0.9 V, fed through 5 ohm in the benches
Input                            0.55 V common mode, 1.8 V peak to peak differential nominal, codes clip beyond plus and minus 0.873 to 0.878 V
Clock                            150 MHz, twelve cycles a conversion
LSB                              1.76 mV nominal, a code is about 1.71 mV wide at the fitted gain
================================ ==============================================================================================================

Performance at each corner
--------------------------

============================== =============== ============== ============== ==============
Figure (bench)                 Limit           tt_1p20V_27C   ss_1p08V_m20C  ff_1p32V_85C
============================== =============== ============== ============== ==============
good frames (convert)          16              16             16             16
largest code error (convert)   2 LSB           0.22           0.57           0.59
gain, codes per LSB (convert)  1.031           1.0278         1.0256         1.0304
good frames at 200 MHz         16 (stretch)    16             16             16
SFDR, -0.5 dBFS at 5/12 fs     62 dBc          92.9           84.9           99.7
switch pedestal (sampler)      printed         5.8 mV         4.6 mV         7.5 mV
largest switch device voltage  1.5 V           1.35           1.28           1.44
feedthrough, own less cross    0.03%           0.0033%        0.0030%        0.0035%
comparator delay, 1 mV         1.8 ns          0.93           1.62           0.82
comparator noise (.noise)      0.35 LSB        0.20           0.16           0.25
test-mode MSB shift            1 LSB           0              0              0
test-mode shift at 768         1 LSB           0              0              0
highest top plate (convert)    1.0 V           0.974          0.974          0.974
lowest top plate (convert)     0.1 V           0.046          0.042          0.069
SNDR, model                    54 dB           59.1           59.6           58.2
SFDR, model                    printed         73.4           74.4           73.5
ENOB, model                    printed         9.52           9.61           9.38
largest DNL, model             printed         0.28           0.28           0.29
largest INL, model             printed         0.25           0.22           0.26
model against transistors      1 LSB           1              1              1
residue of the model           printed         0.19 LSB       0.25 LSB       0.06 LSB
============================== =============== ============== ============== ==============

The lane's sampler bench runs 12 frames of a sine at 5/12 of the sample rate on the extracted core, both switches of the pair counted for the device voltage. The switch pair's own configuration runs the same deck with the schematic array and comparator and gives 91.3, 85.0 and 98.5 dBc. The feedthrough row comes from the pair's own configuration: with the switches open, each input is stepped alone, and each held plate's move from its own input less its move from the other input is taken as a share of the step. The residue of the model is the largest distance in input, over the sixteen frames, from a frame's input to the nearest input at which the noiseless model gives the transistors' code.

The comparator figures are from the extracted comparator. The same cell drawn alone in signoff/comparator.toml resolves in 0.93, 1.62 and 0.82 ns, and on the schematic it resolves in 0.75, 1.28 and 0.69 ns, so the drawn wiring costs about 0.34 ns at ss_1p08V_m20C. The noise estimate counts the integration phase and the reset kT/C of the integration nodes. It leaves out the regeneration phase, the latch's own gain before it takes over, the reset noise of the latch outputs and clock jitter. The largest switch device voltage is the largest drain-source, gate-source or gate-drain voltage of any device of the pair over the sampler run, with the input at -0.5 dBFS (0.10 to 1.00 V a side), against the kit's 1.5 V for sg13_lv devices.

The model's figures have no mismatch at the three corners, because the kit loads its mismatch models only in sampled runs, which run at tt_1p20V_27C. The mismatch section gives the model's figures under mismatch.

The gain sets the unclipped input range. With the gains above, codes clip beyond plus and minus 0.876 V at tt_1p20V_27C, 0.878 V at ss_1p08V_m20C and 0.873 V at ff_1p32V_85C, short of the specified 0.9 V by the top-plate parasitic of the next section. The sixteen DC inputs lie within 0.85 V, and twelve of them are probes 2.5 codes either side of the transitions at 256, 384, 640 and 768 and 3 codes either side of those at 128 and 896, where a wrong decision after the MSB shows. The convert measurement refuses a run in which a probe lies less than one code beyond its transition on the run's own best-fit line. An offset frame ahead of the sixteen moves their inputs by the lane's own offset, to half a code, so that the probes keep their places under mismatch (the measurement notes). Without mismatch it reads code 535, as an offset-free lane does, and moves nothing.

The convert deck moves the input to the next frame's level at cycle 6, halfway through a conversion. With the replicas the open switches carry 0.0030 to 0.0035% of the differential move onto the held plates, against 0.22 to 0.27% for the single switch drawn before, which had moved the codes beside 128 and 896 by up to 1.8 LSB at ff_1p32V_85C. The model measures each plate's own and cross share through adc_core and adds both.

Over-range inputs read 0 or 1023 with no wrap. On transistors, ``make overrange`` ran the convert deck at tt_1p20V_27C outside CI with its first six frames at +0.95, -0.95, +1.0, -1.0, +0.9 and -0.9 V, on the schematic core before the leaves were drawn. They read 1023, 0, 1023, 0, 1023 and 0, each frame with one VALID pulse and ten comparator pulses, and the top plates stayed between 0.009 and 1.05 V. It has not been run again on the extracted core. On the model, logic_bench converts plus and minus 0.90, 0.95 and 1.2 V and checks for 1023 and 0.

The switches open at least 2.62 ns before the MSB comparison at 150 MHz and 1.78 ns before it at 200 MHz, both at ff_1p32V_85C (sample_margin_ns of the convert bench, extracted core).

Sampling node
-------------

Every top plate carries, besides its array, the parasitic of its sheet, of the switch pair, of the comparator's input and of the links between the leaves. This parasitic raises the fitted gain above 1 and costs input range. It is budgeted at 34.8 fF a side at bcs, which holds the gain to 1.031 at the smallest array, 1.144 pF at ff_1p32V_85C.

======================================== ======== ================================================================ ==================================
Item                                     Budget   Measured                                                         Bench
======================================== ======== ================================================================ ==================================
array sheet to ring, plane and substrate 18 fF    9.09 fF (ring 5.20, plane 2.70, substrate 1.20)                  cdac_split, signoff/cdac.toml
switch pair with replica                 7 fF     4.28 fF of wiring (1.84 to its own input, 1.80 to the other      extraction of the pair
                                                  through the replica, 0.64 to VSS and the switch's nodes),
                                                  and MS's junction and overlap in the device model
comparator input pair and its wiring     5 fF     not measured apart
links between the leaves                 4.8 fF   4 fF, estimated from the floorplan in adc_core
all, from the fitted gain                34.8 fF  34.5 (ss_1p08V_m20C), 34.6 (tt_1p20V_27C), 34.8 (ff_1p32V_85C)   convert, extracted core
======================================== ======== ================================================================ ==================================

The last line is (gain - 1) times the array's capacitance at each corner (cdac_caps: 1.347, 1.245 and 1.144 pF). The replica cancels the feedthrough that had pulled the fitted slope down by about 0.005 on the single switch, so the pair showed the full gain although it halved MS. The array's sheet came down from 33.6 fF in two cuts (the array notes), and the gain at ff_1p32V_85C meets its row by 0.0006.

Mismatch
--------

Mismatch is simulated at tt_1p20V_27C with fixed seeds. In the five samples of the convert bench the offset of the best-fit line lies between -3.6 and +3.0 LSB. The offset frame reads codes 534, 538, 534, 532 and 535 and moves the sixteen inputs by +0.97, -2.92, +0.97, +2.92 and 0 LSB, so every probe pair straddles its transition, and the codes lie within 0.22, 0.22, 0.52, 0.64 and 0.51 LSB of their lines against the 2 LSB of dc_linearity_mismatch. In sixteen samples of the offset bench (cmp_offset) the change of the comparator's offset from 0.53 V to 0.78 V of common mode, the MSB and second-decision levels of bidirectional single-side switching, has a spread of 1.31 mV rms against the one LSB (1.76 mV) of the row comparator_offset_shift. The comparator notes record how the sizes were traded for this figure against delay and noise.

In the five samples of model_sndr_mismatch, each with its own measured group steps, feedthrough and offsets at the common modes of decisions 0 to 4, the model's SNDR lies between 58.4 and 59.1 dB against the 54 dB of model_sndr. The code density gives the largest DNL and INL of each sample, with no missing code in any:

====== ============= ============= ============== ======================= =======================
Sample SNDR (dB)     largest DNL   largest INL    offset at decision 0    offset at decision 1
====== ============= ============= ============== ======================= =======================
1      58.72         0.28          0.41           0.80 mV                 0.61 mV
2      58.40         0.81          0.64           -1.45 mV                -2.70 mV
3      58.79         0.61          0.56           -2.92 mV                -2.27 mV
4      58.50         0.41          0.36           -2.11 mV                -2.52 mV
5      59.07         0.55          0.54           0.98 mV                 1.45 mV
====== ============= ============= ============== ======================= =======================

The DNL grows with the change of offset from one decision to the next, which the best-fit line of the DC codes does not remove. In sample 2 the offset moves 1.25 mV (0.71 LSB) from the MSB to the second decision. The model's offset runs use a comparator of their own, so a sample's offsets are another draw than the comparator inside its convert run.

The lowest top plate falls below the 0.1 V of the architecture's stress rule, to 0.042 V at ss_1p08V_m20C, for a few hundred picoseconds while the 256 group rises at a full-scale input. The dip forward-biases no junction. It is listed as open in the design notes.

Dynamic performance
-------------------

The model converts a coherent sine of 2039 cycles in 4096 frames (6.22 MHz at 12.5 MS/s) at -0.5 dBFS, with the comparator's noise and kT/C drawn from fixed seeds. The spectrum below is from a model run at tt_1p20V_27C on the extracted core (``make datasheet``), which gave the same SNDR as the CI run. The largest spur is 73.4 dB below the signal.

.. image:: model_spectrum.png

SNDR is 59.1 dB at tt_1p20V_27C and 58.2 dB at ff_1p32V_85C, where the comparator's noise (0.44 mV) is largest. The near-Nyquist input moves by up to about 1.7 V across a conversion. With the single switch drawn before, the feedthrough carried 0.22 to 0.27% of that move onto the plates after the first decisions, and the SNDR was 57.1 to 58.1 dB. The model now takes each plate's own and cross share from its feedthrough run through adc_core, which reads the difference as up to 0.015%, against 0.0035% in the pair's own bench. That run takes no second run with the inputs still to remove the plates' drift, which the pair's bench found to bias the two sides by about 0.002% either way, and which is the likely cause. The stretch row of 57 dB holds at every corner.

Static linearity
----------------

The model's DNL and INL come from a noiseless ramp from -0.92 to 0.92 V at 16 frames an LSB, so they resolve 1/16 LSB. The figure is from the same model run at tt_1p20V_27C with no mismatch. The largest step is 0.28 LSB.

.. image:: model_linearity.png

Comparator delay
----------------

The extracted comparator's delay from its CLK pin to Q, against the differential input at 0.53 V of common mode, is from a sweep of the cmp_delay bench outside CI (``make datasheet``). At 1 mV it is 0.93 ns at tt_1p20V_27C, 1.62 ns at ss_1p08V_m20C and 0.82 ns at ff_1p32V_85C. At ss_1p08V_m20C it exceeds 1.8 ns below about 0.3 mV. The bench presets the opposite decision with a 27 mV step, so it measures inputs up to about 20 mV.

.. image:: comparator_delay.png

Crossings
---------

Each block's shortest bench ran once outside CI at slow and at fast devices hot at low supply, and at slow devices with bcs passives and fast devices with wcs passives, on the schematic core with the extracted comparator, before the other leaves were drawn; they have not been run again on the extracted core. Every row that these benches feed was met at every crossing. The slowest comparator was 1.58 ns (ss with bcs passives) and the largest switch device voltage 1.44 V (ff with wcs passives). doc/crossings.rst holds every figure with its run.

Power
-----

The power bench runs reset and two frames at tt_1p20V_27C on the extracted core with the controller synthesized onto sg13g2_stdcell at transistor level (242 cells), and averages over both frames. The lane draws 0.342 mW from VDD, the clock buffer included, and 0.032 mW from VREF, 0.374 mW in all against the 1.0 mW limit. Both frames had one VALID pulse and ten comparator pulses (row power_frames). The sampler bench gives 6.4 uW for the switch pair at tt_1p20V_27C, and one comparator with its clock buffer draws 41 uW in the cmp_delay bench there.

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

CMP_EN reaches the comparator's clock gate through a latch that is transparent only while the delayed clock is high, so the gate cannot fire a runt evaluation whatever the launch delay. Two convert runs outside CI at tt_1p20V_27C on the schematic core showed it, one with the shortest launch of the kit's fast Liberty (0.106 ns, sg13g2_dfrbpq_1 from clock to Q at its smallest load, followed by the transistor-level sg13g2_buf_2 of the co-simulation) and one with 1.0 ns. Each gave ten comparator pulses in every one of its sixteen frames and sixteen good frames, at 150 MHz and at 200 MHz, with the switches opening 3.57 ns and 2.68 ns before the MSB comparison at 150 MHz.

The controller's flow run gives the outputs to the analog side a launch of 0.30 ns at the fast corner and 0.93 ns at the slow corner, clock tree included, so the 1.0 ns of the whole-circuit benches holds. The convert bench ran outside CI at tt_1p20V_27C on the schematic core with both launches at 150 and 200 MHz. All four runs gave sixteen good frames, each with ten comparator pulses, and the switches opened 3.38, 2.76, 2.56 and 1.92 ns before the MSB comparison (0.30 and 0.93 ns at 150 MHz, then at 200 MHz).

In test mode the plates hold, from cycle 3 to cycle 11, the state in which a normal conversion tests the edge below TM_CODE, and the nine decisions on the held code appear on BIT in cycles 4 to 11 and in cycle 0 of the next frame.

Controller
----------

The controller is checked by a self-checking testbench around the model (logic_bench) and by a reset test in Icarus (logic_reset), both run in CI by the logic bench:

- every code from 0 to 1023 converted at its centre, with DATA and every plate state checked against a replay of the binary search on the array's steps
- exactly one VALID a frame, both edges of SAMPLE, and the two registers behind SAMPLE never changing in the same time step
- CMP_EN high for exactly ten falling edges a frame
- every TM_CODE held in test mode with inputs either side of its edge, the held plates against those of a normal conversion, and the held decisions on BIT in cycles 4 to 11 and cycle 0
- TM and TM_CODE changing in the middle of frames, taking effect at the next cycle 0
- resets in the middle of frames, with the reset state held and the first frame after it converted
- inputs at plus and minus 0.90, 0.95 and 1.2 V, reading 1023 and 0

In the CI run the bench reported no failure and the reset test no unknown output. The planted fault test_plates_swapped, which loads the held plates crosswise, gave 59776 failures.

The flow bench runs the kit's stock OpenROAD flow on sar_ctrl with the slow and fast Liberty corners, then times the routed design at each corner alone with a 5% derate. The outputs to the analog side have output delays that hold their launch within 1.0 ns of the clock edge at the slow corner, and the comparator's decision arrives 5.03 ns after the rising edge.

================================ ===========================
Figure (flow bench, CI run)      Value
================================ ===========================
routing, antenna and DRC         0 violations
setup slack                      0.074 ns (slow corner)
hold slack                       0.167 ns (fast corner)
launch to the analog side        0.30 to 0.93 ns
cells                            402, 56 of them registers
================================ ===========================

The flow's DRC also lists 15 density and coverage rules, which are met by fill at chip level and are not counted.

Layout
------

Every leaf of adc_core is drawn by a short Magic script of its own on the kit's device generators (``make layout``), and every lane bench simulates the leaves extracted (Magic, capacitance only). The wiring between the leaves is not drawn: adc_core carries it as estimated loads, each computed from the floorplan beside its line. Each leaf has a configuration of its own, which runs DRC, LVS, one row on the leaf alone on its extracted netlist at every corner, and one planted layout fault.

============== ===================== ========== ================ ===============================================================
Leaf           Size                  Area       In one lane      Row of its own configuration
============== ===================== ========== ================ ===============================================================
comparator     17.40 x 43.56 um      757 um2    1                comparator_delay
bootstrap      100.18 x 29.65 um     2955 um2   1                sampler_sfdr, on a 12-frame deck, and feedthrough, own less cross
cdac           75.15 x 75.52 um      5688 um2   2                cdac_step_error, each group's extracted share against its binary share, and cdac_top_vss
plate_driver   3.80 x 21.11 um       80 um2     40               plate_settling, the 256 group's step on the extracted array
vref_decap     128.80 x 128.80 um    16589 um2  1                decap_ratio, extracted capacitance against the schematic's
============== ===================== ========== ================ ===============================================================

The leaves of one lane take 34,880 um2, nearly half of it the reference decoupling. The floorplan's spacing and the controller are not counted. The pictures show the comparator with its clock buffer, the switch pair, one side of the array, one plate driver unit and the decoupling, each at its own scale.

.. image:: comparator_layout.png

.. image:: bootstrap_layout.png

.. image:: cdac_layout.png

.. image:: plate_driver_layout.png

.. image:: vref_decap_layout.png

CPU time of the benches
-----------------------

``make test`` times each configuration's sign-off run, child processes included, and prints a table of the ngspice runs' analysis times (scripts/cpu_table.py). The table below is from a CI run from a clean clone with an empty HOME on six cores of an eight-core machine, which took 31 minutes of wall time. The final CI run, on the same decks after a review that changed no deck, took 34 minutes, 162.9 CPU minutes in the configurations' runs against 146.9 here, and 135.4 minutes of ngspice analysis against 122.6, so the same runs' CPU time moves by about 10% between runs on this machine. A run of ``.ci/run`` pinned to two cores (taskset) took 81 minutes, on the revision just before it, where the logic bench stopped at its start on a parameter file that lacked the model's cross feedthrough. That costs under two minutes, so the two-core run stays within 90 minutes.

============= ============================= ==== ============== ========= ============
Configuration Bench                         Runs A run, largest All runs  Before
============= ============================= ==== ============== ========= ============
guibisar      convert                       11   5.2 min        49.6 min  74.1 min
guibisar      agreement                     3    6.7 min        19.2 min  about 26 min
guibisar      model                         8    1.8 min        13.2 min  about 22 min
guibisar      testmode                      3    4.7 min        12.6 min  17.4 min
guibisar      testmode_768                  3    2.9 min        8.2 min   23.6 min
guibisar      power                         1    6.5 min        6.5 min   7.2 min
guibisar      fault array_lines_swapped     3    1.7 min        4.8 min   about 9 min
guibisar      sampler                       3    1.3 min        3.8 min   8.7 min
guibisar      cmp_delay, noise, offset      22   under 0.1 min  0.2 min   0.3 min
bootstrap     sampler                       3    1.2 min        3.6 min
bootstrap     feedthrough and its fault     6    0.1 min        0.4 min
other leaves  every bench and fault         24   under 0.1 min  0.2 min   under 1 min
============= ============================= ==== ============== ========= ============

A run's time is ngspice's analysis time from its log. The command benches count their ngspice runs only (the model's block runs, and the agreement bench's convert run), not Icarus or the flow. The "Before" column is the drawn core's table, in which the model and agreement benches also counted their block runs' CPU and the model runs. The six configurations' runs used 146.9 CPU minutes in all, by the times that ``make test`` printed: guibisar 140.1, bootstrap 5.0, comparator 0.6, cdac 0.5, vref_decap 0.4 and plate_driver 0.3. The build and the measurement tests take about one minute more. The two-core run used 150.1 CPU minutes by the same count.

No row, corner, sample or frame was dropped. Each lever, measured bench by bench against the drawn core's table:

- The lane transients run at reltol 2e-4 instead of 1e-4. convert fell from 74.1 to 49.6 minutes in 11 runs although each run gained the offset frame (17 frames instead of 16), and testmode from 17.4 to 12.6. The tolerance runs are in the lane notes.
- The 768 sweep is centred on each corner's own edge with 5 levels a mode instead of 9, 10 frames instead of 18. With the tolerance, testmode_768 fell from 23.6 to 8.2 minutes.
- The lane's sampler runs the 12-frame deck of the switch pair's configuration instead of 16 frames with an on-resistance monitor, 3.8 minutes instead of 8.7, with both switches of the pair simulated.
- The offset frame costs one frame in 17 of every convert run, about 3 of the 49.6 minutes.
