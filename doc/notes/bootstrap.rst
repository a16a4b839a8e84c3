Bootstrapped switch pair
========================

Design
------

The cell holds both sampling switches, one for each top plate, side by side
and mirrored (ports VINP, VINN, TOPP, TOPN, SAMPLE, VDD and VSS). The nets and
devices of each switch carry the suffix _P or _N in the schematic and the
layout. Each switch has a replica of its input-to-output coupling, fed from the
other side's input, which is described under Feedthrough replica below.

Each switch is the classic bootstrapped NMOS of Abo and Gray. While SAMPLE is
low, the boost capacitor CB is charged to VDD by MC and MR, and the gate of MS
is held at VSS through the discharge path. When SAMPLE rises, MXS pulls PASS_G
down, MP connects the top of CB to the gate, and MB puts the bottom of CB on the
input, so the gate rides VDD above VIN. MXG then holds PASS_G on the bottom
plate for the rest of tracking. SAMPLE_B comes from a local inverter, and MR
turns on two inverter delays after it.

The gate discharges through MT or MV into CASCODE, then through MU and MD to
VSS. MT's gate is on BOOST_HI, which follows GATE while MP conducts, so MT
drops only about a threshold while the gate is boosted. MU has its gate at VDD
and takes the rest, about VIN, and MDP holds its source at VDD while tracking.
MV has its gate at VDD and carries the discharge once GATE is below VDD, so a
low input turns off about as fast as a high one.

.. list-table:: Devices (L = 0.13 um)
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - MS
     - 7.5 um, 4 fingers, VOUT on the drain
     - switch
   * - replica
     - MS's stripe pattern in metal alone
     - coupling from the other input onto the top plate
   * - CB
     - four cap_cmim units of 13.47 um square, 1.10 pF
     - boost capacitor
   * - MB, MR
     - 2 um, 6 um
     - bottom plate to the input, bottom plate reset
   * - MC, MP
     - PMOS 2 um, 6 um, wells on BOOST_HI
     - boost capacitor charge, gate drive
   * - MX, MXG, MXS
     - 1 um each
     - control of PASS_G
   * - MT, MV
     - 4 um, 8 um
     - gate discharge into CASCODE, gates on BOOST_HI and VDD
   * - MU, MD, MDP
     - 8 um, 8 um, PMOS 1 um
     - stress limiter with its gate at VDD, discharge switch, limiter's source at VDD while tracking
   * - MIP, MIN and four 1 um devices
     - minimum
     - SAMPLE_B and the delay for MR

Results
-------

The figures below come from benches/sampler.sp with the schematic of
cells/bootstrap.sch, the extracted comparator and the kit models, run through
``signoff sim`` at each corner before the switch was drawn. The drawn switch's
figures, in the lane and alone, are in the datasheet and under Layout below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m20C
     - ff_1p32V_85C
   * - sfdr_dbc
     - 96.2
     - 88.8
     - 93.2
   * - pedestal_mv
     - 13.5
     - 10.1
     - 17.9
   * - ron_max_ohm (0.1 to 1.0 V)
     - 62.9
     - 88.6
     - 55.9
   * - power_uw, both switches
     - 5.9
     - 4.4
     - 7.8
   * - stress_max_v
     - 1.30
     - 1.21
     - 1.44

At ss with 1.08 V and 85 C the same bench gives 91.5 dBc, 10.2 mV, 93.9 ohm and
1.18 V. With the first discharge path and the same comparator it gave 90.9 and
93.9 dBc, 10.1 and 17.8 mV and 88.0 and 55.9 ohm at ss_1p08V_m20C and
ff_1p32V_85C.

The third harmonic sets the SFDR at every corner. Because the input is near
half the sample rate, every frame settles a step of nearly full scale. With the
first discharge path the held samples differed from a sine fit by 0.023 to
0.027 mV rms, far under a quarter LSB, and the first frame after the reset by
0.05 to 0.13 mV, so the first SAMPLE pulse already samples. A tt run with three
mismatch samples gave an SFDR from 88.9 to 89.6 dBc. One run takes 225 s of
CPU at tt, close to the 4 min budget. In an 8-frame comparison, removing the
on-resistance monitor saved about 17%.

An AC run at tt with SAMPLE low gives 8.1 to 9.7 fF from the switch on VOUT
over 0.1 to 1.0 V. The first figures were taken with an 8 um NMOS gate standing
in for the comparator input, which adds 10.4 to 15.7 fF. The sampler bench now
carries the comparator itself, held in reset as it is while the switches track,
and with the first discharge path it gave 95.5, 90.8 and 93.6 dBc at tt, ss and
ff in CI. In the whole lane,
the convert bench's gain of 1.014 to 1.018 codes per LSB puts the top-plate
parasitic at about 1.4 to 1.8% of the array, inside the 2% budget.

Stress
------

The kit's model files for sg13_lv devices state a maximum drain-source voltage
of 1.5 V, and their safe-operating-area check flags gate-source, gate-drain,
gate-bulk, drain-source, drain-bulk and source-bulk voltages above 1.6 V. The
switch is held to 1.5 V on every pair of terminals.

The sampler bench prints ``stress_max_v``, the largest drain-source,
gate-source or gate-drain voltage of any device of one switch over the whole
run, and logs the device and the pair. It takes the switch on the sampled sine
(0.125 to 0.975 V) and the on-resistance monitor, whose input ramps over the full
0.1 to 1.0 V. The deck writes the largest difference between every two nets of
each switch at the simulator's own time points, since the discharge transient
lasts about 20 ps and a resampled grid would miss it, and the script maps each
device's terminals onto those nets from the cell's netlist. A net that the deck
did not measure fails the run.

Every device counts, the pass devices included. While MS conducts, its gate
rides VDD above its channel, so its gate-source and gate-drain voltages are the
bootstrapped VDD plus the transient of the closing edge, which is the design's
intent and stays within the limit. The gate-bulk voltage of a boosted device
exceeds VDD across a formed channel by design and is not counted.

.. list-table:: Worst pairs in the sampler bench
   :header-rows: 1

   * - Corner
     - Worst
     - Next
   * - tt_1p20V_27C
     - 1.30 V, MD drain-source (DISCHARGE above VDD at the hold edge)
     - 1.29 V, MR gate-drain
   * - ss_1p08V_m20C
     - 1.21 V, MD drain-source
     - 1.18 V, MLP2 drain-source and MS gate-drain
   * - ff_1p32V_85C
     - 1.44 V, MR gate-drain (BOOST_LO 0.1 V below VSS as the gate boosts)
     - 1.40 V, MD drain-source

VIN and VOUT stay inside 0.1 to 1.0 V, so no junction on them is forward biased.

Problems met
------------

The first cut reset BOOST_LO with SAMPLE_B, at the same time as the gate
discharge began. MB was still on, so the reset drew charge from the input, which
dipped by about 20 mV while MS still conducted. The pedestal then bent with the input level (15.0 to
21.6 mV over 0.1 to 1.0 V at tt), which gave HD3 at -66.5 dBc. Turning MR on two
inverter delays later straightened the pedestal curve, and HD3 fell below -87
dBc.

With a 20 um switch and a 0.39 pF boost capacitor, the gate drive at ss was
only 0.91 V, the on-resistance reached 99 ohm at 1.0 V, and the pedestal at ff
was 20.3 mV. Both limits were met only after CB grew to 0.87 pF, which raised
the drive at ss to 1.0 V, and MS shrank to 15 um.

Discharge devices of 16 um made the gate fall faster but loaded GATE, and the
on-resistance at ss rose to 126 ohm. Devices of 2 um let the pedestal grow to
22 mV at ff with HD3 at -70 dBc, so 8 um was kept.

The first discharge path had MT with its gate at VDD between GATE and MD.
When SAMPLE fell, MD pulled MT's source down within about 20 ps while GATE,
still tied to CB through MP, was at VIN plus VDD, and MT's drain-source voltage
peaked at 1.60 V at ff_1p32V_85C and 1.63 V at ss_1p08V_m20C with the input at
1.0 V (one switch on 1.15 pF, outside CI). A weak MD with a delayed strong one
beside it still left 1.59 V at ss, and a 16 um MT 1.49 V at ff. While MT
conducts, its source cannot rise above VDD less its gate-source voltage, which
leaves VIN plus a threshold across it, about 1.5 V at ss. MT's gate now rides BOOST_HI and MU with its gate at VDD takes the
drop, so no pair exceeds 1.44 V at any corner.

A discharge through MT and MU alone, both 8 um, turned a 0.1 V input off 21 ps
later than a 1.0 V one at ff, against 6.5 ps before, with a bow of 5.3 ps at
mid-range against 0.8 ps, and the sampler's SFDR at ff fell to 80.7 dBc with the schematic
comparator. MV, with its gate at VDD, carries the discharge once GATE is below
VDD and brings the bow back to 1.8 ps (one switch on 1.15 pF, outside CI). It
cost about 20 mV of gate drive, so the on-resistance rose from 88 to 94 ohm at
ss_1p08V_m20C and reached 98.9 ohm at ss with 1.08 V and 85 C. A 4 um MV cost
half as much drive but left a 2.8 ps bow. CB grew from 0.87 pF (24 um square)
to 1.10 pF (27 um square), which gives back the drive at ss for about 0.6 mV
more pedestal at ff.

As the gate boosts at the rising edge of SAMPLE, CB's top plate drops while MR
still holds its bottom plate, and BOOST_LO dipped 0.15 V below VSS at ff, which
put 1.46 V from LO_RESET to BOOST_LO across MR. MR of 6 um holds the dip to
0.1 V.

The operating point failed (gmin and source stepping) once the comparator
stand-in hung on the floating top plates, and ngspice continued from a
transient operating point. A 1 Tohm resistor on each top plate did not help.
The option rshunt=1e12 made it converge at all three corners.

The deck stopped with a timestep too small at 184 ns on the monitor's
voltage source under trapezoidal integration. Gear integration with
reltol=1e-4 fixed it.

A .meas param line that used vdd failed in ngspice, so the power is computed
in the control section from a .csparam copy of vdd.

The open switch carries a share of its input's move onto the held plate, through
the 3.1 fF between MS's interleaved VIN and VOUT stripes (extracted), about 0.23%
of a move against the lane's 1.29 pF top plate. The convert deck moves the input
halfway through each conversion, and in the lane with the drawn switch the codes
beside the transitions at 128 and 896 moved by up to 1.8 LSB at ff_1p32V_85C
(convert, extracted core), while the model, which had no such term, differed
from the transistors by 2 LSB at tt_1p20V_27C (agreement). A feedthrough dummy,
MS drawn again beside it with its gate on VSS and the other side's input in
place of VIN, matched the coupling exactly (3.219 fF each, extracted), passed DRC
and LVS, cut the largest code error at ff_1p32V_85C to 0.20 LSB and brought the
model to the transistors' code at 14 of the 16 frames (convert and agreement,
extracted core, outside CI). Its drain junction and overlap added 13.4 fF to
each top plate, and the gain rose to 1.055 to 1.065 codes per LSB, beyond the 5%
that the convert measurement accepts for the best-fit line at ff_1p32V_85C, with
the codes clipping beyond 0.844 V. The dummy was taken out again. The model now
measures the feedthrough and adds it (the model notes, Failures met). The pair
now carries a replica in metal alone (Feedthrough replica, under Layout).

Two signoff sim runs of the same configuration and bench, started together,
empty each other's run folder. Parallel runs need configurations with
different names.

Layout
------

``layout/bootstrap.tcl`` draws the pair in Magic with the kit's device
generators (``make layout`` writes build/layout/bootstrap.gds). The negative
switch is drawn as it stands and the positive one mirrored left of it, with a
2.4 um channel between their device areas, so the cell is 100.18 um by 29.65
um (2955 um2) with a boost capacitor at each outer end. Each boost capacitor is
four cap_cmim units of 13.47 um square in a 2 by 2 grid on one Metal5 bottom
plate (BOOST_LO) under one TopMetal1 sheet (BOOST_HI). Four units of 13.47 um
give 1097.3 fF against 1097.8 fF for the single 27 um unit, because their
larger perimeter makes up most of the smaller area.

Each switch's lower row holds MV, MT, the replica, MS, MB and MXG, with MC and
MP above MS and MB. Its N-well and tie rail are on BOOST_HI, which is the bulk
of MC and MP, and the top plate comes down to that rail through a Metal5 island
beside the bottom plate. The two BOOST_HI wells are 2.4 um apart, more than the
spacing between wells on different nets. The upper row holds the inverter, the
reset delay, MR, MD, MU, MDP, MX and MXS, in an N-well on VDD. Each row has a
substrate tie rail below its NMOS devices, and the project's rule script finds
every N+ area within 5.33 um of a tie. The VSS and VDD rails and the SAMPLE
track run on across the channel, so each switch sees SAMPLE on the same track.

MS has VOUT (TOPP or TOPN) on its two inner diffusions and VIN on the three
outer ones. The VOUT and VIN tracks are the two nearest MS, so that its stripes
stay short. GATE joins the gates of MS, MB, MC and MXG, the drains of MT and MV
and the drain of MP with one riser between MT and the replica, and no VSS wire
runs beside it. The ports and the nets that the sampler bench probes are
labelled on metal in the top cell.

Feedthrough replica
~~~~~~~~~~~~~~~~~~~

The open switch couples its input onto its held top plate through the stripes
of MS. Each switch therefore has a replica of those stripes beside MS, drawn in
Metal1 alone with MS's pitch, width and length and no diffusion or gate, and
with its tracks in the same two rows as MS's. The replica's inner stripes are
on the switch's own top plate and its outer ones on the other side's input, so
a differential input move reaches each plate twice with opposite signs and
only the common mode is left. The extraction uses one set of wiring
coefficients at every corner, so the coupling and its replica track each
other.

Both inputs leave their tracks on Metal3 risers from the first stripe of MS and
of the replica, and reach two Metal2 buses below the VSS rail, VINP's the upper
one. VINN's risers cross VINP's bus, which is where the inputs cross, inside the
cell. The inputs enter as a pair at the buses' centre, no input runs over a
top-plate sheet, and both risers stand the same distance from the top-plate
track.

LVS refuses an ideal capacitor, the kit's wire load (cparasitic) included, and
the kit has no metal capacitor. The replica is therefore shown in the schematic
as a cap_cpara symbol with ``spice_ignore`` set, which keeps it out of the
netlist. Only the extraction carries it, like the MS coupling that it cancels,
and the feedthrough row checks it.

.. image:: ../bootstrap_layout.png

.. list-table:: Extracted wiring capacitance, each side
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - TOP
     - 4.28 fF
     - 1.84 fF to its own input (MS), 1.80 fF to the other input (replica), 0.28 fF to GATE, 0.22 fF to VSS
   * - GATE
     - 9.7 fF
     - 2.9 fF to CASCODE (MT and MV), 2.4 fF to VDD, 1.9 fF to BOOST_HI, 1.4 fF to VSS
   * - VIN
     - 10.8 to 11.1 fF
     - 3.8 fF to the other input, 1.84 and 1.80 fF to the two plates, 1.6 to 1.7 fF to VSS
   * - BOOST_HI
     - 15.0 fF
     - 5.7 fF to VSS, 5.1 fF to BOOST_LO outside the units

The 5.1 fF from BOOST_HI to BOOST_LO adds to CB. The rest of BOOST_HI's
wiring and GATE's come to about 18 fF, which takes about 1.6% of the boost
against 1.10 pF. In all, the cell has 153.2 fF of extracted wiring. MS's two
inner diffusions put 1.43 um2 of drain junction (9.0 um of perimeter) on each
top plate, half of what the 15 um switch had.

Drawn results
~~~~~~~~~~~~~

``signoff/bootstrap.toml`` checks the drawn pair alone. It passes the kit's
DRC and LVS and simulates the extracted pair in ``benches/sampler_short.sp``,
which the lane's sampler bench now runs as well. It has the same arrays, the
schematic comparator on the top plates and the same frame timing, with 12
frames of an input at 5/12 of the sample rate. Harmonics 2 to 5 fall into bins
2, 3, 4 and 1. The on-resistance monitor is left out, so no on-resistance is
printed. With MS halved, the architecture's 100 ohm at the slow corner has not
been checked again. The single switch reached 88 to 94 ohm there, so the
halved one is likely above it, while sampler_sfdr still reads 85 dBc at
ss_1p08V_m20C. The stress figure covers every device of both switches. The extracted
netlist numbers its devices, so the log names the worst one by its extracted
name (at every corner a finger of MS, gate to top plate, while the switch is
boosted).

.. list-table:: Short sampler bench, extracted pair (signoff run of the pair)
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m20C
     - ff_1p32V_85C
   * - sfdr_dbc
     - 91.3
     - 85.0
     - 98.5
   * - pedestal_mv
     - 6.7
     - 5.3
     - 8.7
   * - power_uw, both switches
     - 6.4
     - 4.9
     - 8.3
   * - stress_max_v
     - 1.33 (MS gate to drain)
     - 1.26 (MS gate to drain)
     - 1.42 (MS gate to drain)
   * - analysis seconds
     - 85
     - 79
     - 88

Halving MS halved the pedestal, and the SFDR at ss fell from 87.6 to 85.0 dBc,
23 dB above the row.

``benches/feedthrough.sp`` holds the extracted pair on the same arrays and
comparator. The switches sample 0.55 V for 10 ns and open, then VINP and VINN
are stepped up by 0.4 V one after the other, 3.5 ns apart. Each plate's move is
read against the input that stepped, less its move in a second run with the
inputs still, since the plates creep by tens of microvolts a window after the
switches open. The row ``feedthrough`` takes the larger of the two sides'
differences between the own and the cross share, at most 0.03%.

.. list-table:: Feedthrough shares in %, extracted pair (signoff run of the pair)
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m20C
     - ff_1p32V_85C
   * - own, positive and negative
     - 0.1642, 0.1642
     - 0.1507, 0.1507
     - 0.1804, 0.1804
   * - cross, positive and negative
     - 0.1610, 0.1610
     - 0.1478, 0.1477
     - 0.1769, 0.1769
   * - feedthrough
     - 0.0033
     - 0.0030
     - 0.0035

The replica couples 1.80 fF against MS's 1.84 fF in the extraction, and the
shares differ by 2%. The rest of the own share is MS's own drain-to-source
capacitance. The run takes about 5 s of analysis a corner. The planted fault
``bootstrap_replica_short`` stops the positive replica's stripes at the
centre line of the missing device, which LVS passes, and the row reads 0.044
to 0.053%.

In the lane at ff_1p32V_85C (convert, extracted core, outside CI) the codes
beside 128 and 896 no longer move with the next frame's input. The best-fit
slope is 1.0524 codes per LSB, beyond the 5% window of the convert measurement,
so the run is refused with no good frame, as the dummy switch was. A line
fitted to those codes by hand leaves at most 0.49 LSB, against 1.81 LSB before.
The pair lands in the lane once the array's top-plate parasitic is cut.

Layout problems met
~~~~~~~~~~~~~~~~~~~

In the first cut VOUT lay on the track nearest the VSS rail and VIN on the
next, so MS's stripes ran down past three tracks to reach them, and VIN
coupled 4.5 fF onto VOUT. VOUT and VIN now take the two tracks nearest MS,
with GATE sharing VIN's track left of MS, and the coupling fell to 3.1 fF.

The via stacks down from the top plate and the bottom plate left small
Metal2 and Metal3 pads that failed the minimum area rules (M2.d and M3.d,
0.144 um2). Each stack now has a wider pad on those layers.

A 16-frame short bench took 210 s of CPU at tt, because the extracted
switch has one device for every finger (42 against 19) and three switches ran
in the deck. With 12 frames and no monitor a run takes about 105 s.

In the first cut of the pair the positive side's boost capacitor units were
placed at the negative side's positions, because the mirror was applied to the
drawn boxes but not to the units' placement. The two sides' units overlapped,
and LVS found one merged cap_cmim. The units are now placed through the same
mirror.

Each input's riser first stood at the centre stripe of MS and of the replica,
and the replica's came 0.33 um from the BOOST_LO riser, which the script's own
spacing check refused. Both risers now leave from the first stripe.

The first feedthrough bench took each plate's drift from a window with no step
before the two steps. The drift slows after the switches open (52, 35 and 26
uV in three windows at tt), which biased one side's difference by +0.0022% and
the other's by -0.0022% (0.0055 and 0.0010% at tt). A second run with the
inputs still now gives each window's drift, and both sides read 0.0032%.

In that bench SAMPLE first rose 0.8 ns after the supplies, and at
ss_1p08V_m20C the boost capacitor had not charged, so the plates sat at 0.095 V
instead of 0.54 V. SAMPLE now rises 24 ns after the supplies, as after the
lane's reset.

A first planted fault halved the positive replica's stripe length above the
row's centre line only. It took 0.25 fF from the replica, and the row read
about 0.026%, under its limit, so that slip would pass. The fault kept is the
stripes stopped at the centre line, which takes 0.50 fF.
