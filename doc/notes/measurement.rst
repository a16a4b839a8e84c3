Measurement
===========

These are the failures met in the benches' measurement code and stimuli, each with its cause and fix.

Strobes placed from a median clock period
-----------------------------------------

The testmode and convert scripts placed their strobes and judging windows at the first clock edge after reset plus a median period times a cycle count. The clock is read from a table linearized onto a 50 ps grid, so each interpolated edge is off by a few picoseconds in a pattern that repeats every three cycles, and the median of the intervals is biased by 3 to 10 ps. Over the testmode record the strobes drifted by about 2.3 ns by frame 20, and at ff_1p32V_85C frames 20 and 21 read the MSB decision as the first held decision. The printed shift at TM_CODE = 768 (0.19 LSB) was an artefact of it.

Every window and strobe is now taken from the measured rising edges of v(clk) after reset. A frame starts at every twelfth edge, its window runs from half a cycle after that edge to the same point one frame later, and a BIT strobe lies half a cycle after the edge that starts its cycle. The half cycle is taken from the interval next to the edge, so no error accumulates. A record whose edges are not evenly spaced within 10% fails, since a lost or doubled edge would shift the count. The measurement tests drive both with a clock of RC edges (15 ps time constant) on a 50 ps grid over the full records, 193 cycles for convert and 361 for testmode. There the median method misreads 31 of the 270 held decisions, and the measured edges read all of them.

DC codes blind to the decisions after the MSB
---------------------------------------------

The sixteen codes of the convert bench sat 21 to 43 codes away from every transition of bits 8, 7 and 6. Without redundancy a wrong decision moves a code only to the nearest code across its transition, so an offset shift at the bit-8 common mode, a slow 256-unit step at 200 MHz or a reference kick left all sixteen codes unchanged until it exceeded about 21 LSB.

The convert bench now places twelve probes beside the transitions at 128, 256, 384, 640, 768 and 896, and two inputs near each end. Each probe sits at the centre of the code 2.5 codes above or below its transition at the nominal gain, moved by at most 0.3 LSB to keep at least 0.15 code from a code edge at every corner's gain. The gains are the fitted slopes of the convert runs with the extracted comparator: 1.0222 at ss_1p08V_m20C, 1.0246 at tt_1p20V_27C and 1.0267 at ff_1p32V_85C, with 1.0245 codes per LSB as the nominal. The sign of the input changes at every frame, and the first frame is at +0.847 V.

.. list-table:: Convert inputs in frame order
   :header-rows: 1

   * - Frames
     - Inputs (LSB)
     - Purpose
   * - 0 to 3
     - 481.72, -481.72, 460.23, -460.23
     - ends of the range, within 0.85 V
   * - 4 to 7
     - 252.05, -247.17, 247.17, -252.05
     - either side of 768 and 256
   * - 8 to 11
     - 377.28, -372.39, 372.39, -377.28
     - either side of 896 and 128
   * - 12 to 15
     - 127.39, -122.50, 122.50, -127.39
     - either side of 640 and 384

A binary SAR model with the nominal gain gives 0.24 LSB of error against the best-fit line on these inputs. With its bit-8 decision moved by 3 LSB either way, in either half or both, the error is 2.46 to 2.95 LSB, and the dc_linearity rows fail. A shift of 2.5 LSB is still caught, and one of 2 LSB leaves every code in place and is left to the model's DNL.

The input sources of the convert and testmode decks are written by benches/stimulus.py, and the tests check that the decks match it. Run it after you change a frame plan or the gains. The testmode sweep at the 768 transition steps by 0.5 LSB in both modes, centred at 249.88 LSB, where the nominal gain puts it, and reaches every corner's transition with 0.75 LSB to spare. With the present gains that is seven frames a mode, and the run has 30 frames. The generator widens the sweep when the gains spread further.

The probes and the sweep hold only while the gains do. The extracted comparator moved the gain from 1.014 to 1.018 to the present values, which left the lower probe at 768 0.6 LSB from its transition and put the 768 transition below a sweep centred for the old gain, so the testmode script found no transition and failed. Update the gains from the convert runs of all three corners whenever the top-plate load changes.

Power bench without frame checks
--------------------------------

The power bench ran the synthesized controller with its real launch delay but counted no pulses, so a runt comparator evaluation there would have gone unseen. It now counts the VALID pulses and the rising edges of the comparator's clock in each frame's window, prints ``bad_frames``, and its script fails when it cannot measure. It runs two frames after reset, the first one judged as well. Power is averaged over the same windows, from half a cycle after a cycle-0 edge. From the edge itself, as before, the first frame lacks its plate return, which reset has already done.

Results
-------

.. list-table:: Runs at tt_1p20V_27C on the schematic with the extracted comparator, kit models, switch with MV and the 1.10 pF boost capacitor
   :header-rows: 1

   * - Bench
     - Figures
     - Analysis time
   * - convert
     - 16 good frames, max_error_lsb 0.24, slope 1.0246, offset 0.00 LSB, every code as the nominal gain predicts, also 16 good frames at 200 MHz
     - 354 s, 315 s at 200 MHz
   * - testmode
     - msb_shift_lsb 0 (both 512 edges at 0.00 LSB), shift768_lsb 0 (both 768 edges at 249.63 LSB)
     - 678 s
   * - power
     - total_mw 0.337 (VDD 0.326, VREF 0.011), bad_frames 0, one VALID and ten comparator pulses in each frame, run with the first discharge path
     - 646 s

With the earlier stimulus the convert runs at ss_1p08V_m20C and ff_1p32V_85C gave 16 good frames and 0.36 and 0.53 LSB. At ss_1p08V_m20C and 200 MHz the probe 1.2 LSB above the 256 transition read 255 where 257 was due, so the decision after the MSB moved by more than 1.2 LSB there, and the error reached 1.42 LSB. The old codes could not have seen it. The analysis times were taken while other runs loaded the machine, so they may read high.

Probes blind under mismatch
---------------------------

With mismatch, the best-fit offsets of the five samples at tt_1p20V_27C lay from -4.1 to +1.7 LSB, while each probe stands 2.5 codes (3 at 128 and 896) from its transition and must read at least one code beyond it. In four of the five samples some pair no longer straddled its transition, the convert measurement refused the run, and dc_linearity_mismatch had no figure. Wider probes would straddle, but they would hide every decision error smaller than their distance.

The convert deck now converts an offset frame ahead of the sixteen judged frames, in the same transient, so each sample keeps its own draw. Its input, 22.51 LSB, is the centre of code 535 at the nominal gain, 23 codes above the MSB transition and at least 9 codes from every transition of bits 5 to 9, so no large decision is taken on a small residue. A behavioural source reads the offset frame's code from DATA, an ideal switch holds the shift on a capacitor half a cycle into the first judged frame, before SAMPLE rises, and two linear sources add it to the inputs, so that v(inp_source) - v(inn_source) is still the true input. The shift is the code's distance from its offset-free value, divided by the nominal gain, and benches/stimulus.py writes the deck's expression from the same constants as the post script's. The post script recomputes the shift from the code and fails if the deck moved the inputs by more than 0.01 LSB away from it. The offset frame's input holds until its conversion ends, because the switch's feedthrough would otherwise put about 1 LSB of the next move on the plates that it converts. The tests hold every pair straddling for offsets from -4 to +4 LSB at every gain, and show pairs refused without the shift.

The estimate is the centre of the code, within half a code. The final top-plate residue cannot sharpen it: the plates hold the input less the DAC level, and the last decisions leave them within one step of the comparator's own offset, so they place the offset within the same code. In sample 2 the residue read 7.3 mV at code 531. At tt_1p20V_27C without mismatch the offset frame reads 535 and the sixteen codes are unchanged. Under mismatch the samples read 534, 531, 531, 534 and 537, their inputs moved by -1.92 to +3.83 LSB, and every pair straddled (convert, tt_1p20V_27C, extracted core, five samples).
