# Reference decoupling layout

# Units a row and a column, cap_cmim side and unit pitch in um
# At this pitch the units' Metal5 plates abut, so the bottom plates are one sheet.
set columns 4
set rows 4
set side 30.0
set pitch 31.2

# Width of the substrate-tied VSS frame and of its tie in um
set frame 2.0
set tie 1.0

set grid 0.005

drc off
snap internal
load vref_decap -force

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

# Draw a square ring of the given width inside the box
proc ring {layer left bottom right top width} {
    rect $layer $left $bottom $right [expr {$bottom + $width}]
    rect $layer $left [expr {$top - $width}] $right $top
    rect $layer $left $bottom [expr {$left + $width}] $top
    rect $layer [expr {$right - $width}] $bottom $right $top
}

proc labelled {name layer x y} {
    set x [snapped $x]
    set y [snapped $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Place the units, centred on the grid points
set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0
        identify C[expr {$row * $columns + $column}]
    }
}

# Join the top plates in one TopMetal1 sheet
# The unit plates are 1.6 um apart, under the 1.64 um TopMetal1 space, so the gaps are filled.
set plate [expr {$side / 2.0 - 0.2}]
set sheet_right [expr {($columns - 1) * $pitch + $plate}]
set sheet_top [expr {($rows - 1) * $pitch + $plate}]
rect metal6 -$plate -$plate $sheet_right $sheet_top

# Draw the VSS frame around the bottom-plate sheet
set right [expr {($columns - 1) * $pitch}]
set top [expr {($rows - 1) * $pitch}]
set inner [expr {$side / 2.0 + 0.6}]
set outer [expr {$inner + $frame}]
set left -$outer
set bottom -$outer
set east [expr {$right + $outer}]
set north [expr {$top + $outer}]
rect metal5 $left $bottom $east $north

# Tie the frame to the substrate and stack it up to Metal5
set margin [expr {($frame - $tie) / 2.0}]
set tie_left [expr {$left + $margin}]
set tie_bottom [expr {$bottom + $margin}]
set tie_right [expr {$east - $margin}]
set tie_top [expr {$north - $margin}]
ring ptap $tie_left $tie_bottom $tie_right $tie_top $tie
ring ptapc [expr {$tie_left + 0.1}] [expr {$tie_bottom + 0.1}] \
    [expr {$tie_right - 0.1}] [expr {$tie_top - 0.1}] [expr {$tie - 0.2}]
foreach layer {metal1 metal2 metal3 metal4} {
    ring $layer $left $bottom $east $north $frame
}
foreach layer {via1 via2 via3 via4} {
    ring $layer $tie_left $tie_bottom $tie_right $tie_top $tie
}

# Label the ports
labelled VREF metal6 0.0 0.0
labelled VSS metal1 [expr {$left + $frame / 2.0}] [expr {$top / 2.0}]

# Write the cell
select top cell
puts "vref_decap: [format %.2f [expr {$east - $left}]] x [format %.2f [expr {$north - $bottom}]] um"
file mkdir build/layout
gds write build/layout/vref_decap.gds
quit -noprompt
