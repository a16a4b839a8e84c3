# Sampling array layout

# Placement, top row first: the group of each site (8 to 0 for B8 to B0, D for BD)
# or "." for a site with no unit. The groups 256 to 16 are mirrored through the
# centre, and the four corner notches and the centre hold no unit. Inner columns
# hold one group each, so that few bottom-plate lines run side by side, and the
# two outer columns on each side are mixed to share the outer ring by size.
set placement {
    ..8788687854587868878..
    ..8788687854587868878..
    87878868785458786887878
    77878868785458786887877
    87878868786468786887888
    67878868785458786887876
    86878868785458786887868
    77878868785458786887877
    87878868785258786887878
    68878868783238786887886
    87878868783D38786887878
    76878868781.18786887867
    87878868783038786887878
    68878868783238786887886
    87878868785258786887878
    77878868785458786887877
    86878868785458786887868
    67878868785458786887876
    88878868786468786887878
    77878868785458786887877
    87878868785458786887878
    ..8788687854587868878..
    ..8788687854587868878..
}
set groups {8 B8 256 7 B7 128 6 B6 64 5 B5 32 4 B4 16 3 B3 8 2 B2 4 1 B1 2 0 B0 1 D BD 1}

# Site pitch, dummy ring offset, reach of a column's tracks from its centre and
# bus pitch in um
# The ring sits 7.5 um out, which leaves its TopMetal1 (VSS) 5.86 um from the
# sheet (TOP), which ends at the outer units' TopMetal1 squares. Magic gives the
# two 162 / (d + 0.34) aF per um of facing edge: 5.2 fF here, 6.9 fF at 6 um and
# 17.9 fF at 3.3 um, where TM1.b's 1.64 um left it. Keep the band's near edge well
# inside Magic's 8 um sidewall halo, beyond which the coupling would read zero.
# The outer plates run on to skirt_space from the ring's Metal5. Floors keep
# floor_gap between them and plane_space from the plane.
# A track farther out than reach would take its unit's via stack beyond the plate.
set pitch 2.6
set ring 7.5
set skirt_space 0.3
set floor_gap 0.25
set plane_space 0.6
set reach 0.82
set most_tracks 5
set bus_width 0.3
set bus_pitch 1.0
set grid 0.005

# A split run (CDAC_SPLIT=1) draws the same array as cdac_split, with the dummy
# ring on a net RING and the Metal4 plane with the bare Metal5 plates on a net
# PLANE, so that an extraction reads TOP to each apart. Only the ties differ: the
# ring's Via4 down to the plane and the substrate tie's Via3 up to it are left
# out, and VSS keeps the substrate tie alone.
set split [expr {[info exists ::env(CDAC_SPLIT)] && $::env(CDAC_SPLIT) ne "" && $::env(CDAC_SPLIT) ne "0"}]
set name [expr {$split ? "cdac_split" : "cdac"}]

drc off
snap internal
load $name -force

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

proc cut {layer x y width height} {
    box [snapped [expr {$x - $width / 2.0}]]um [snapped [expr {$y - $height / 2.0}]]um \
        [snapped [expr {$x + $width / 2.0}]]um [snapped [expr {$y + $height / 2.0}]]um
    erase $layer
}

proc labelled {name layer x y} {
    set x [snapped $x]
    set y [snapped $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Read the placement into sites indexed from the bottom left
set size [llength $placement]
set sites [dict create]
set row [expr {$size - 1}]
foreach line $placement {
    if {[string length $line] != $size} {
        error "placement row $row has [string length $line] sites, not $size"
    }
    for {set column 0} {$column < $size} {incr column} {
        dict set sites $row $column [string index $line $column]
    }
    incr row -1
}
set last [expr {$size - 1}]
set span [expr {$last * $pitch}]

# Check each group's count and centroid
foreach {key port weight} $groups {
    dict set count $key 0
    dict set sum_x $key 0
    dict set sum_y $key 0
}
dict for {row line} $sites {
    dict for {column key} $line {
        if {$key eq "."} continue
        if {![dict exists $count $key]} {
            error "site $row $column holds unknown group $key"
        }
        dict incr count $key
        dict set sum_x $key [expr {[dict get $sum_x $key] + $column}]
        dict set sum_y $key [expr {[dict get $sum_y $key] + $row}]
    }
}
foreach {key port weight} $groups {
    if {[dict get $count $key] != $weight} {
        error "$port has [dict get $count $key] units, not $weight"
    }
    set centre [expr {$last / 2.0}]
    if {$weight >= 16 && (abs([dict get $sum_x $key] - $centre * $weight) > 1e-6 ||
                          abs([dict get $sum_y $key] - $centre * $weight) > 1e-6)} {
        error "$port is not centred on the array"
    }
}

proc site_key {row column} {
    if {$row < 0 || $column < 0 || $row > $::last || $column > $::last} {
        return "."
    }
    return [dict get $::sites $row $column]
}

# Count each group's units on the outer ring, those beside a site with no sheet
# The centre site lies under the sheet, so it leaves its neighbours inside the ring.
set centre_site [expr {$last / 2}]
proc open_side {row column} {
    if {$row == $::centre_site && $column == $::centre_site} {
        return 0
    }
    return [expr {[site_key $row $column] eq "."}]
}
set outer_units 0
set outer_sides 0
foreach {key port weight} $groups {
    dict set ring_units $key 0
    dict set ring_sides $key 0
}
dict for {row line} $sites {
    dict for {column key} $line {
        if {$key eq "."} continue
        set open 0
        foreach {dr dc} {1 0 -1 0 0 1 0 -1} {
            incr open [open_side [expr {$row + $dr}] [expr {$column + $dc}]]
        }
        if {$open} {
            dict incr ring_units $key
            dict incr ring_sides $key $open
            incr outer_units
            incr outer_sides $open
        }
    }
}

# Spread the tracks of the groups present in a column evenly across it
for {set column 0} {$column <= $last} {incr column} {
    set present {}
    for {set row 0} {$row <= $last} {incr row} {
        lappend present [site_key $row $column]
    }
    set keys {}
    foreach {key port weight} $groups {
        if {$key in $present} {
            lappend keys $key
        }
    }
    set lines [llength $keys]
    if {$lines > $most_tracks} {
        error "column $column holds $lines groups, more than $most_tracks tracks"
    }
    set index 0
    foreach key $keys {
        set offset [expr {$lines == 1 ? 0.0 : -$reach + 2 * $reach * $index / ($lines - 1.0)}]
        set x [expr {round(($column * $pitch + $offset) / 0.01) * 0.01}]
        dict set track_x $column $key $x
        dict set line_top $column $key 0
        incr index
    }
}

# Give a bus below the array to each group of several columns, the shortest
# nearest the array
set bused {}
foreach {key port weight} $groups {
    set xs {}
    dict for {column entries} $track_x {
        if {[dict exists $entries $key]} {
            lappend xs [dict get $entries $key]
        }
    }
    dict set line_xs $key $xs
    if {[llength $xs] > 1} {
        lappend bused [list $key [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
    }
}
set bused [lmap entry [lsort -real -index 1 $bused] {lindex $entry 0}]

# Place the units, the active ones on the grid and the dummies on the ring around it
set unit [magic::gencell_makecell sg13g2::cap_cmim w 1.145 l 1.145 \
    wmin 1.14 lmin 1.14 cap_surround 0 doports 0]
# The generator rounds the side up to an even number of grid steps.
set plate [expr {ceil(1.145 / 0.01 - 1e-6) * 0.01 + 1.2}]
set half [expr {$plate / 2.0}]
set index 0
dict for {row line} $sites {
    dict for {column key} $line {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {$key eq "."} {
            centred metal5 $x $y $plate $plate
            continue
        }
        box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
        getcell $unit child 0 0
        identify C$index
        incr index
        if {$row > [dict get $line_top $column $key]} {
            dict set line_top $column $key $row
        }
    }
}
set ring_positions [list [expr {-$ring}]]
for {set step 0} {$step <= $last} {incr step} {
    lappend ring_positions [expr {$step * $pitch}]
}
lappend ring_positions [expr {$span + $ring}]
set near [expr {-$ring}]
set far [expr {$span + $ring}]
set index 0
foreach position $ring_positions {
    foreach {x y} [list $position $near $position $far] {
        box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
        getcell $unit child 0 0
        identify CD$index
        incr index
    }
    if {$position == $near || $position == $far} continue
    foreach {x y} [list $near $position $far $position] {
        box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
        getcell $unit child 0 0
        identify CD$index
        incr index
    }
}
set dummies $index

# Extend each outer unit's bottom plate outward in Metal5, beyond the TOP sheet's
# edge, so that the sheet's fringe lands on the unit's own line rather than on
# the VSS plane. A side that faces a corner notch keeps the notch's bare plate.
proc outside {row column} {
    return [expr {$row < 0 || $column < 0 || $row > $::last || $column > $::last}]
}
set skirt_reach [expr {$ring - $half - $skirt_space}]
if {$skirt_reach > $half} {
    dict for {row line} $sites {
        dict for {column key} $line {
            if {$key eq "."} continue
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            set open {}
            foreach {dr dc side} {1 0 n -1 0 s 0 1 e 0 -1 w} {
                if {[outside [expr {$row + $dr}] [expr {$column + $dc}]]} {
                    lappend open $side
                }
            }
            set x1 [expr {$x - $half}]
            set x2 [expr {$x + $half}]
            set y1 [expr {$y - $half}]
            set y2 [expr {$y + $half}]
            if {"n" in $open} {set y2 [expr {$y + $skirt_reach}]}
            if {"s" in $open} {set y1 [expr {$y - $skirt_reach}]}
            if {"e" in $open} {set x2 [expr {$x + $skirt_reach}]}
            if {"w" in $open} {set x1 [expr {$x - $skirt_reach}]}
            if {[llength $open]} {
                rect metal5 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
                rect metal5 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
                if {[llength $open] == 2} {
                    rect metal5 $x1 $y1 $x2 $y2
                }
            }
        }
    }
}

# Join the dummies' plates into one Metal5 band and one TopMetal1 band
set outer [expr {$ring + $half}]
set inner [expr {$ring - $half}]
rect metal5 -$outer -$outer [expr {$span + $outer}] -$inner
rect metal5 -$outer [expr {$span + $inner}] [expr {$span + $outer}] [expr {$span + $outer}]
rect metal5 -$outer -$outer -$inner [expr {$span + $outer}]
rect metal5 [expr {$span + $inner}] -$outer [expr {$span + $outer}] [expr {$span + $outer}]
set band [expr {1.64 / 2.0}]
rect metal6 [expr {-$ring - $band}] [expr {-$ring - $band}] [expr {$span + $ring + $band}] [expr {-$ring + $band}]
rect metal6 [expr {-$ring - $band}] [expr {$span + $ring - $band}] [expr {$span + $ring + $band}] [expr {$span + $ring + $band}]
rect metal6 [expr {-$ring - $band}] [expr {-$ring - $band}] [expr {-$ring + $band}] [expr {$span + $ring + $band}]
rect metal6 [expr {$span + $ring - $band}] [expr {-$ring - $band}] [expr {$span + $ring + $band}] [expr {$span + $ring + $band}]

# Draw the TOP sheet over the active units, with the corner notches cut out
# Its edge is the outer units' own TopMetal1, so it covers no dummy.
set edge 0.82
rect metal6 -$edge -$edge [expr {$span + $edge}] [expr {$span + $edge}]
foreach {x_low y_low} [list 0 0 [expr {$last - 1}] 0 0 [expr {$last - 1}] [expr {$last - 1}] [expr {$last - 1}]] {
    if {[site_key $y_low $x_low] ne "."} continue
    set x1 [expr {$x_low * $pitch - $pitch / 2.0}]
    set y1 [expr {$y_low * $pitch - $pitch / 2.0}]
    set x2 [expr {$x1 + 2 * $pitch}]
    set y2 [expr {$y1 + 2 * $pitch}]
    set grow [expr {$pitch / 2.0 - $edge}]
    box [snapped [expr {$x1 - $grow}]]um [snapped [expr {$y1 - $grow}]]um \
        [snapped [expr {$x2 + $grow}]]um [snapped [expr {$y2 + $grow}]]um
    erase metal6
}

# Draw the Metal4 VSS plane under the whole array and the buses
# It hides every bottom-plate line from TOP. Each active unit reaches its line
# through a hole that lies wholly under its own plate.
set bus_top [expr {-$pitch / 2.0 - 0.9}]
set bus_bottom [expr {$bus_top - [llength $bused] * $bus_pitch}]
set tie_y [expr {$span + $ring + $half + 0.6}]
set cell_left [expr {-$outer - 0.3}]
set cell_right [expr {$span + $outer + 0.3}]
set cell_bottom [expr {$bus_bottom - 0.3}]
set cell_top [expr {$tie_y + 0.54}]
rect metal4 $cell_left $cell_bottom $cell_right $cell_top

# Give each active unit a Metal4 floor on its own line, in place of the plane
# under it, and take its plate down through the floor to its group's column line.
# The plates' gaps then show TOP the floors of the units beside them, which are
# the units' own lines, rather than the VSS plane. The floors still hide every
# line from TOP, except where a line crosses a 0.25 um gap between two floors.
# A floor keeps floor_gap from the next floor, under the plates' gap, and
# plane_space from the plane around a site with no unit.
set island_w 0.29
set island_h 0.5
dict for {row line} $sites {
    dict for {column key} $line {
        set y [expr {$row * $pitch}]
        if {$key eq "."} continue
        set x0 [expr {$column * $pitch}]
        set grow [expr {$plane_space - $floor_gap / 2.0}]
        set left [expr {$x0 - $pitch / 2.0}]
        set right [expr {$x0 + $pitch / 2.0}]
        set bottom [expr {$y - $pitch / 2.0}]
        set top [expr {$y + $pitch / 2.0}]
        if {[site_key $row [expr {$column - 1}]] eq "."} {set left [expr {$left - $grow}]}
        if {[site_key $row [expr {$column + 1}]] eq "."} {set right [expr {$right + $grow}]}
        if {[site_key [expr {$row - 1}] $column] eq "."} {set bottom [expr {$bottom - $grow}]}
        if {[site_key [expr {$row + 1}] $column] eq "."} {set top [expr {$top + $grow}]}
        box [snapped $left]um [snapped $bottom]um [snapped $right]um [snapped $top]um
        erase metal4
        set x [dict get $track_x $column $key]
        centred metal4 $x0 $y [expr {$pitch - $floor_gap}] [expr {$pitch - $floor_gap}]
        centred via4 $x $y 0.2 0.2
        centred via3 $x $y 0.2 0.2
        centred metal3 $x $y $island_w $island_h
        centred via2 $x $y 0.2 0.2
    }
}

# Line the floors' gaps with Metal3 on the units' own lines
# Through a gap between two floors TOP would see the substrate. Each unit takes
# the gaps on its right and top, where its neighbour is a unit, as one Metal3 L
# tied up to its floor at the corner, so that coupling counts in the unit. An L
# stops strip_space short of the next unit's L, and in row 11 left of the centre
# it stays clear of the plane's strap.
set strip_space 0.21
set gap_low [expr {$pitch / 2.0 - $floor_gap / 2.0}]
set gap_high [expr {$pitch / 2.0 + $floor_gap / 2.0}]
set corner_low 0.85
set corner_via 1.02
set strap_row $centre_site
dict for {row line} $sites {
    dict for {column key} $line {
        if {$key eq "."} continue
        set right [expr {[site_key $row [expr {$column + 1}]] ne "."}]
        set up [expr {[site_key [expr {$row + 1}] $column] ne "."}]
        if {!$right && !$up} continue
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {$right} {
            set low [expr {$y - $gap_low + $strip_space}]
            if {$row == $strap_row && $column < $centre_site} {
                set low [expr {$y - 0.5 + $strip_space}]
            }
            rect metal3 [expr {$x + $gap_low}] $low [expr {$x + $gap_high}] [expr {$y + $gap_high}]
        }
        if {$up} {
            rect metal3 [expr {$x - $gap_low + $strip_space}] [expr {$y + $gap_low}] \
                [expr {$x + $gap_high}] [expr {$y + $gap_high}]
        }
        rect metal3 [expr {$x + $corner_low}] [expr {$y + $corner_low}] \
            [expr {$x + $gap_high}] [expr {$y + $gap_high}]
        centred via3 [expr {$x + $corner_via}] [expr {$y + $corner_via}] 0.2 0.2
    }
}

# Tie the bare plates of the sites with no unit to the plane. The centre's piece
# of the plane lies among floors, so a Metal3 strap below the units' islands
# takes it out to the plane beyond the left edge.
dict for {row line} $sites {
    dict for {column key} $line {
        if {$key eq "."} {
            centred via4 [expr {$column * $pitch}] [expr {$row * $pitch}] 0.2 0.2
        }
    }
}
set strap_x [expr {$centre_site * $pitch}]
set strap_y [expr {$centre_site * $pitch - 0.6}]
set strap_end [expr {-$pitch / 2.0 - $plane_space - 0.5}]
centred via3 $strap_x $strap_y 0.2 0.2
centred metal3 $strap_x $strap_y 0.3 0.3
centred via3 $strap_end $strap_y 0.2 0.2
centred metal3 $strap_end $strap_y 0.3 0.3
rect metal3 $strap_end [expr {$strap_y - 0.1}] $strap_x [expr {$strap_y + 0.1}]

# Draw the buses and run every column line down to its bus, or to the bottom edge
# for a group of one column
set index 0
foreach key $bused {
    dict set bus_y $key [expr {$bus_top - ($index + 0.5) * $bus_pitch}]
    incr index
}
dict for {column entries} $track_x {
    dict for {key x} $entries {
        set top [expr {[dict get $line_top $column $key] * $pitch + $island_h / 2.0}]
        if {[dict exists $bus_y $key]} {
            set y [dict get $bus_y $key]
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $top
            centred via2 $x $y 0.2 0.2
            centred metal3 $x $y 0.29 $bus_width
        } else {
            rect metal2 [expr {$x - 0.1}] $cell_bottom [expr {$x + 0.1}] $top
        }
    }
}
foreach key $bused {
    set xs [dict get $line_xs $key]
    set y [dict get $bus_y $key]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - $bus_width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + $bus_width / 2.0}]
}

# Tie the bands and the plane together between the dummies
for {set step 0} {$step < $last} {incr step 4} {
    set position [expr {($step + 0.5) * $pitch}]
    foreach {x y} [list $position $near $position $far $near $position $far $position] {
        centred via5 $x $y 0.62 0.62
        if {!$split} {
            centred via4 $x $y 0.2 0.2
        }
    }
}

# Tie the substrate to VSS along the top edge
set tie_left [expr {$cell_left + 0.3}]
set tie_right [expr {$cell_right - 0.3}]
rect metal1 $tie_left [expr {$tie_y - 0.24}] $tie_right [expr {$tie_y + 0.24}]
rect ptap [expr {$tie_left + 0.3}] [expr {$tie_y - 0.18}] [expr {$tie_right - 0.3}] [expr {$tie_y + 0.18}]
rect ptapc [expr {$tie_left + 0.4}] [expr {$tie_y - 0.08}] [expr {$tie_right - 0.4}] [expr {$tie_y + 0.08}]
for {set x [expr {$tie_left + 2.0}]} {$x < $tie_right - 1.0} {set x [expr {$x + 8.0}]} {
    centred via1 $x $tie_y 0.2 0.2
    centred metal2 $x $tie_y 0.29 0.5
    centred via2 $x $tie_y 0.2 0.2
    centred metal3 $x $tie_y 0.29 0.5
    if {!$split} {
        centred via3 $x $tie_y 0.2 0.2
    }
}

# Label the ports
labelled TOP metal6 [expr {$span / 2.0}] [expr {$span / 2.0}]
if {$split} {
    labelled VSS metal1 [expr {$tie_left + 0.2}] $tie_y
    labelled PLANE metal4 [expr {$cell_left + 0.2}] [expr {$span / 2.0}]
    labelled RING metal6 [expr {-$ring}] [expr {$span / 2.0}]
} else {
    labelled VSS metal4 [expr {$cell_left + 0.2}] [expr {$span / 2.0}]
}
foreach {key port weight} $groups {
    set x [tcl::mathfunc::min {*}[dict get $line_xs $key]]
    if {[dict exists $bus_y $key]} {
        labelled $port metal3 [expr {$x - 0.1}] [dict get $bus_y $key]
    } else {
        labelled $port metal2 $x [expr {$cell_bottom + 0.1}]
    }
}

# Report the outer ring's shares and the size, then write the cell
puts "$name: $dummies dummies, $outer_units units on the outer ring with $outer_sides open sides"
foreach {key port weight} $groups {
    puts [format "$name: ring %s units = %d of %.2f, open sides = %d of %.2f" $port \
        [dict get $ring_units $key] [expr {$outer_units * $weight / 512.0}] \
        [dict get $ring_sides $key] [expr {$outer_sides * $weight / 512.0}]]
}
select top cell
puts "$name: [format %.2f [expr {$cell_right - $cell_left}]] x [format %.2f [expr {$cell_top - $cell_bottom}]] um"
file mkdir build/layout
gds write build/layout/$name.gds
quit -noprompt
