Behavioural model
=================

The model is real-number SystemVerilog that runs in Icarus around the controller's own RTL. It stands in for the transistors where a record is too long for them: the 4096-point spectrum, the code density over all codes, and the controller's bench. Every parameter comes from short block simulations at the corner in the same bench, so a change to a block reaches the model on the next CI run.

Blocks
------

=================== ================================================ ==============================================
Module              Equation                                         Parameters
=================== ================================================ ==============================================
``sampler``         held = c0 + c1 x + c2 x^2 + c3 x^3               fit of the sampler run, per side
                    + (d0 + d1 x) dx/dt + n_kTC                      
``cdac``            top = held + sum_g s_g (b_g - b_g0)              steps s_g and couplings k_g of the array run,
                    + sum_g k_g (b'_g - b'_g0) + droop               leakage rates of the hold run, own and cross
                    + f (vin - vin0) + f' (vin' - vin'0)             feedthrough f and f' of the feedthrough run
``comparator``      q = (top_p - top_n - offset(cm) + n_cmp) > 0     offsets at each decision's common mode,
                                                                     noise of the noise run
``adc_model``       controller, two samplers, two arrays and the     
                    comparator                                       
=================== ================================================ ==============================================

Here x is a side's input less 0.55 V at the instant SAMPLE falls, b_g is a bottom plate (1 at VREF), b'_g a bottom plate of the other side, vin' the other side's input, and b_g0, vin0 and vin'0 their levels at that instant. n_kTC is drawn with sigma sqrt(kT/C_top) of that side's whole top-plate capacitance, and n_cmp with the comparator's input-referred noise. The droop follows dV/dt = -rate (top - vin), with one rate for a plate above its input and one for a plate below it. The offset is interpolated linearly in the common mode (top_p + top_n)/2 between the measured points and held flat beyond them. Each random term has a fixed seed, so a run repeats exactly. The ``+noiseless`` switch sets both noise terms to zero for the comparisons with transistor transients, which have no noise.

The feedthrough f is the share of a side's input move that reaches its held top plate through the open switch, about 0.23% at tt_1p20V_27C from the 3.1 fF between the switch's interleaved input and output stripes (model bench, tt_1p20V_27C, extracted core).

The coupling term k_g is the move of one plate when the other side's group g switches. The comparator's input devices carry it, and at tt_1p20V_27C it is 1.63 mV on the negative plate for the positive side's 256-unit step, against 438 mV on the positive plate.

Parameter runs
--------------

``benches/model_params.py`` runs six decks from ``benches/model/`` through the corner's header and netlist, with the comparator extracted, and writes ``params.json`` into the run folder. A run takes about 1.5 CPU minutes at tt_1p20V_27C.

================ ==================================================================================================
Deck             What it measures
================ ==================================================================================================
array_steps      adc_core samples 0 V and walks one side through the conversion order, in a run of its own for
                 each side, with the comparator clocked and enabled as in the lane. Each group's step and the
                 other plate's move are read just before each decision. The top-plate capacitance is the array's
                 capacitance from its own deck over the step sum.
cmp_offset_cm    the comparator alone on two arrays, bisected to 31 uV at the common modes of decisions 0 to 4,
                 which the steps give. Decisions 5 to 9 lie between the common modes of
                 decisions 0 and 4 and are interpolated between them.
cmp_noise_cm     the .noise estimate of the noise bench at the last decision's common mode
sampler_fit      the switches on the arrays with the comparator, 16 frames of a near-Nyquist sine at -0.5 dBFS,
                 31 ns a frame with the same 10 ns of tracking, fitted per side by least squares
leakage          each top plate held 0.45 V above and below its input with the switch open
feedthrough      with the switches open, the positive input stepped alone from 0.55 to 0.975 V, then the negative
                 one from 0.55 to 0.125 V, and both plates read across each step, giving each plate's own and
                 cross share with its sign
================ ==================================================================================================

The sampler run's frames are shorter than the converter's. Only the hold is cut, and the run checks before each frame that the boost capacitor has recharged to within 1 mV. The fits leave 7 to 13 uV rms at every corner, about the simulator's own accuracy.

At the three corners the runs have no mismatch, because the kit loads its mismatch models only in sampled runs, which run at tt_1p20V_27C. The row model_sndr_mismatch runs the model bench in five fixed-seed samples there, and in each sample the model takes that sample's steps and offsets as measured. The offset runs use a comparator instance of their own, so they draw a comparator sample other than the one inside adc_core.

Records
-------

The model bench runs a coherent sine of 2039 cycles in 4096 frames (6.22 MHz at 12.5 MS/s) at -0.5 dBFS with noise, and prints SNDR, SFDR and ENOB from an unwindowed FFT. It then runs a noiseless ramp from -0.92 to 0.92 V at 16 frames an LSB and prints the largest DNL and INL and the number of missing codes from the code density. With 16 frames an LSB the DNL resolves 1/16 LSB. The end codes collect the over-range part of the ramp and are left out.

The agreement bench runs the convert deck's sixteen DC frames on transistors and the same inputs, as measured at the sampling instant, on the noiseless model, and prints the largest code difference. In both, each frame's input arrives at cycle 6 of the frame before, halfway through its conversion. The bench then sweeps the model 8 LSB either side of every input in 1/16 LSB steps, each swept frame followed by the input that follows it on transistors, and prints the largest distance from an input to the nearest model input that gives the transistors' code (residue_lsb). The transistor frames lie 2.5 codes from the transitions after the MSB, so a transfer that differs by a fraction of an LSB near one of them shows as one code.

What the model leaves out
-------------------------

- The steps are read at the end of their cycle. At the decision after the 256-unit step the plate is still up to 130 uV short at tt_1p20V_27C.
- The comparator's delay, metastability and kickback are not modelled, and its noise is the .noise estimate of the noise bench.
- The reference, the drivers and the clock are ideal apart from what the steps contain.
- The feedthrough is one share a side, measured with the positive input rising and the negative one falling. At ff_1p32V_85C the two shares differ by 6% (0.268% and 0.252%, model bench, extracted core), so a move the other way is modelled with the other direction's share.
- At ss_1p08V_m20C the leakage of a plate above its input is below the simulator's resolution and reads a few fA, sometimes of either sign.

Failures met
------------

Other plate left out
  The model's DNL at tt_1p20V_27C was 0.60 LSB with no mismatch. The 256-unit step of one side moves the other plate by up to 1.63 mV through the comparator's input devices, which the first model did not have. The array run now reads the other plate at every step, and the arrays take the coupling term. The DNL fell to 0.22 LSB.

Controller not loaded in the agreement bench
  The first agreement run gave no frames. The convert deck names the co-simulated controller as ``$ROOT/build/cosim/sar_ctrl`` in an included file, and ngspice does not expand ``$ROOT``. The command benches now write the project's includes into the deck and link the program into the run folder.

Wrong plate lines in the array run
  The first array run gave DACP8 the VREF level and took Q from a buffer output, which showed as a false offset of 0.2 to 0.5 mV. The lines now follow the sampling state, and the core and the comparator alone agree on the offset.

Operating point of the array and sampler runs
  For one mismatch sample the operating point failed and the transient silently started from a transient operating point. The runs now start from rest with every supply at zero and skip the operating point, and a log line of a transient operating point voids a run.

Feedthrough left out
  With the drawn switch in the lane the agreement bench at tt_1p20V_27C gave 2 LSB, with a residue of 1.56 LSB. The plates at each decision of the transistor run showed that only the step of the 32-unit group varied, from 28.6 to 32.6 LSB against 30.4, and by the next frame's input move: the convert deck moves the input at cycle 6, the cycle of that step, and the switch's 3.1 fF from input to output carried 0.23% of the move onto the held plate. The model had no such term, and its DC frames moved the input at the frame's own cycle 0. The feedthrough run now measures the share, the array adds it, and the model's DC frames move the input when the transistor deck does. The agreement bench then gave 0 LSB at 14 of the 16 frames.

Feedthrough as one unsigned share
  The feedthrough run stepped both inputs at once and the fit refused a share below zero. A replica of the switch's coupling fed from the other input, which cancels the differential part, leaves a share near zero of either sign and doubles the common-mode part, so that fit would have stopped the model bench. Each input is now stepped alone, the plate's share of its own input and of the other input are kept apart, and each is accepted within 5% either way, with tests on negative shares.

Old switch names in the sampler fit
  With the switch pair in adc_core, the model bench at ss_1p08V_m20C stopped in its sampler fit: the deck still read the boost nodes of the two single switches (xswitch_p.boost_hi and its like), which no longer exist, so a measure failed. The deck now reads boost_hi_p, boost_lo_p, boost_hi_n and boost_lo_n of the one cell.

A parameter file without the cross share
  A CI run pinned to two cores failed in the logic bench and its fault, because the logic bench's own parameter file, tests/cases/logic.params, had no cross feedthrough, and the model stops on a missing parameter. The file now gives both sides a cross share of zero, as it does the own share.

Icarus
  Icarus has no associative arrays and takes no inout arguments to functions, and ``table`` and ``cross`` are keywords. The parameters are kept in two plain arrays with a linear search, and each module draws its own normal deviates with ``$dist_normal``.
