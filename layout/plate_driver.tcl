# Plate driver unit layout

# Device sizes as in the schematic: model, finger width and length in um, fingers
set sizes {
    M1 {nmos 0.75 0.13 1}
    M2 {pmos 1.5 0.13 1}
    M3 {nmos 3.0 0.13 1}
    M4 {pmos 8.0 0.13 1}
}

# Nets of each device: even stripes, gate, odd stripes
set nets {
    M1 {VSS IN MID}
    M2 {VDD IN MID}
    M3 {VSS MID OUT}
    M4 {VREF MID OUT}
}

# Two rows share the VSS rail. The inverter row is drawn upright with VDD on
# the top edge, and the last stage is mirrored below it with VREF on the bottom
# edge, so each well is a band across the whole cell and units abut in a row.
set rows {
    inverter {nmos M1 pmos M2 supply VDD lower MID gates IN upper MID flip 0}
    last {nmos M3 pmos M4 supply VREF lower OUT gates MID upper OUT flip 1}
}

# Grid, track pitch, rail height and cell half width in um
set grid 0.005
set pitch 0.42
set rail 0.48
set half 1.9

# Riser columns of MID and OUT
set mid_x -0.9
set out_x 0.9

drc off
snap internal
load plate_driver -force

# Draw boxes snapped to the grid
proc snapped {value} {
    set steps [expr {round(abs($value) / $::grid + 1e-6)}]
    return [expr {($value < 0 ? -$steps : $steps) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Draw vias with their metal enclosures
proc via1 {x y} {
    centred metal1 $x $y 0.26 0.29
    centred metal2 $x $y 0.29 0.2
    centred via1 $x $y 0.2 0.2
}

proc via2 {x y} {
    centred metal2 $x $y 0.29 0.2
    centred metal3 $x $y 0.2 0.29
    centred via2 $x $y 0.2 0.2
}

proc labelled {name layer x y} {
    set x [snapped $x]
    set y [snapped $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Map a row's local height to the cell
# Local heights count up from the VSS rail's lower edge. The VSS rail is centred
# at vss_y, and a flipped row grows downwards from it.
proc to_cell {row y} {
    if {[dict get $::rows $row flip]} {
        return [expr {$::vss_y + $::rail / 2.0 - $y}]
    }
    return [expr {$::vss_y - $::rail / 2.0 + $y}]
}

# Place a device with its gate contacts at gate_y, on the side given by up
# The kit's generator centres the device's outline, not its diffusion, so the
# diffusion sits 0.095 um from the origin, away from the gate contacts.
proc place {name x gate_y up} {
    lassign [dict get $::sizes $name] model width length fingers
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$model w $width l $length \
        nf $fingers guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 \
        topc $up botc [expr {1 - $up}]]
    set offset [expr {$width / 2.0 + 0.22}]
    if {$up} {
        set centre [expr {$gate_y - $offset}]
        set origin [expr {$centre + 0.095}]
    } else {
        set centre [expr {$gate_y + $offset}]
        set origin [expr {$centre - 0.095}]
    }
    box [snapped $x]um [snapped $origin]um [snapped $x]um [snapped $origin]um
    getcell $cell child 0 0
    identify $name
    set step [expr {$length + 0.38}]
    set stripes {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend stripes [expr {$x + ($index - $fingers / 2.0) * $step}]
    }
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gates [expr {$x + ($index + 0.5 - $fingers / 2.0) * $step}]
    }
    dict set ::devices $name [dict create gate_y $gate_y centre $centre stripes $stripes gates $gates]
}

# Connect a device's stripes to its rail or to its track
proc connect_stripes {name rail_y track_y} {
    lassign [dict get $::nets $name] even gate odd
    set device [dict get $::devices $name]
    set start [dict get $device centre]
    set index 0
    foreach x [dict get $device stripes] {
        if {$index % 2 == 0} {
            rect metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] $rail_y
        } else {
            set end [expr {$track_y + ($track_y < $start ? -0.145 : 0.145)}]
            rect metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] $end
            via1 $x $track_y
        }
        incr index
    }
}

# Join a device's gate contacts in metal1
proc gate_bar {name} {
    set gates [dict get $::devices $name gates]
    set gate_y [dict get $::devices $name gate_y]
    rect metal1 [expr {[lindex $gates 0] - 0.13}] [expr {$gate_y - 0.105}] \
        [expr {[lindex $gates end] + 0.13}] [expr {$gate_y + 0.105}]
}

# Stack one row in local heights: rail, lower track, NMOS, gate track, PMOS,
# upper track and supply rail, as in the comparator's rows
set layout [dict create]
foreach {row spec} $rows {
    lassign [dict get $sizes [dict get $spec nmos]] model width_n
    lassign [dict get $sizes [dict get $spec pmos]] model width_p
    set lower [expr {$rail + 0.37}]
    set gate_n [expr {$lower + 0.3 + $width_n + 0.22}]
    set gates [expr {$gate_n + 0.55}]
    set gate_p [expr {$gates + 0.55}]
    set upper [expr {$gate_p + 0.22 + $width_p + 0.3}]
    set supply [expr {$upper + 0.4 + $rail / 2.0}]
    set well [expr {$gate_p - 0.3}]
    set edge [expr {$supply + $rail / 2.0 + 0.3}]
    dict set layout $row [dict create lower $lower gate_n $gate_n gates $gates \
        gate_p $gate_p upper $upper supply $supply well $well edge $edge]
}

# Put the bottom of the cell at zero
set vss_y [expr {[dict get $layout last edge] - $rail / 2.0}]

# Place the devices, wire their stripes and gates
set devices [dict create]
foreach {row spec} $rows {
    set local [dict get $layout $row]
    set flip [dict get $spec flip]
    foreach key {lower gate_n gates gate_p upper supply well edge} {
        set $key [to_cell $row [dict get $local $key]]
    }
    dict set ::tracks $row [dict create lower $lower gates $gates upper $upper \
        supply $supply well $well edge $edge]
    set nmos [dict get $spec nmos]
    set pmos [dict get $spec pmos]
    place $nmos 0.0 $gate_n [expr {1 - $flip}]
    place $pmos 0.0 $gate_p $flip
    connect_stripes $nmos $vss_y $lower
    connect_stripes $pmos $supply $upper
    gate_bar $nmos
    gate_bar $pmos
    rect metal1 -0.13 $gate_n 0.13 $gate_p
    via1 0.0 $gates
}

# Draw the tracks from their vias to their risers or ports
proc track {y xs} {
    set start [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set end [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    rect metal2 $start [expr {$y - 0.1}] $end [expr {$y + 0.1}]
}

set port_left [expr {-$half + 0.2}]
set port_right [expr {$half - 0.2}]
track [dict get $tracks inverter gates] [list $port_left 0.0]
track [dict get $tracks inverter lower] [list $mid_x 0.255]
track [dict get $tracks inverter upper] [list $mid_x 0.255]
track [dict get $tracks last gates] [list $mid_x 0.0]
track [dict get $tracks last lower] [list 0.0 $out_x $port_right]
track [dict get $tracks last upper] [list -0.51 0.51 $out_x]

# Draw the metal3 risers of MID and OUT
proc riser {x ys} {
    foreach y $ys {
        via2 $x $y
    }
    rect metal3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
        [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
}

riser $mid_x [list [dict get $tracks inverter lower] [dict get $tracks inverter upper] \
    [dict get $tracks last gates]]
riser $out_x [list [dict get $tracks last lower] [dict get $tracks last upper]]

# Draw the rails with their ties, and the wells as bands across the cell
foreach {net tie contact y} [list VSS ptap ptapc $vss_y \
        VDD ntap ntapc [dict get $tracks inverter supply] \
        VREF ntap ntapc [dict get $tracks last supply]] {
    rect metal1 -$half [expr {$y - $rail / 2.0}] $half [expr {$y + $rail / 2.0}]
    rect $tie [expr {-$half + 0.3}] [expr {$y - 0.18}] [expr {$half - 0.3}] [expr {$y + 0.18}]
    rect $contact [expr {-$half + 0.4}] [expr {$y - 0.08}] [expr {$half - 0.4}] [expr {$y + 0.08}]
    labelled $net metal1 [expr {-$half + 0.2}] $y
}
foreach row {inverter last} {
    rect nwell -$half [dict get $tracks $row well] $half [dict get $tracks $row edge]
}

# Label the signal ports
labelled IN metal2 $port_left [dict get $tracks inverter gates]
labelled OUT metal2 $port_right [dict get $tracks last lower]

# Write the cell
set top [dict get $tracks inverter edge]
select top cell
puts "plate_driver: [format %.2f [expr {2 * $half}]] x [format %.2f $top] um"
file mkdir build/layout
gds write build/layout/plate_driver.gds
quit -noprompt
