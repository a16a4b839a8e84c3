# Bootstrapped switch pair layout

# Device sizes as in the schematic: model, total width and length in um, fingers
set sizes {
    MS   {nmos 7.5 0.13 4}
    REP  {nmos 7.5 0.13 4}
    MB   {nmos 2.0 0.13 1}
    MR   {nmos 6.0 0.13 3}
    MC   {pmos 2.0 0.13 1}
    MP   {pmos 6.0 0.13 3}
    MX   {pmos 1.0 0.13 1}
    MXG  {nmos 1.0 0.13 1}
    MXS  {nmos 1.0 0.13 1}
    MT   {nmos 4.0 0.13 2}
    MD   {nmos 8.0 0.13 4}
    MDP  {pmos 1.0 0.13 1}
    MIP  {pmos 2.0 0.13 1}
    MIN  {nmos 1.0 0.13 1}
    MU   {nmos 8.0 0.13 4}
    MV   {nmos 8.0 0.13 4}
    MLP1 {pmos 1.0 0.13 1}
    MLN1 {nmos 1.0 0.13 1}
    MLP2 {pmos 1.0 0.13 1}
    MLN2 {nmos 1.0 0.13 1}
}

# Boost capacitor units, their cap_cmim side in um, and the grid they sit in
set cap_units 4
set cap_side 13.47
set cap_columns 2

# Nets of each device: even stripes, gate, odd stripes, counted from the left.
# MS has VOUT on its odd stripes, the inner diffusions, and VIN on the outer ones.
# REP is MS's stripe pattern in metal alone, with the other side's input (VINX) in place of VIN.
set nets {
    MS  {VIN GATE VOUT}           MB  {VIN GATE BOOST_LO}
    REP {VINX - VOUT}
    MC  {BOOST_HI GATE VDD}       MP  {BOOST_HI PASS_G GATE}
    MV  {CASCODE VDD GATE}        MT  {CASCODE BOOST_HI GATE}
    MXG {BOOST_LO GATE PASS_G}    MXS {BOOST_LO SAMPLE PASS_G}
    MX  {VDD SAMPLE PASS_G}
    MIN {VSS SAMPLE SAMPLE_B}     MIP {VDD SAMPLE SAMPLE_B}
    MLN1 {VSS SAMPLE_B DELAY}     MLP1 {VDD SAMPLE_B DELAY}
    MLN2 {VSS DELAY LO_RESET}     MLP2 {VDD DELAY LO_RESET}
    MR  {VSS LO_RESET BOOST_LO}
    MD  {VSS SAMPLE_B DISCHARGE}  MDP {VDD SAMPLE_B DISCHARGE}
    MU  {DISCHARGE VDD CASCODE}
}

# Rows from the bottom: NMOS and PMOS columns ("-" leaves a column empty), the
# net of the rail above the PMOS, and the tracks below the NMOS, between the
# rows and above the PMOS. Nets joined by "/" share a track side by side.
# The boost row's N-well and rail are on BOOST_HI, which carries the bulk of
# MC and MP. GATE keeps clear of the VSS rail, and VOUT and VIN lie next to MS
# to keep its stripes short.
set rows {
    boost {
        well BOOST_HI
        nmos {MV MT REP MS MB MXG}
        pmos {-  -  -   MP MC -}
        lower {CASCODE BOOST_LO PASS_G GATE/VINX/VIN VOUT}
        gates {GATE VDD BOOST_HI PASS_G}
        upper {GATE VDD}
    }
    logic {
        well VDD
        nmos {MIN MLN1 MLN2 MR MD MU MXS}
        pmos {MIP MLP1 MLP2 -  MDP - MX}
        lower {SAMPLE_B DELAY LO_RESET BOOST_LO DISCHARGE CASCODE PASS_G}
        gates {SAMPLE SAMPLE_B DELAY LO_RESET VDD}
        upper {SAMPLE_B DELAY LO_RESET DISCHARGE PASS_G}
    }
}

# Grid, track pitch, column gap and rail height in um
set grid 0.005
set pitch 0.42
set gap 0.9
set rail 0.48

# Replicas drawn without a device, and the channel between the two switches in um
set replicas {REP}
set channel 2.4

drc off
snap internal
load bootstrap -force

# Draw boxes snapped to the grid
proc snapped {value} {
    set steps [expr {round(abs($value) / $::grid + 1e-6)}]
    return [expr {($value < 0 ? -$steps : $steps) * $::grid}]
}

# Mirror the positive switch about the channel's centre line
set mirror 0
set axis [expr {-1.2 - $channel / 2.0}]
proc tx {x} {
    if {$::mirror} {
        return [expr {2.0 * $::axis - $x}]
    }
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [tx $x1]
    set x2 [tx $x2]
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
# Via1 joins a vertical metal1 to a horizontal metal2, and via2 that to a vertical metal3.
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

proc via3 {x y} {
    centred metal3 $x $y 0.29 0.29
    centred metal4 $x $y 0.4 0.4
    centred via3 $x $y 0.2 0.2
}

proc via4 {x y} {
    centred metal4 $x $y 0.4 0.4
    centred metal5 $x $y 0.29 0.29
    centred via4 $x $y 0.2 0.2
}

proc labelled {name layer x y} {
    set x [snapped [tx $x]]
    set y [snapped $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Find a device's finger width, length and finger count
proc drawn_size {name} {
    lassign [dict get $::sizes $name] model width length fingers
    return [list $model [snapped [expr {double($width) / $fingers}]] $length $fingers]
}

# Find the gate contact and stripe positions as the kit's generator draws them
proc pad_offset {width length} {
    set offset [expr {$width / 2.0 + 0.22}]
    if {$width < 0.3 - 1e-6 && $length < 0.3 - 1e-6} {
        set offset [expr {$offset + (0.3 - $width) / 2.0}]
    }
    return $offset
}

proc stripe_pitch {width length} {
    if {$width < 0.3 - 1e-6} {
        return [expr {$length + 0.44}]
    }
    return [expr {$length + 0.38}]
}

proc half_width {name} {
    lassign [drawn_size $name] model width length fingers
    return [expr {$fingers * [stripe_pitch $width $length] / 2.0 + 0.15}]
}

# Place a device with its gate contacts at gate_y, above an NMOS and below a PMOS
proc place {name x gate_y} {
    lassign [drawn_size $name] model width length fingers
    set top [expr {$model eq "nmos"}]
    set offset [pad_offset $width $length]
    # the generator centres the device's outline, not its diffusion
    set skew [expr {($offset + 0.15 - $width / 2.0 - 0.18) / 2.0}]
    if {$top} {
        set centre [expr {$gate_y - $offset}]
        set origin [expr {$centre + $skew}]
    } else {
        set centre [expr {$gate_y + $offset}]
        set origin [expr {$centre - $skew}]
    }
    set step [stripe_pitch $width $length]
    if {$name in $::replicas} {
        # stripes where the device's contacts would be, with no diffusion or gate
        set reach [expr {$width / 2.0 - 0.07}]
        for {set index 0} {$index <= $fingers} {incr index} {
            set stripe [expr {$x + ($index - $fingers / 2.0) * $step}]
            rect metal1 [expr {$stripe - 0.13}] [expr {$centre - $reach}] [expr {$stripe + 0.13}] [expr {$centre + $reach}]
        }
    } else {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$model w $width l $length \
            nf $fingers guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 \
            topc $top botc [expr {1 - $top}]]
        box [snapped [tx $x]]um [snapped $origin]um [snapped [tx $x]]um [snapped $origin]um
        getcell $cell child 0 0
        identify ${name}_$::side
    }
    set stripes {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend stripes [expr {$x + ($index - $fingers / 2.0) * $step}]
    }
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gates [expr {$x + ($index + 0.5 - $fingers / 2.0) * $step}]
    }
    dict set ::devices $name [dict create model $model x $x gate_y $gate_y \
        centre $centre width $width stripes $stripes gates $gates]
}

# Record the vias on each track, which set its extent
proc track_y {row channel net} {
    return [dict get $::tracks $row $channel $net]
}

proc on_track {row channel net x} {
    dict lappend ::reach [list $row $channel $net] $x
}

# Connect a device's stripes to the rail or to their tracks
proc connect_stripes {row name} {
    set device [dict get $::devices $name]
    lassign [dict get $::nets $name] even gate odd
    set nmos [expr {[dict get $device model] eq "nmos"}]
    set start [dict get $device centre]
    if {$nmos} {
        set channel lower
        set supply VSS
        set rail_y [dict get $::rails $row bottom]
    } else {
        set channel upper
        set supply [dict get $::rows $row well]
        set rail_y [dict get $::rails $row upper]
    }
    set index 0
    foreach x [dict get $device stripes] {
        set net [expr {$index % 2 ? $odd : $even}]
        incr index
        if {$net eq $supply} {
            rect metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] $rail_y
            continue
        }
        set y [track_y $row $channel $net]
        set end [expr {$nmos ? $y - 0.145 : $y + 0.145}]
        rect metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] $end
        via1 $x $y
        on_track $row $channel $net $x
    }
}

# Join a device's gate contacts in metal1
proc gate_bar {name} {
    set gates [dict get $::devices $name gates]
    set gate_y [dict get $::devices $name gate_y]
    rect metal1 [expr {[lindex $gates 0] - 0.13}] [expr {$gate_y - 0.105}] \
        [expr {[lindex $gates end] + 0.13}] [expr {$gate_y + 0.105}]
}

# Connect a device's gates to their track, and to the partner across the channel
proc connect_gate {row name {partner ""}} {
    set device [dict get $::devices $name]
    set net [lindex [dict get $::nets $name] 1]
    set gate_y [dict get $device gate_y]
    gate_bar $name
    set x [dict get $device x]
    set y [track_y $row gates $net]
    if {$partner ne ""} {
        gate_bar $partner
        set other [dict get $::devices $partner gate_y]
        rect metal1 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] $other
    } elseif {[dict get $device model] eq "nmos"} {
        rect metal1 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] [expr {$y + 0.145}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] $gate_y
    }
    via1 $x $y
    on_track $row gates $net $x
}

# Draw a metal3 riser through the listed tracks
proc riser {net x stops {extra {}}} {
    set ys $extra
    foreach stop $stops {
        lassign $stop row channel
        set y [track_y $row $channel $net]
        via2 $x $y
        on_track $row $channel $net $x
        lappend ys $y
    }
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    rect metal3 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    lappend ::risers [list $net $x $bottom $top]
}

# Stack the tracks of a channel from y upwards
proc stack_tracks {row channel list y} {
    foreach track $list {
        foreach net [split $track /] {
            dict set ::tracks $row $channel $net [snapped $y]
        }
        set y [expr {$y + $::pitch}]
    }
    return $y
}

# Name a net as the schematic does, on this side's switch
proc port_name {net} {
    switch -- $net {
        VIN {return VIN$::side}
        VINX {return VIN$::other}
        VOUT {return TOP$::side}
        SAMPLE - VDD - VSS {return $net}
    }
    return ${net}_$::side
}

# Draw the negative switch as it stands and the positive one mirrored left of it
# The input buses below the cell are drawn once both switches are placed.
set bus_a -0.55
set bus_b [expr {$bus_a - $pitch}]
set inputs [dict create]
foreach {side mirror other} {N 0 P P 1 N} {

# Place the rows
set devices [dict create]
set column_x [dict create]
set column_w [dict create]
set tracks [dict create]
set rails [dict create]
set reach [dict create]
set risers {}
set base 0.0
set widest 0.0
foreach {row spec} $rows {
    set widths {}
    foreach n [dict get $spec nmos] p [dict get $spec pmos] {
        set width 0.0
        foreach name [list $n $p] {
            if {$name ne "-"} {
                set width [expr {max($width, 2 * [half_width $name])}]
            }
        }
        lappend widths $width
    }
    set x 0.0
    set columns {}
    foreach width $widths {
        lappend columns [snapped [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $gap}]
    }
    set widest [expr {max($widest, $x - $gap)}]
    dict set column_x $row $columns
    dict set column_w $row $widths

    # stack the rail, lower tracks, NMOS, gate tracks, PMOS, upper tracks and rail
    dict set rails $row bottom [expr {$base + $rail / 2.0}]
    set y [stack_tracks $row lower [dict get $spec lower] [expr {$base + $rail + 0.37}]]
    set reach_n 0.0
    foreach name [dict get $spec nmos] {
        lassign [drawn_size $name] model width length fingers
        set reach_n [expr {max($reach_n, [pad_offset $width $length] + $width / 2.0)}]
    }
    set gate_n [snapped [expr {$y - $pitch + 0.3 + $reach_n}]]
    set y [stack_tracks $row gates [dict get $spec gates] [expr {$gate_n + 0.55}]]
    set gate_p [snapped [expr {$y - $pitch + 0.55}]]
    set reach_p 0.0
    foreach name [dict get $spec pmos] {
        if {$name eq "-"} continue
        lassign [drawn_size $name] model width length fingers
        set reach_p [expr {max($reach_p, [pad_offset $width $length] + $width / 2.0)}]
    }
    set y [stack_tracks $row upper [dict get $spec upper] [expr {$gate_p + $reach_p + 0.3}]]
    set upper_bottom [expr {$y - $pitch + 0.4}]
    dict set rails $row upper [expr {$upper_bottom + $rail / 2.0}]
    dict set rails $row well [expr {$gate_p - 0.3}]
    dict set rails $row top [expr {$upper_bottom + $rail}]

    foreach n [dict get $spec nmos] p [dict get $spec pmos] x $columns {
        place $n $x $gate_n
        if {$p ne "-"} {
            place $p $x $gate_p
        }
    }
    set base [expr {$upper_bottom + $rail + 0.3 + 0.6}]
}
set device_top [expr {$base - 0.6}]

# Find the x of a riser in the space right of a column, or at an offset from it
proc between {row column {offset 0.0}} {
    set x [lindex [dict get $::column_x $row] $column]
    set width [lindex [dict get $::column_w $row] $column]
    return [snapped [expr {$x + $width / 2.0 + $::gap / 2.0 + $offset}]]
}

# Wire every device to its rail and tracks
foreach {row spec} $rows {
    foreach n [dict get $spec nmos] p [dict get $spec pmos] {
        connect_stripes $row $n
        if {$n in $replicas} {
            continue
        }
        if {$p eq "-"} {
            connect_gate $row $n
            continue
        }
        connect_stripes $row $p
        if {[lindex [dict get $nets $n] 1] eq [lindex [dict get $nets $p] 1]} {
            connect_gate $row $n $p
        } else {
            connect_gate $row $n
            connect_gate $row $p
        }
    }
}

# Find the cell edges and the supply straps
set edge_left -1.2
set edge_right [snapped [expr {$widest + 1.2}]]
set vss_x -0.6
set vdd_x [snapped [expr {$widest + 0.6}]]

# Draw the risers between channels and rows
# GATE rises beside the replica, from MT's and MV's drains to MP's drain.
riser GATE [between boost 1] {{boost lower} {boost gates} {boost upper}}
riser PASS_G [between logic 5] {{boost lower} {boost gates} {logic lower} {logic upper}}
riser CASCODE [between logic 4 -0.45] {{boost lower} {logic lower}}
riser BOOST_LO [between logic 3 -0.45] {{boost lower} {logic lower}}
set logic_all {{logic lower} {logic gates} {logic upper}}
riser SAMPLE_B [between logic 0] $logic_all
riser DELAY [between logic 1] $logic_all
riser LO_RESET [between logic 2] $logic_all
riser DISCHARGE [between logic 4] {{logic lower} {logic upper}}

# Take MT's gate to the BOOST_HI rail
set boost_rail [dict get $rails boost upper]
set x [between boost 0]
riser BOOST_HI $x {{boost gates}} [list $boost_rail]
via1 $x $boost_rail
via2 $x $boost_rail
centred metal2 $x $boost_rail 0.8 0.2

# Draw the rails with their ties, and the straps that join them
foreach {row spec} $rows {
    foreach level {bottom upper} tie {ptap ntap} contact {ptapc ntapc} {
        set y [dict get $rails $row $level]
        rect metal1 $edge_left [expr {$y - $rail / 2.0}] $edge_right [expr {$y + $rail / 2.0}]
        rect $tie [expr {$edge_left + 0.3}] [expr {$y - 0.18}] [expr {$edge_right - 0.3}] [expr {$y + 0.18}]
        rect $contact [expr {$edge_left + 0.4}] [expr {$y - 0.08}] [expr {$edge_right - 0.4}] [expr {$y + 0.08}]
    }
    rect nwell $edge_left [dict get $rails $row well] $edge_right [expr {[dict get $rails $row top] + 0.3}]
    set y [dict get $rails $row bottom]
    via1 $vss_x $y
    via2 $vss_x $y
    centred metal2 $vss_x $y 0.8 0.2
}
set vdd_rail [dict get $rails logic upper]
via1 $vdd_x $vdd_rail
via2 $vdd_x $vdd_rail
centred metal2 $vdd_x $vdd_rail 0.8 0.2
rect metal3 [expr {$vss_x - 0.15}] [expr {[dict get $rails boost bottom] - 0.2}] \
    [expr {$vss_x + 0.15}] [expr {[dict get $rails logic bottom] + 0.2}]

# Tie the VDD gate and source tracks to the VDD strap
set vdd_low $vdd_rail
foreach key {{boost gates} {boost upper} {logic gates}} {
    lassign $key row channel
    set y [track_y $row $channel VDD]
    via2 $vdd_x $y
    on_track $row $channel VDD $vdd_x
    set vdd_low [expr {min($vdd_low, $y)}]
}
rect metal3 [expr {$vdd_x - 0.15}] [expr {$vdd_low - 0.2}] [expr {$vdd_x + 0.15}] [expr {$vdd_rail + 0.2}]

# Place the boost capacitor units right of the devices, on one Metal5 bottom plate
# The generator rounds the side up to an even number of grid steps.
set mim [expr {ceil($cap_side / 0.01 - 1e-6) * 0.01}]
set cap_step [expr {$mim + 0.6}]
set cap_rows [expr {int(ceil(double($cap_units) / $cap_columns))}]
set plate_left [snapped [expr {$edge_right + 1.6}]]
set landing 1.0
set cap_left [expr {$plate_left + $landing + 0.6}]
set cap_bottom [dict get $rails boost bottom]
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side \
    wmin 1.14 lmin 1.14 cap_surround 0 doports 0]
for {set unit 0} {$unit < $cap_units} {incr unit} {
    set x [snapped [tx [expr {$cap_left + $mim / 2.0 + ($unit % $cap_columns) * $cap_step}]]]
    set y [snapped [expr {$cap_bottom + $mim / 2.0 + ($unit / $cap_columns) * $cap_step}]]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cap_cell child 0 0
    identify CB${unit}_$side
}
set cap_right [expr {$cap_left + $cap_columns * $cap_step - 0.6}]
set cap_top [expr {$cap_bottom + $cap_rows * $cap_step - 0.6}]
rect metal5 $plate_left [expr {$cap_bottom - 0.6}] [expr {$cap_right + 0.6}] [expr {$cap_top + 0.6}]
rect metal6 [expr {$cap_left - 0.25}] [expr {$cap_bottom - 0.25}] [expr {$cap_right + 0.25}] [expr {$cap_top + 0.25}]

# Take the bottom plate to the BOOST_LO track through a stack on the plate's left landing
set y [track_y boost lower BOOST_LO]
set x [snapped [expr {$plate_left + $landing / 2.0}]]
via2 $x $y
via3 $x $y
via4 $x $y
centred metal3 $x $y 0.4 0.4
on_track boost lower BOOST_LO $x

# Take the top plate down to the BOOST_HI rail through a Metal5 island left of the plate
set island_x [snapped [expr {$plate_left - 1.0}]]
set y $boost_rail
rect metal1 $edge_right [expr {$y - $rail / 2.0}] [expr {$island_x + 0.3}] [expr {$y + $rail / 2.0}]
via1 $island_x $y
via2 $island_x $y
via3 $island_x $y
via4 $island_x $y
centred metal2 $island_x $y 0.8 0.2
centred metal3 $island_x $y 0.4 0.4
centred metal5 $island_x $y 0.62 0.62
centred via5 $island_x $y 0.62 0.62
rect metal6 [expr {$island_x - 0.82}] [expr {$y - 0.82}] [expr {$cap_left}] [expr {$y + 0.82}]

# Take MS's input and the replica's down to the buses from their first stripes, VINP's bus the upper one
# VINN's risers cross VINP's bus, which is where the two inputs cross.
foreach name {MS REP} net {VIN VINX} {
    set x [lindex [dict get $devices $name stripes] 0]
    set bus [expr {[port_name $net] eq "VINP" ? $bus_a : $bus_b}]
    riser $net $x {{boost lower}} [list $bus]
    via2 $x $bus
    dict lappend inputs [port_name $net] [tx $x]
}

# Draw the tracks
set spans {}
dict for {key xs} $reach {
    lassign $key row channel net
    set y [track_y $row $channel $net]
    set start [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set end [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    set short [expr {max(0.0, 0.8 - ($end - $start)) / 2.0}]
    set start [expr {$start - $short}]
    set end [expr {$end + $short}]
    rect metal2 $start [expr {$y - 0.1}] $end [expr {$y + 0.1}]
    lappend spans [list $net $y $start $end]
}

# Check the metal2 spacing between nets that share a track
foreach one $spans {
    foreach other $spans {
        lassign $one net y start end
        lassign $other net2 y2 start2 end2
        if {$net ne $net2 && abs($y - $y2) < 0.41 && $start < $end2 + 0.21 && $start2 < $end + 0.21} {
            error "tracks $net and $net2 are too close"
        }
    }
}

# Label the ports and the nets the sampler bench probes
proc label_track {name row channel} {
    set xs [dict get $::reach [list $row $channel $name]]
    labelled [port_name $name] metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.12}] [track_y $row $channel $name]
}
label_track VIN boost lower
label_track VOUT boost lower
label_track SAMPLE logic gates
label_track GATE boost gates
label_track PASS_G boost gates
label_track CASCODE boost lower
label_track BOOST_LO boost lower
label_track SAMPLE_B logic lower
label_track DELAY logic lower
label_track LO_RESET logic lower
label_track DISCHARGE logic lower
labelled [port_name BOOST_HI] metal1 [expr {$edge_left + 0.2}] $boost_rail
labelled VSS metal1 [expr {$edge_left + 0.2}] [dict get $rails boost bottom]
labelled VDD metal1 [expr {$edge_left + 0.2}] $vdd_rail

# Check the metal3 spacing between risers
foreach one $risers {
    foreach other $risers {
        lassign $one net x bottom top
        lassign $other net2 x2 bottom2 top2
        if {$net ne $net2 && abs($x - $x2) < 0.41 && $bottom < $top2 + 0.21 && $bottom2 < $top + 0.21} {
            error "risers $net and $net2 are too close"
        }
    }
}

}
set mirror 0

# Join the supply rails and SAMPLE across the channel
set left [expr {2.0 * $axis - $edge_left}]
foreach y [list [dict get $rails boost bottom] [dict get $rails logic bottom] $vdd_rail] {
    rect metal1 $left [expr {$y - $rail / 2.0}] $edge_left [expr {$y + $rail / 2.0}]
}
set y [track_y logic gates SAMPLE]
set start [expr {[tcl::mathfunc::min {*}[dict get $reach [list logic gates SAMPLE]]] - 0.145}]
rect metal2 [expr {2.0 * $axis - $start}] [expr {$y - 0.1}] $start [expr {$y + 0.1}]

# Draw the input buses and label them at the channel's centre line
foreach net {VINP VINN} y [list $bus_a $bus_b] {
    set xs [dict get $inputs $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.1}]
    labelled $net metal2 $axis $y
}

# Write the cell
set cell_right [expr {$cap_right + 0.6}]
set cell_bottom [expr {min(0.0, $cap_bottom - 0.6, $bus_b - 0.3)}]
set cell_top [expr {max($device_top, $cap_top + 0.6)}]
select top cell
puts "bootstrap: [format %.2f [expr {2.0 * ($cell_right - $axis)}]] x [format %.2f [expr {$cell_top - $cell_bottom}]] um"
file mkdir build/layout
gds write build/layout/bootstrap.gds
quit -noprompt