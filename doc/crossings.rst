Crossings
=========

The CI corners are tt_1p20V_27C, ss_1p08V_m20C and ff_1p32V_85C. Slow and cold at low supply is therefore the CI corner ss_1p08V_m20C itself and needs no crossing of its own. The crossings below are the other combinations that the specification's ranges allow, run once outside CI with ``make crossings``:

=============================== ========== ======= ====== ============ ============
Crossing                        Devices    Supply  Temp   Resistors    Capacitors
=============================== ========== ======= ====== ============ ============
slow_hot                        ss         1.08 V  85 C   wcs          wcs
fast_hot                        ff         1.08 V  85 C   bcs          bcs
passives/ss_1p08V_m20C_bcs      ss         1.08 V  -20 C  bcs          bcs
passives/ff_1p32V_85C_wcs       ff         1.32 V  85 C   wcs          wcs
=============================== ========== ======= ====== ============ ============

The first two move the supply and temperature of a CI corner with ``signoff sim --at``. The passives crossings need corners of their own, so they live in crossings/passives.toml, which includes signoff/guibisar.toml and is kept outside signoff/ because CI runs every configuration there. Each crossing runs every block's shortest bench: the switch (sampler), the comparator (cmp_delay, cmp_noise and cmp_offset) and the lane (convert, which also runs at 200 MHz). Mismatch samples are left out, since the kit's mismatch models load only at the typical corner. ``scripts/crossings_table.py`` collects the figures and fails on any that is missing.

Every figure below comes from one ``make crossings CROSSING_JOBS=8`` on the schematic netlists with the extracted comparator and the kit models. Every row of signoff/guibisar.toml that these benches feed was met at every crossing (24 of 24), so no block needed a repair and no crossing became a row.

Switch (sampler)
----------------

======================= ======== =========== ============== ============
Crossing                SFDR     Pedestal    On-resistance  Largest
                        (dBc)    (mV)        (ohm)          device V
======================= ======== =========== ============== ============
slow_hot                91.5     10.2        93.9           1.182
fast_hot                101.8    13.9        78.8           1.172
ss, bcs passives        88.7     12.0        93.3           1.207
ff, wcs passives        92.9     15.3        54.6           1.439
limit                   62       20          100            1.5
======================= ======== =========== ============== ============

The pedestal and on-resistance limits are the architecture's, and the device-voltage limit is the kit's for sg13_lv devices.

Comparator
----------

======================= =========== =========== ===========
Crossing                Delay at    Noise       Offset shift
                        1 mV (ns)   (LSB)       (mV)
======================= =========== =========== ===========
slow_hot                1.480       0.227       0.063
fast_hot                1.029       0.262       0.094
ss, bcs passives        1.583       0.163       0.031
ff, wcs passives        0.826       0.250       0.031
limit                   1.8         0.35
======================= =========== =========== ===========

The offset shift here is the nominal circuit's, which is symmetric but for its layout. Its spread under mismatch is judged only at the typical corner. Slow devices with bcs capacitors are the slowest crossing, 1.58 ns against 1.62 ns at the CI corner ss_1p08V_m20C.

Lane (convert)
--------------

======================= ====== ============= ======== ============ ============
Crossing                Clock  Good frames   Largest  Gain         Lowest top
                                             error    (codes/LSB)  plate (V)
======================= ====== ============= ======== ============ ============
slow_hot                150    16            0.29     1.022        0.095
slow_hot                200    16            0.57     1.022        0.095
fast_hot                150    16            0.27     1.027        0.100
fast_hot                200    16            0.27     1.027        0.100
ss, bcs passives        150    16            0.27     1.027        0.086
ss, bcs passives        200    16            0.27     1.027        0.086
ff, wcs passives        150    16            0.29     1.022        0.090
ff, wcs passives        200    16            0.29     1.022        0.090
======================= ====== ============= ======== ============ ============

The highest top plate was 0.974 V at every crossing. The lowest falls below the architecture's 0.1 V during the 256-unit raise, as it does at the CI corners, and the lane notes describe that open point.
