# Comparator layout

# Device sizes as in the schematic: model, total width and length in um, fingers
set sizes {
    M26 {pmos 0.84 0.13 1}
    M27 {nmos 0.55 0.13 1}
    M20 {pmos 0.84 0.13 1}
    M40 {pmos 0.84 0.13 1}
    M41 {nmos 0.55 0.13 1}
    M21 {nmos 0.55 0.13 1}
    M42 {pmos 0.84 0.13 1}
    M43 {nmos 0.55 0.13 1}
    M44 {pmos 0.84 0.13 1}
    M45 {pmos 0.84 0.13 1}
    M46 {nmos 0.55 0.13 1}
    M47 {nmos 0.55 0.13 1}
    M22 {pmos 4.0 0.13 2}
    M23 {pmos 4.0 0.13 2}
    M24 {nmos 1.5 0.13 1}
    M25 {nmos 1.5 0.13 1}
    M0  {nmos 2.5 0.13 1}
    M1  {nmos 10.0 0.35 4}
    M2  {nmos 10.0 0.35 4}
    M3  {nmos 4.0 0.4 2}
    M4  {nmos 4.0 0.4 2}
    M5  {pmos 2.0 0.3 1}
    M6  {pmos 2.0 0.3 1}
    M7  {pmos 0.3 0.13 1}
    M8  {pmos 0.3 0.13 1}
    M9  {pmos 0.3 0.13 1}
    M10 {pmos 0.3 0.13 1}
    M30 {pmos 0.6 0.13 1}
    M31 {nmos 0.2 0.13 1}
    M32 {pmos 1.6 0.13 1}
    M33 {nmos 1.0 0.13 1}
    M34 {pmos 0.6 0.13 1}
    M35 {nmos 0.2 0.13 1}
    M36 {pmos 1.6 0.13 1}
    M37 {nmos 1.0 0.13 1}
    M11 {pmos 2.0 0.13 1}
    M12 {pmos 2.0 0.13 1}
    M13 {nmos 2.0 0.13 1}
    M14 {nmos 2.0 0.13 1}
    M15 {pmos 2.0 0.13 1}
    M16 {pmos 2.0 0.13 1}
    M17 {nmos 2.0 0.13 1}
    M18 {nmos 2.0 0.13 1}
}

# Integration capacitors on each of DP and DN, and their cap_cmim side in um
set cap_units 8
set cap_side 1.145

# Nets of each drawn device: even stripes, gate, odd stripes, with the stripes
# counted from the end away from the centre line. The input pair is drawn as
# halves A and B of M1 and M2, with dummies DL and DR. The drains of M1 and M2
# face each other, so that DP and DN have like neighbours, and a half with an
# even number of fingers has its drain between its own gates instead.
set nets {
    M26 {CLKB CLK VDD}      M27 {CLKB CLK VSS}
    M20 {VDD EN ENP1}       M21 {VSS EN ENN1}
    M45 {ENP2 CLK ENB}      M41 {ENN1 CLK ENB}
    M42 {VDD ENB ENL}       M43 {VSS ENB ENL}
    M0  {VSS CLK_EVAL TAIL}
    M44 {ENP2 ENL VDD}      M47 {ENN2 ENL VSS}
    M40 {ENB CLKB ENP1}     M46 {ENB CLKB ENN2}
    M23 {CLK_EVAL CLK CKN1} M24 {VSS CLK CLK_EVAL}
    M22 {VDD ENB CKN1}      M25 {CLK_EVAL ENB VSS}
    M1A {TAIL INP DP}       M1B {TAIL INP DP}
    M2A {DN INN TAIL}       M2B {DN INN TAIL}
    DL  {VSS VSS VSS}       DR  {VSS VSS VSS}
    M3  {XP XN DP}          M4  {XN XP DN}
    M5  {XP XN VDD}         M6  {XN XP VDD}
    M9  {XP CLK_EVAL VDD}   M10 {XN CLK_EVAL VDD}
    M7  {DP CLK_EVAL VDD}   M8  {DN CLK_EVAL VDD}
    M30 {XPB XP VDD}        M34 {XNB XN VDD}
    M31 {XPB XP VSS}        M35 {XNB XN VSS}
    M32 {VDD XPB SETN}      M36 {VDD XNB RSTN}
    M33 {VSS XPB SETN}      M37 {VSS XNB RSTN}
    M11 {Q SETN VDD}        M15 {QB RSTN VDD}
    M12 {VDD QB Q}          M16 {VDD Q QB}
    M13 {SQ SETN Q}         M17 {SQB RSTN QB}
    M14 {VSS QB SQ}         M18 {VSS Q SQB}
}

# Rows from the bottom: NMOS and PMOS columns ("-" leaves a column empty), then
# the tracks below the NMOS, between the rows and above the PMOS. Nets joined
# by "/" share a track side by side, a suffix names a second track of a net,
# and "-" leaves a track empty. A row is centred on its centre device, if any.
# In the core, XP and XN lie between VSS shields, two pitches from each other and
# from the shields, so that neither couples to CLK_EVAL or to the inputs.
set rows {
    clock {
        centre M0
        nmos {M27 M21 M41 M43 M0 M47 M46 M24 M25}
        pmos {M26 M20 M45 M42 - M44 M40 M23 M22}
        lower {CLKB/CLK_EVAL ENN1/ENN2 ENB ENL TAIL}
        gates {CLK EN/ENL CLKB ENB CLK_EVAL}
        upper {CLKB/CKN1 ENP1 ENB ENL ENP2 CLK_EVAL}
    }
    core {
        nmos {M3 DL M1A M2A M2B M1B DR M4}
        pmos {M5 - M9 M7 M8 M10 - M6}
        lower {XP/XN TAIL - DP DN - TAIL_2}
        gates {VSS INP INN VSS_2 - XN - XP - VSS_3 CLK_EVAL}
        upper {DP/DN - XP/XN}
    }
    output {
        nmos {M31 M33 M13 M14 M18 M17 M37 M35}
        pmos {M30 M32 M11 M12 M16 M15 M36 M34}
        lower {XPB/XNB SETN/RSTN SQ/SQB Q/QB}
        gates {XP/XN XPB/XNB SETN/RSTN QB Q}
        upper {XPB/XNB SETN/RSTN Q/QB}
    }
}

# Grid, track pitch, column gap and rail height in um
set grid 0.005
set pitch 0.42
set gap 0.34
set rail 0.48

drc off
snap internal
load comparator -force

# Draw boxes snapped to the grid
# Values are rounded alike on both sides of zero, to keep mirrored shapes mirrored.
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
    set x [snapped $x]
    set y [snapped $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Find the drawn size of a device
# Each input pair half has half the width in half the fingers (or one), and a
# dummy is one finger of a half.
proc drawn_size {name} {
    set base $name
    if {$name in {DL DR}} {
        set base M1
    } elseif {[regexp {^(M[0-9]+)[AB]$} $name -> stem]} {
        set base $stem
    }
    lassign [dict get $::sizes $base] model width length fingers
    if {$base eq $name} {
        return [list $model [snapped [expr {double($width) / $fingers}]] $length $fingers]
    }
    set half [expr {max(1, $fingers / 2)}]
    set finger [snapped [expr {$width / 2.0 / $half}]]
    if {$name in {DL DR}} {
        set half 1
    }
    return [list $model $finger $length $half]
}

# Find the gate contact and stripe positions as the kit's generator draws them
# (a narrow device with a short gate has its gate contact moved out)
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
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$model w $width l $length \
        nf $fingers guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 \
        topc $top botc [expr {1 - $top}]]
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
    box [snapped $x]um [snapped $origin]um [snapped $x]um [snapped $origin]um
    getcell $cell child 0 0
    identify $name
    set step [stripe_pitch $width $length]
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

# Extend matched nets to the farther of their two tracks
# DP and DN lie on tracks of different heights, so the stripes and risers of both
# run to the farther one to keep the metal on either side equal.
set matched {DP DN DN DP}

proc farthest {row channel net y nmos} {
    if {![dict exists $::matched $net]} {
        return $y
    }
    set other [track_y $row $channel [dict get $::matched $net]]
    return [expr {$nmos ? min($y, $other) : max($y, $other)}]
}

# Connect a device's stripes to the rail or to their tracks
proc connect_stripes {row name} {
    set device [dict get $::devices $name]
    lassign [dict get $::nets $name] even gate odd
    set stripes [dict get $device stripes]
    if {[regexp {^M[12][AB]$} $name] && [llength $stripes] % 2 && $even ne "TAIL"} {
        lassign [list $odd $even] even odd
    }
    if {[dict get $device x] > 0} {
        set stripes [lreverse $stripes]
    }
    set nmos [expr {[dict get $device model] eq "nmos"}]
    set start [dict get $device centre]
    set index 0
    foreach x $stripes {
        set net [expr {$index % 2 ? $odd : $even}]
        incr index
        if {$nmos} {
            set channel lower
            set supply VSS
            set rail_y [dict get $::rails $row VSS]
        } else {
            set channel upper
            set supply VDD
            set rail_y [dict get $::rails $row VDD]
        }
        if {$net eq $supply} {
            rect metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] $rail_y
            continue
        }
        set y [track_y $row $channel $net]
        set far [farthest $row $channel $net $y $nmos]
        set end [expr {$nmos ? $far - 0.145 : $far + 0.145}]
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
        lassign $stop row channel track
        if {$track eq ""} {
            set track $net
        }
        set y [track_y $row $channel $track]
        via2 $x $y
        on_track $row $channel $track $x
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

# Place the rows
set devices [dict create]
set column_x [dict create]
set column_w [dict create]
set tracks [dict create]
set rails [dict create]
set reach [dict create]
set risers {}
set base 0.0
foreach {row spec} $rows {
    set nmos [dict get $spec nmos]
    set pmos [dict get $spec pmos]

    # find column widths and centres
    set widths {}
    foreach n $nmos p $pmos {
        set width 0.0
        foreach name [list $n $p] {
            if {$name ne "-"} {
                set width [expr {max($width, 2 * [half_width $name])}]
            }
        }
        lappend widths $width
    }
    set total [expr {[::tcl::mathop::+ 0.0 {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {-$total / 2.0}]
    set columns {}
    foreach width $widths {
        lappend columns [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    # centre the tail device under the input pair, where TAIL rises
    set shift 0.0
    if {[dict exists $spec centre]} {
        set shift [lindex $columns [lsearch $nmos [dict get $spec centre]]]
    }
    set columns [lmap x $columns {snapped [expr {$x - $shift}]}]
    dict set ::column_x $row $columns
    dict set ::column_w $row $widths

    # stack the rail, lower tracks, NMOS, gate tracks, PMOS, upper tracks and rail
    dict set rails $row VSS [expr {$base + $rail / 2.0}]
    set y [stack_tracks $row lower [dict get $spec lower] [expr {$base + $rail + 0.37}]]
    set reach_n 0.0
    foreach name $nmos {
        lassign [drawn_size $name] model width length fingers
        set reach_n [expr {max($reach_n, [pad_offset $width $length] + $width / 2.0)}]
    }
    set gate_n [snapped [expr {$y - $pitch + 0.3 + $reach_n}]]
    set y [stack_tracks $row gates [dict get $spec gates] [expr {$gate_n + 0.55}]]
    set gate_p [snapped [expr {$y - $pitch + 0.55}]]
    set reach_p 0.0
    foreach name $pmos {
        if {$name eq "-"} continue
        lassign [drawn_size $name] model width length fingers
        set reach_p [expr {max($reach_p, [pad_offset $width $length] + $width / 2.0)}]
    }
    set y [stack_tracks $row upper [dict get $spec upper] [expr {$gate_p + $reach_p + 0.3}]]
    set vdd_bottom [expr {$y - $pitch + 0.4}]
    dict set rails $row VDD [expr {$vdd_bottom + $rail / 2.0}]
    dict set rails $row well [expr {$gate_p - 0.3}]
    dict set rails $row top [expr {$vdd_bottom + $rail}]

    foreach n $nmos p $pmos x $columns {
        place $n $x $gate_n
        if {$p ne "-"} {
            place $p $x $gate_p
        }
    }
    set base [expr {$vdd_bottom + $rail + 0.3 + 0.6}]
}
set cell_top [expr {$base - 0.6}]

# Find the middle of the space right of a column
proc between {row column} {
    set x [lindex [dict get $::column_x $row] $column]
    set width [lindex [dict get $::column_w $row] $column]
    return [snapped [expr {$x + $width / 2.0 + $::gap / 2.0}]]
}

# Wire every device to its rail and tracks
foreach {row spec} $rows {
    foreach n [dict get $spec nmos] p [dict get $spec pmos] {
        connect_stripes $row $n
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

# Draw the risers between channels and rows
set clock_gates {{clock lower} {clock gates} {clock upper}}
riser CLKB [between clock 0] $clock_gates
riser ENB [between clock 2] $clock_gates
riser ENL [between clock 3] $clock_gates
riser TAIL 0.0 {{clock lower} {core lower} {core lower TAIL_2}}

# CLK_EVAL rises on both sides of the input pair, so that it loads DP and DN alike.
riser CLK_EVAL [between core 4] [concat $clock_gates {{core gates}}]
riser CLK_EVAL [between core 2] {{clock upper} {core gates}}
set core_all {{core lower} {core gates} {core upper}}
riser XP [between core 0] $core_all
riser XN [between core 6] $core_all
riser XP [lindex [dict get $column_x output] 0] {{core upper} {output gates}}
riser XN [lindex [dict get $column_x output] end] {{core upper} {output gates}}
set output_all {{output lower} {output gates} {output upper}}
riser XPB [between output 0] $output_all
riser SETN [between output 1] $output_all
riser Q [between output 2] $output_all
riser QB [between output 4] $output_all
riser RSTN [between output 5] $output_all
riser XNB [between output 6] $output_all

# Find the cell extent
set left 0.0
set right 0.0
foreach {row spec} $rows {
    set columns [dict get $::column_x $row]
    set widths [dict get $::column_w $row]
    set left [expr {min($left, [lindex $columns 0] - [lindex $widths 0] / 2.0)}]
    set right [expr {max($right, [lindex $columns end] + [lindex $widths end] / 2.0)}]
}
# The outline is kept symmetric, so that both sides of the core see the same edges.
set half [expr {max(-$left, $right)}]
set vss_x [snapped [expr {-$half - 0.6}]]
set vdd_x [snapped [expr {$half + 0.6}]]
set edge_left [snapped [expr {-$half - 1.1}]]
set edge_right [snapped [expr {$half + 1.1}]]

# Place the integration capacitors, DP on the left and DN on the right
set cap_rows [expr {int(ceil($cap_units / 2.0))}]
# The generator rounds the side up to an even number of grid steps.
set mim [expr {ceil($cap_side / 0.01 - 1e-6) * 0.01}]
set cap_step [expr {$mim + 0.6}]
set cap_top [expr {[dict get $rails core top] - 0.6 - $mim / 2.0}]
set cap_inner [expr {0.82 + 0.25 + $mim / 2.0}]
# The generator's own minimum side is 2 um, against 1.14 um in the rules, and its
# contact area must cover the whole MIM to leave room for a TopVia1 this small.
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side \
    wmin 1.14 lmin 1.14 cap_surround 0 doports 0]
foreach side {-1 1} {
    for {set unit 0} {$unit < $cap_units} {incr unit} {
        set x [snapped [expr {$side * ($cap_inner + ($unit % 2) * $cap_step)}]]
        set y [snapped [expr {$cap_top - ($unit / 2) * $cap_step}]]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cap_cell child 0 0
        identify [expr {$side < 0 ? "CP$unit" : "CN$unit"}]
    }
}
set cap_bottom [expr {$cap_top - ($cap_rows - 1) * $cap_step}]
set cap_outer [expr {$cap_inner + $cap_step + $mim / 2.0}]
rect metal5 [expr {-$cap_outer - 0.6}] [expr {$cap_bottom - $mim / 2.0 - 0.6}] \
    [expr {$cap_outer + 0.6}] [expr {$cap_top + $mim / 2.0 + 0.6}]

# Tie the bottom plates to a VSS shield track on the centre line
set tie_y [track_y core gates VSS_3]
rect metal5 -0.3 [expr {$tie_y + 0.8}] 0.3 [expr {$cap_top}]
via4 0.0 [expr {$tie_y + 1.0}]
rect metal4 -0.2 [expr {$tie_y + 0.5}] 0.2 [expr {$tie_y + 1.0}]
via3 0.0 [expr {$tie_y + 0.5}]
riser VSS 0.0 {{core gates VSS_3}} [list [expr {$tie_y + 0.5}]]

# Take the top plates down to DP and DN
set island_y [snapped [expr {min($cap_bottom - $mim / 2.0 - 0.6 - 0.21 - 0.31 - 0.2,
                                 [track_y core upper DP])}]]
foreach net {DP DN} side {-1 1} x [list [between core 1] [between core 5]] {
    set near [expr {$side * 0.82}]
    set far [expr {$side * max($cap_outer + 0.25, abs($x) + 0.82)}]
    rect metal6 $near [expr {$cap_bottom - $mim / 2.0 - 0.25}] $far [expr {$cap_top + $mim / 2.0 + 0.25}]
    rect metal6 [expr {$x - 0.82}] [expr {$island_y - 0.82}] [expr {$x + 0.82}] [expr {$cap_top}]
    centred metal5 $x $island_y 0.62 0.62
    centred via5 $x $island_y 0.62 0.62
    via4 $x $island_y
    via3 $x $island_y
    set other [expr {$net eq "DP" ? "DN" : "DP"}]
    riser $net $x {{core lower} {core upper}} [list $island_y [track_y core lower $other]]
}

# Draw the rails with their ties, and join them by metal3 straps
foreach {row spec} $rows {
    foreach supply {VSS VDD} tie {ptap ntap} contact {ptapc ntapc} {
        set y [dict get $rails $row $supply]
        rect metal1 $edge_left [expr {$y - $rail / 2.0}] $edge_right [expr {$y + $rail / 2.0}]
        rect $tie [expr {$edge_left + 0.3}] [expr {$y - 0.18}] [expr {$edge_right - 0.3}] [expr {$y + 0.18}]
        rect $contact [expr {$edge_left + 0.4}] [expr {$y - 0.08}] [expr {$edge_right - 0.4}] [expr {$y + 0.08}]
        set x [expr {$supply eq "VSS" ? $vss_x : $vdd_x}]
        via1 $x $y
        via2 $x $y
        centred metal2 $x $y 0.8 0.2
    }
    rect nwell $edge_left [dict get $rails $row well] $edge_right [expr {[dict get $rails $row top] + 0.3}]
}
set first [lindex $rows 0]
set last [lindex $rows end-1]
rect metal3 [expr {$vss_x - 0.15}] [expr {[dict get $rails $first VSS] - 0.2}] \
    [expr {$vss_x + 0.15}] [expr {[dict get $rails $last VSS] + 0.2}]
rect metal3 [expr {$vdd_x - 0.15}] [expr {[dict get $rails $first VDD] - 0.2}] \
    [expr {$vdd_x + 0.15}] [expr {[dict get $rails $last VDD] + 0.2}]

# Tie the dummy gates and shields to the VSS strap
foreach track {VSS VSS_2 VSS_3} {
    via2 $vss_x [track_y core gates $track]
    on_track core gates $track $vss_x
}

# Mirror the spans of DP and DN, and run their neighbours and those of XP and XN
# over the whole core
foreach {net other} {DP DN DN DP} {
    foreach x [dict get $reach [list core lower $other]] {
        on_track core lower $net [expr {-$x}]
    }
}
set span [lindex [dict get $column_x core] end]
foreach key {{core lower TAIL} {core lower TAIL_2} {core gates VSS} {core gates VSS_2} {core gates VSS_3}} {
    on_track {*}$key -$span
    on_track {*}$key $span
}

# Draw the tracks
dict for {key xs} $reach {
    lassign $key row channel net
    set y [track_y $row $channel $net]
    set start [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set end [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    set short [expr {max(0.0, 0.8 - ($end - $start)) / 2.0}]
    rect metal2 [expr {$start - $short}] [expr {$y - 0.1}] [expr {$end + $short}] [expr {$y + 0.1}]
}

# Label the ports and probed nets
proc label_track {name row channel {net ""}} {
    if {$net eq ""} {
        set net $name
    }
    set xs [dict get $::reach [list $row $channel $net]]
    labelled $name metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.12}] [track_y $row $channel $net]
}
label_track INP core gates
label_track INN core gates
label_track CLK clock gates
label_track EN clock gates
label_track Q output upper
label_track CLK_EVAL clock lower
label_track DP core lower
label_track DN core lower
label_track XP core upper
label_track XN core upper
labelled VSS metal1 [expr {$edge_left + 0.2}] [dict get $rails core VSS]
labelled VDD metal1 [expr {$edge_left + 0.2}] [dict get $rails core VDD]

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

# Write the cell
select top cell
puts "comparator: [format %.2f [expr {$edge_right - $edge_left}]] x [format %.2f [expr {$cell_top + 0.05}]] um"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
