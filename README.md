# guibisar

guibisar is a 10-bit, 12.5 MS/s SAR ADC lane in IHP SG13G2, one of the four lanes of a time-interleaved receiver ADC. It samples a differential input of 1.8 V peak to peak around 0.55 V on the top plates of two cap_cmim arrays through a pair of bootstrapped switches, each with a replica of its input coupling fed from the other input, and converts with bidirectional single-side switching, so the comparator's common mode returns to the sampled value for the final bits. An NMOS-input StrongARM comparator decides each bit, and a synchronous controller on sg13g2_stdcell runs the twelve-cycle frame from a 150 MHz bit clock. A production test mode holds a code from the tester on the DAC and returns one comparator decision per cycle.

It runs on sg13_lv devices from 1.08 to 1.32 V over -20 to 85 C, from a 0.9 V reference. One LSB is 1.76 mV, the nominal LSB of 1.8 V over 1024 codes. The top plates' parasitic gives a fitted gain of 1.026 to 1.030 codes per LSB (convert bench, extracted core, all three corners), so each code is about 1.71 mV wide and codes clip beyond about plus and minus 0.873 V at ff_1p32V_85C (0.878 V at ss_1p08V_m20C).

## Block diagram

```
                                     ┌── TOPP ──┬───────────────────┐
            VINP ──┐                 │          │                   │
                   ├─[bootstrap pair]┤   [cdac, 512 units]    [comparator]── Q ──► sar_ctrl ──► DATA[9:0], VALID, BIT
            VINN ──┘  replicas fed   │          │ B8..B0            │  ▲                │
                      crosswise      │ [plate_driver x9 groups] ◄───┼──┼── DACP[8:0] ───┤
                                     │                              │  │                │
                                     └── TOPN ──┬───────────────────┘  CLK delayed      │
                                                │                      0.4 ns           │
                                         [cdac, 512 units]                              │
                                                │ B8..B0                                │
                                      [plate_driver x9 groups] ◄──────────── DACN[8:0] ┤
                                                                                        │
            SAMPLE, CMP_EN ◄────────────────────────────────────────────────────────────┘
            VREF ──[vref_decap]── plate drivers' supply
```

## Results

Every figure below comes from the CI run of `signoff run` on signoff/guibisar.toml and on each leaf's configuration, at the worst of the three corners unless the row names one corner. Every leaf of adc_core is drawn in Magic (comparator with its clock buffer, bootstrapped switch pair, array, plate driver unit, reference decoupling), and every lane bench simulates all of them extracted (capacitance only). The wiring between the leaves is an estimated load in the hand-written adc_core, the kit's standard cells (clock and test buffers, the delay cell, the synthesized controller of the power bench) are simulated from their SPICE netlists, and the controller of the other whole-lane benches is its RTL co-simulated. "Extracted core" below means all of this. The model rows come from the real-number SystemVerilog model, whose parameters are measured by block runs on the extracted core at the same corner, with no mismatch at the three corners.

| Row | Limit | Value | Worst corner | From | Run |
|---|---|---|---|---|---|
| function_typical | 16 good frames | 16 | tt_1p20V_27C | extracted core | convert |
| function | 16 good frames | 16 at every corner | all three | extracted core | convert |
| dc_linearity | at most 2 LSB | 0.59 LSB | ff_1p32V_85C | extracted core | convert |
| dc_linearity_mismatch | at most 2 LSB, 5 samples | 0.64 LSB, every probe pair straddling after the offset frame | tt_1p20V_27C, sample 4 | extracted core | convert, fixed seeds |
| sampler_sfdr | at least 62 dBc | 84.9 dBc | ss_1p08V_m20C | extracted core | sampler |
| comparator_delay | at most 1.8 ns | 1.62 ns | ss_1p08V_m20C | extracted comparator | cmp_delay, in both configurations |
| comparator_noise | at most 0.35 LSB | 0.25 LSB (0.45 mV) | ff_1p32V_85C | extracted comparator, .noise estimate with reset kT/C | cmp_noise |
| power | at most 1.0 mW | 0.374 mW | tt_1p20V_27C | extracted core, synthesized controller | power |
| testmode_msb | at most 1 LSB | 0 LSB, resolved to 0.25 LSB | all three | extracted core | testmode |
| model_sndr | at least 54 dB | 58.2 dB (SFDR 73.5 dB, ENOB 9.38) | ff_1p32V_85C | model, parameters from the extracted core | model |
| model_agreement | at most 1 LSB | 1 LSB at every corner, the model within 0.25 LSB of input of the transistors' code | all three | model against the extracted core | agreement |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | RTL with the model, Icarus | logic |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 0.074 ns, 0.167 ns | slow (setup), fast (hold) | stock OpenROAD flow, 5% derate | flow |
| model_sndr_stretch (stretch) | at least 57 dB | 58.2 dB | ff_1p32V_85C | model | model |
| fast_clock (stretch) | 16 good frames at 200 MHz | 16 at every corner | all three | extracted core | convert |

The project adds rows of its own:

| Row | Limit | Value | Worst corner | From | Run |
|---|---|---|---|---|---|
| fitted_gain | at most 1.031 codes per LSB | 1.0304 | ff_1p32V_85C | extracted core | convert |
| comparator_offset_shift | at most 1.76 mV rms, 16 samples | 1.31 mV rms | tt_1p20V_27C | extracted comparator | cmp_offset, fixed seeds |
| switch_stress | at most 1.5 V | 1.44 V | ff_1p32V_85C | extracted core | sampler |
| power_frames | 0 frames | 0 | tt_1p20V_27C | extracted core, synthesized controller | power |
| model_sndr_mismatch | at least 54 dB, 5 samples | 58.4 dB | tt_1p20V_27C, sample 2 | model with each sample's measured steps, offsets and feedthrough | model, fixed seeds |
| testmode_768 | at most 1 LSB | 0 LSB, resolved to 0.5 LSB | all three | extracted core | testmode_768 |
| feedthrough | at most 0.03% | 0.0035% | ff_1p32V_85C | extracted switch pair, schematic array and comparator | feedthrough, in signoff/bootstrap.toml |
| cdac_step_error | at most 0.25 LSB | 0.113 LSB | ff_1p32V_85C | extracted array alone | cdac_caps, in signoff/cdac.toml |
| cdac_top_vss | at most 18 fF | 9.09 fF | all three | extracted array alone | cdac_split, in signoff/cdac.toml |
| plate_settling | at most 1.2 ns | 1.12 ns | ss_1p08V_m20C | extracted driver on the extracted array | plate_settling, in signoff/plate_driver.toml |
| decap_ratio | 0.98 to 1.10 | 1.003 to 1.004 | all three | extracted against schematic | decap, in signoff/vref_decap.toml |

The drawn leaves each end in SIGNOFF PASS in their own configurations (comparator, bootstrap, cdac, plate_driver, vref_decap): DRC clean, LVS matched, their own rows met at every corner on the extracted netlist, and their planted layout faults caught. The switch pair's faults are a gate wired to the wrong net, which LVS catches, and a replica cut to half its length, which LVS passes and the feedthrough row catches (0.044 to 0.053%). The project's own rule script finds every N+ area of every drawn leaf within reach of a substrate tie (LU.b, 20 um) and no wide-metal spacing violation.

The lane's configuration ends in SIGNOFF PASS, and `signoff/pending` is empty. Its three planted faults (a pair width typed a tenth, test-mode plates swapped, two array lines swapped) each fail their row.

The final CI run, from a clean clone with an empty HOME on six cores of an eight-core machine, took 34 minutes of wall time, and the sign-off runs of the six configurations used 162.9 CPU minutes. The run before it, on the same decks, had taken 31 minutes and 146.9 CPU minutes, so the CPU time of the same runs moves by about 10% between runs on this machine, and the 150 CPU minutes planned are met in one of the two. A run of `.ci/run` pinned to two cores took 81 minutes of wall time and 150.1 CPU minutes, on the revision before the logic bench's parameter file took the model's cross feedthrough, where the logic bench stopped at its start. The datasheet's CPU table gives every bench.

![Transfer curve](doc/transfer.png)

The figure shows the sixteen codes of the convert bench at tt_1p20V_27C (extracted core; drawn by `make`), with each code's error from the best-fit line. The datasheet in `doc/datasheet.rst` gives the per-corner figures, the top-plate parasitic item by item, the model's spectrum and code density, the comparator's delay against its input, the power split, the controller's checks and flow figures, and the CPU time of each bench. The datasheet's layout section shows every drawn leaf with its area.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Magic, Netgen, KLayout, Python 3 with numpy, pytest, matplotlib and the klayout module, and the sign-off tool `signoff`, which the project needs and which judges every figure against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the co-simulation controller and the synthesized controller, runs the convert bench at tt_1p20V_27C, prints the sixteen codes and draws `build/transfer.png` |
| `make test` | runs the measurement tests, the layout rule script on every drawn leaf, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` (this is what `.ci/run` calls) |
| `make crossings` | runs every block's shortest bench at the crossings, outside CI, and writes `build/crossings/table.rst` |
| `make datasheet` | runs the model bench at tt_1p20V_27C and a sweep of the extracted comparator's delay, and redraws the datasheet's plots in `doc/` |
| `make overrange` | converts inputs at and beyond the full scale on transistors, outside CI, and prints their codes |

While designing, run one bench at one corner:

```
signoff sim signoff/guibisar.toml convert --corner tt_1p20V_27C
```

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells (bootstrap, cdac, plate_driver, comparator, vref_decap) |
| layout/ | one Magic script for each drawn leaf: the comparator with its clock buffer, the bootstrapped switch pair, one side of the array, the plate driver unit and the reference decoupling |
| crossings/ | the configuration of the passives-against-transistors crossings, run outside CI |
| spice/ | adc_core, the hand-written level above the leaves |
| rtl/ | sar_ctrl, the controller |
| model/ | the real-number SystemVerilog model of the sampler, array and comparator around the controller |
| flow/ | the controller's run through the kit's stock OpenROAD flow, its constraints and timing script |
| benches/ | ngspice decks, the model's parameter runs (benches/model/), the model, agreement and logic benches, their post-processing scripts and the controller's co-simulation wrapper |
| guibisar/ | measurement code (frames, best-fit line, transitions, SNDR, SFDR, code density), the model's parameter fits and runner |
| scripts/ | synthesis, netlist conversion, the layout rule check, the crossing table and plotting |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review, datasheet, and design notes that record each failure met with its cause and fix |
| tests/ | pytest tests of the measurement, conversion, model and rule-check code, the logic bench's parameters (tests/cases/) and the planted faults (tests/faults/) |
