Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. Each finding below names the failing case, its severity, the fix taken into the design, and the bench, row or run that covers it. R10 and R11 came from a second reading of the plan and were confirmed against the first transistor circuit. R12 to R20 came from a reading of the first transistor circuit, its benches and its CI run. R21 to R27 came from a reading of the landed model, flow and drawn comparator, and of the plan for the drawn core. R28 to R36 came from a reading of the drawn core's CI run and of the plan for its sampling node.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first bench list needed about 480 CPU minutes, 60 minutes on 8 cores, with a 16-frame transistor run inside the model bench and its fault tripling it.
     - breaks CI time
     - The model bench holds only short block runs and the 16-frame comparison has its own agreement bench. Transients use a 20 ps maximum step. Faults are aimed at short benches.
     - The CPU time of each bench at typical and of the whole CI run, measured in CI and entered in the CPU table of the datasheet.
   * - R2
     - The slow Liberty's 0.9 to 1.1 ns launch path left the 256-unit step about 2.6 LSB from its final value at 200 MHz, which a loose good-frame rule would still pass.
     - loses margin at 150 MHz, breaks fast_clock unseen
     - The comparator is clocked by the falling edge delayed about 0.4 ns by a kit delay cell (sg13g2_dlygate4sd3_1), so the DAC gets half a period plus 0.4 ns. A good frame is within 2 LSB of the best-fit line.
     - The delay cell in adc_core, the convert bench at fclk = 200 MHz (fast_clock) on the codes of R13, whose probes 3 LSB from the transitions after the MSB show an unsettled 256-unit step, and flow_setup, whose output delays hold the slow corner's launch of the plates, SAMPLE and CMP_EN within 1.0 ns.
   * - R3
     - 1.05 pF over 512 units needs a 1.117 um square, below MIM.a and MIM.f.
     - loses margin
     - The unit is the 1.145 um square (about 2.15 fF), so a side is 1.10 pF, 1.21 pF at the wcs capacitor corner. Drivers and settling are sized at 1.21 pF.
     - The unit size in the cdac schematic and the convert bench at ss_1p08V_m20C with the wcs capacitor corner.
   * - R4
     - The switch pedestal puts the final-bit common mode near 0.535 V, where the input pair at ss, 1.08 V and -20 C has little overdrive and the latch little headroom. A bench at 0.55 V flatters the comparator.
     - puts comparator_delay at risk
     - The pedestal is bounded at 20 mV, the comparator benches apply 0.53 V, and the pair and latch lengths come from a threshold sweep at ss and -20 C.
     - cmp_delay and cmp_noise at 0.53 V at every corner, and the pedestal printed by the sampler bench.
   * - R5
     - With reset holding SAMPLE high the boost capacitors never charge, so the first frame after reset converts stale charge with VALID asserted.
     - wrong code marked valid after every reset
     - Reset holds SAMPLE, CMP_EN and VALID low with the plates in the sampling state. Cycle 0 starts at the first rising edge after reset is released.
     - Every whole-circuit bench starts from rest (supplies ramped from 0 V) with a 20 ns reset, and the convert bench judges its first frame, which is placed at +0.85 V. logic_reset counts the controller's unknown outputs after reset in Icarus, and logic_bench checks the reset state and the first frame after a reset in the middle of a frame.
   * - R6
     - An off switch at ff, 1.32 V and 85 C leaks about 8 nA from a top plate held 0.45 V from its input, which moves the end codes by about 0.3 LSB and which the sampler fit cannot see.
     - loses 0.3 LSB of agreement margin
     - The model takes an off-switch leakage term from a short hold run with each plate 0.45 V above and below its input.
     - model_agreement at ff_1p32V_85C, where the hold run gives the largest rate, and dc_linearity at the same corner on transistors.
   * - R7
     - Returning the plates on the edge that closes the switches kicks the tracking top plates toward 1.40 V and -0.30 V at a full-scale input.
     - breaks the stress rule at every extreme DC frame
     - The plates return at the rising edge of cycle 0 and the switches close at the falling edge of that cycle, leaving 10 ns of tracking (7.5 ns at 200 MHz).
     - The convert bench prints the highest and lowest top-plate voltage of its run (top_max_v, top_min_v), with frames at +0.85 V and -0.85 V.
   * - R8
     - A decision appears on BIT one cycle after it is made, so a tester strobing cycles 3 to 11 reads the sampling-state comparison once. A bench using only TM_CODE = 512 is blind to swapped plate lines or an ignored test mode.
     - breaks a bench
     - The held-code decisions are read in cycles 4 to 11 and in cycle 0 of the next frame. The testmode bench also holds TM_CODE = 768 and prints its shift.
     - The testmode bench (testmode_msb at 512, shift at 768 printed), and logic_bench, which holds every TM_CODE with inputs either side of its edge, so that held decisions go both ways, and checks BIT in cycles 4 to 11 and cycle 0. The planted fault test_plates_swapped loads the held plates crosswise and fails logic_bench.
   * - R9
     - Stating code 512 at zero input puts the 511/512 edge at 0 V, where a symmetric schematic comparator can stay balanced, and stimuli at whole LSBs land on edges.
     - loses margin, results depend on the sign of a tiny offset
     - Code c covers (c - 512) to (c - 511) LSB with its centre at (c - 511.5) LSB. DC frames sit at code centres and none at 0 V.
     - The convert bench's stimulus list and the measurement script's known-answer test, which places an ideal staircase on its code centres.
   * - R10
     - One falling-edge register cannot close the switches at the falling edge of cycle 0 and open them at the rising edge of cycle 2. Held to the end of cycle 1 it falls in the middle of cycle 2, and with the 1.0 ns launch delay the switches open 0.6 ns after the MSB comparison fires. A near-Nyquist input then moves up to 12 LSB between the sample and the MSB decision. DC frames, the sampler bench and a zero-delay model all hide it.
     - wrong MSB decision at high input frequency
     - SAMPLE is the AND of a rising-edge register (high in cycles 0 and 1) and a falling-edge register (high from mid-cycle 0 to mid-cycle 2). The two never change together, so the AND cannot glitch.
     - A good frame now also needs SAMPLE to have fallen before its first comparator pulse and to stay low through all ten, so the function rows would fail on a controller whose SAMPLE falls mid-cycle 2, and the convert bench prints the smallest margin (sample_margin_ns). The measurement tests plant SAMPLE falling half a cycle late and see every frame fail. A co-simulation frame check of the controller, run once outside CI at all three corners, showed SAMPLE rising 1.1 ns after the falling edge of cycle 0 and falling 1.1 ns after the rising edge of cycle 2. logic_bench checks both edges of SAMPLE in every frame and that its two registers never change in the same time step.
   * - R11
     - A good frame was judged against a best-fit line with a free slope, so a converter stuck at one code, one with swapped inputs or one with half the gain scores sixteen good frames.
     - hides a dead converter
     - The fitted slope must lie within 5% of one code per LSB and the offset within 20 LSB, or else no frame is good and the linearity error is taken against the nominal transfer. A frame that lacks its VALID pulse or ten comparator pulses makes the linearity figure the full code range.
     - The measurement script's tests (stuck, inverted, gain of two, half gain and 40 LSB offset all fail) and every convert run.
   * - R12
     - Bidirectional single-side switching decides the MSB near 0.53 V of common mode and the second decision near 0.76 V. The comparator's offset moved by several millivolts rms between the two under mismatch, which puts missing codes at quarter and three-quarter scale on a binary SAR and which the best-fit line does not remove.
     - missing codes on about half of all lanes
     - The latch NMOS devices are 4/0.4 um, the latch PMOS 2/0.3 um and the pair 10/0.35 um, and the tail is narrowed to 2 um so that TAIL follows the common mode and the pair keeps its gm/Id at 0.78 V. The trade against delay and noise is recorded in the comparator notes.
     - The offset bench (cmp_offset) under sixteen fixed-seed samples at tt_1p20V_27C, judged by the row comparator_offset_shift at one LSB rms, the convert codes of R13 under dc_linearity_mismatch, and the model's DNL in each sample of model_sndr_mismatch.
   * - R13
     - The sixteen DC codes lay 21 to 43 codes from every transition of the decisions after the MSB, so an error confined to one of them left every code unchanged up to about 21 LSB.
     - the binding DC rows were blind where a binary SAR fails
     - Twelve codes are probes 3 LSB either side of where the transitions at 128, 256, 384, 640, 768 and 896 lie with the fitted gain, and four lie near the ends of the range within 0.85 V. None is at 0 V.
     - The convert bench at every corner, with mismatch and at 200 MHz, and a known-answer test in which a converter with its second decision shifted by 3 LSB either way fails the 2 LSB rule.
   * - R14
     - CMP_EN rose one launch delay after the clock edge and the comparator's delayed clock one delay-cell delay after it, so a short launch could fire a runt evaluation as the switches opened.
     - a race that nothing guarded
     - CMP_EN passes through a latch in the comparator's clock buffer that is transparent only while the delayed clock is high, when the NOR holds CLK_EVAL low, so the gate cannot glitch whatever the launch delay.
     - Two convert runs outside CI at tt_1p20V_27C with the shortest launch of the fast Liberty and with 1.0 ns, each judging ten comparator pulses a frame, recorded in the datasheet. The power bench counts VALID and comparator pulses in every frame of the synthesized controller's run.
   * - R15
     - The testmode measurement placed its strobes from a median clock period times a cycle count, which drifted by about 2.3 ns by frame 20 and read the wrong cycle at the fast corner. The 768 sweep stepped by 3 LSB.
     - a measurement that misjudges
     - Strobes come from the measured clock edges, and the 768 sweep steps by half an LSB around the transition that the gain predicts.
     - A measurement test with a clock sampled on a 50 ps grid over a record as long as the bench's, and the testmode bench at every corner.
   * - R16
     - At ff_1p32V_85C with the input at 1.0 V the bootstrapped switch's discharge limiter saw 1.60 V from drain to source at every hold edge, above the kit's limit for sg13_lv devices.
     - reliability
     - The discharge path is changed so that every device stays within the kit's limits, as the bootstrap notes describe.
     - The sampler bench prints the largest device voltage of the switch at every corner and at the crossings.
   * - R17
     - The top-plate parasitics make the gain about 1.016 codes per LSB, so inputs beyond about 0.885 V clip to 0 or 1023.
     - a documented figure is missing
     - The datasheet states the unclipped range at each corner and shows over-range inputs reading 0 and 1023 with no wrap.
     - The datasheet's input-range line from the convert bench's gain, logic_bench's frames at plus and minus 0.90, 0.95 and 1.2 V on the model, and one transistor run outside CI (``make overrange``) at plus and minus 0.90, 0.95 and 1.0 V.
   * - R18
     - The kit's mismatch models load only in sampled runs at the typical corner, so a model bench at the three corners would find no mismatch and hide the comparator's offset shift.
     - the model would hide the lane's main weakness
     - The model takes nominal parameters at the three corners, and the datasheet says so. The row model_sndr_mismatch runs the model bench in five fixed-seed samples at tt_1p20V_27C, where each sample measures its own group steps and its offsets at each decision's common mode.
     - model_sndr_mismatch, with the largest DNL and the missing codes printed for each sample.
   * - R19
     - The landed CI run used 127 CPU minutes in 22.5 minutes, and the planned benches and faults would take it to about 36 to 47 minutes.
     - misses the aim of 30 minutes
     - The CPU table is built from measured per-run times, with the fault phase and the comparator's own configuration. The power bench runs two frames in place of three.
     - The CPU table in the datasheet, from the CI run.
   * - R20
     - Slow devices, hot, at low supply were reached by no corner and no crossing, although the switch's on-resistance and leakage are both worst there.
     - a combination of the specification's ranges left untested
     - The crossings run ss at 1.08 V and 85 C beside ff at 1.08 V and 85 C and the two crossings of passives against transistors. Slow and cold is the CI corner ss_1p08V_m20C.
     - ``make crossings`` and its record in doc/crossings.rst.
   * - R21
     - The model's array steps were measured with the comparator held in reset, so its tail floated and the 256 group's coupling to the other plate read 1.63 mV on one side and 0.64 mV on the other, which left model_agreement at its limit.
     - a binding row with no margin
     - The array run clocks the comparator as in the lane, with EN high for the ten decisions, walks each side in a run of its own from the same start, and reads both plates just before each decision. The agreement bench sweeps the model 8 LSB about every input and prints the distance to the transistors' code (residue_lsb).
     - cross8_p_mv and cross8_n_mv, printed by the model and agreement benches at every corner (1.180 and 1.181 mV at tt_1p20V_27C in the final run), and residue_lsb beside model_agreement. With the drawn switch the model also takes the input's feedthrough onto the held plates. model_agreement was open at ff_1p32V_85C (3 LSB, residue 0.19 LSB) until the switch pair's replicas (R28), and now reads 1 LSB at every corner with residues of 0.06 to 0.25 LSB.
   * - R22
     - The controller's comparator input is timed with a 1.3 ns comparator and a 0.4 ns delay cell, while the row allows 1.8 ns and the delay cell is slower at the slow corner, and only 150 MHz is timed.
     - a path constrained on a figure the design does not meet
     - Not built yet. It is taken by the power-down and clock-gating work, which changes the controller and its flow after the core is drawn.
     - Not covered yet.
   * - R23
     - A pd register behind its own clock gate locks the lane in power-down, or toggles the gated group every cycle.
     - a lane that cannot wake
     - Not built yet. It is taken by the power-down and clock-gating work.
     - Not covered yet.
   * - R24
     - A comparator gate on the raw pd pin cuts short a frame that the controller finishes and marks valid.
     - a wrong valid code
     - Not built yet. It is taken by the power-down and clock-gating work.
     - Not covered yet.
   * - R25
     - A clock gate ahead of the registers that drive the plates and CMP_EN makes flow_setup negative.
     - a locked row fails
     - Not built yet. It is taken by the power-down and clock-gating work.
     - Not covered yet.
   * - R26
     - The drawn array is larger than its schematic, so the gain moves and the convert probes, placed from the old gains, no longer straddle their transitions, while the bench still passes.
     - plate settling fails and the probes go blind unseen
     - The convert measurement refuses a run in which either probe of a pair lies less than one code beyond its transition on the best-fit line. The probes and the 768 sweep are placed from the gains of the extracted core, 1.040 to 1.048 codes per LSB, with the outer probes 3 codes off. The drivers are checked against the drawn array's extracted lines, and the array's own configuration prints its capacitance, its load to VSS, its attenuation and each group's share of the outer ring.
     - The straddle check on every convert run and its known-answer test, which walks the gain until a pair is refused. cdac_step_error and plate_settling in their own configurations on the extracted array.
   * - R27
     - The landed CI run used 189 CPU minutes, and the drawn leaves' configurations and checks would add more, against 120 minutes on a 2-core machine.
     - a landing refused on a smaller machine
     - The CPU table is rebuilt from measured runs, every configuration counted. The testmode bench is split into one deck for each edge. The lane's sampler record is 16 frames and the switch's own configuration runs a 12-frame deck. The convert and testmode transients take an 80 ps largest step and the digital cells' trtol at 12, after a convert run at ss_1p08V_m20C gave the same sixteen codes as the 40 ps run and residues within 9.6 uV, and the 40 ps run at tt_1p20V_27C had given the same codes as the 20 ps run. The power run keeps 40 ps. The plate driver's last stage is drawn with one finger each, so its extracted unit holds four devices.
     - The CPU table in the datasheet, and one ``make test`` pinned to two cores with its wall time recorded: 112 minutes and about 200 CPU minutes with the drawn core first landed. After the levers of R31 and R36 the configurations' runs used 146.9 and 162.9 CPU minutes in two runs of the same decks, and a run pinned to two cores took 81 minutes.
   * - R28
     - The open switch carried 0.22 to 0.27% of its input's move onto the held plate through MS's interleaved stripes, so the convert codes beside 128 and 896 erred by 1.8 LSB at ff_1p32V_85C and model_agreement missed there.
     - a binding row at its limit, an error that grows with input frequency
     - bootstrap holds both switches, mirrored, and each has a Metal1 replica of its input stripes fed from the other input, crossed inside the cell. MS is halved.
     - The feedthrough row of the switch pair's own configuration, at most 0.03% at every corner, and its planted fault, a replica cut to half its length, which LVS passes and the row catches. dc_linearity and model_agreement at ff_1p32V_85C.
   * - R29
     - The top plates carried about 54 fF to fixed nets, a fitted gain of 1.040 to 1.049, so codes clipped before full scale and a replica had no room.
     - the input clips, and the fix of R28 does not fit
     - The array's dummy ring is moved out, the outer plates are skirted past the sheet's edge, each unit sits on a Metal4 floor of its own line with Metal3 under the floors' gaps, which takes the array's own TOP to VSS from 33.6 to 9.1 fF.
     - fitted_gain, a row of the project's own at most 1.031 on every convert run, and cdac_top_vss at most 18 fF with its split into ring, plane and substrate (cdac_split).
   * - R30
     - Under mismatch the samples' offsets moved the transitions past the convert probes, so four of five samples were refused and dc_linearity_mismatch had no figure.
     - a binding row with no figure
     - The convert deck converts an offset frame first and moves the judged frames' inputs by the shift that its code asks for, in the same transient.
     - dc_linearity_mismatch measured in all five samples, and the known-answer tests with offsets of four LSB either way.
   * - R31
     - The drawn core's run took about 200 CPU minutes and 112 minutes pinned to two cores.
     - a landing refused on a smaller machine
     - The 768 sweep is centred on each corner's own edge, the lane's sampler runs the 12-frame deck, and the lane transients run at reltol 2e-4.
     - The CPU table in the datasheet, built from the per-configuration times that ``make test`` prints (146.9 and 162.9 CPU minutes in two runs of the same decks, so 150 is not held reliably), and the two-core run recorded there (81 minutes, within the 90 allowed when 150 is not reached).
   * - R32
     - With the switches above their own arrays the other input's route to a replica crossed the array and the comparator outside every check.
     - the cancellation seen perfect in CI while the lane brings the error back
     - Both switches and both replicas are one drawn cell with the crossing inside it, and the model's feedthrough run goes through adc_core.
     - The feedthrough row on the extracted pair and the own and cross shares that the model bench prints at every corner.
   * - R33
     - The model's fit refused a negative feedthrough share, which a matched replica gives.
     - locked rows fail once R28 is built
     - The feedthrough run steps each input alone, and the model keeps each plate's own and cross share with their signs, each accepted within 5% either way.
     - The model's tests with negative and cancelling shares, and the refusal beyond 5% either way.
   * - R34
     - The gain budget binds at ff_1p32V_85C, where the array is smallest, and the replica alone would take the gain beyond the convert measurement's 5% window.
     - the gain row and function fail at ff
     - The array's cuts landed before the pair. The replica cancels the feedthrough, which had pulled the fitted slope down by about 0.005, so the pair raised the measured gain although it halved MS.
     - fitted_gain at every corner, with the item table in the datasheet.
   * - R35
     - Probes wide enough to straddle under mismatch would hide decision errors smaller than their distance.
     - dc_linearity_mismatch blind in another way
     - The probes keep their 2.5 and 3 codes and are moved with each sample's own offset, estimated from the offset frame's code to half a code.
     - The post script recomputes the shift and fails on a difference over 0.01 LSB, and every convert run prints the offset frame's code and shift.
   * - R36
     - The cuts named for CPU did not reach 150 CPU minutes without loosening the simulator.
     - a target that invites cuts in coverage
     - reltol 1e-3 moved codes and 3e-4 moved a code of a mismatch sample, so the lane transients run at 2e-4, where that sample read as at 1e-4 and 3e-5. The corners had kept every code of 1e-4 already at 3e-4. No row, corner, sample or frame is dropped.
     - The CPU table and the tolerance runs in the lane notes.
   * - R37
     - The documents gave 1.8 V peak to peak and 1.76 mV codes, though codes clip beyond 0.873 to 0.878 V.
     - a reader misled
     - Both are called nominal, beside the clipping input and 1.71 mV code.
     - fitted_gain, convert bench.
