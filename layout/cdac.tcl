proc rect {layer x1 y1 x2 y2} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x $y $x $y]
    label $name c $layer
}

# unit and trim unit
foreach {cell size} {cdac_unit 3.1 cdac_trim 1.0} {
    load $cell -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
}

# pitches leave 1.2 um between bottom plates and 1.4 um from capm to a neighbour's metal3
set pitch_x 6.2
set pitch_y 4.7
set trim_pitch_x 4.1
set trim_pitch_y 2.6
set columns 24
set rows 41
set main_nets {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd}

load cdac -silent
box 0 0 0 0
getcell cdac_unit child 0 0 parent 0 0
box size ${pitch_x}um ${pitch_y}um
array [expr {$columns + 2}] [expr {$rows + 2}]

# common-centroid block of c0 to c4 and bd
# The block sits at the bus end of its rows. A metal2 track adds about 0.008 fF to top at
# every gap it crosses, and with the block in mid-array the 32 low units came out 0.75 unit
# heavier than c9, more than the 0.5 unit that the DAC bench's count check allows.
set block {
    {b4 b3 b4 b3 b3 b4 b3 b4}
    {b4 b4 b2 b0 b1 b2 b4 b4}
    {b4 b4 b2 b1 bd b2 b4 b4}
    {b4 b3 b4 b3 b3 b4 b3 b4}
}
set block_column 0
set block_row 19
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set net([expr {$block_column + $c}],[expr {$block_row + $r}]) [lindex $block $r $c]
    }
}

# c5 to c9 fill rows outwards from the block rows
set free {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {![info exists net($c,$r)]} {
            lappend free [format "%03d %03d %03d" [expr {abs(2 * $r - 41)}] $c $r]
        }
    }
}
set free [lsort $free]
foreach {name count} {b5 24 b6 56 b7 120 b8 248 b9 504} {
    for {set k 0} {$k < $count} {incr k} {
        scan [lindex $free 0] "%*d %d %d" c r
        set net($c,$r) $name
        set free [lrange $free 1 end]
    }
}

# bottom plates, one metal2 track per net and row to a metal3 bus left of the ring
set offsets {0 0.5 -0.5 1.0 -1.0 1.5 -1.5}
foreach name $main_nets {
    set bus($name) [expr {-4.5 - [lsearch $main_nets $name]}]
}
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {($r + 1) * $pitch_y}]
    set track [dict create]
    for {set c 0} {$c < $columns} {incr c} {
        set name $net($c,$r)
        if {![dict exists $track $name]} {
            dict set track $name [lindex $offsets [dict size $track]]
        }
        set x [expr {($c + 1) * $pitch_x + 1.45}]
        set y [expr {$y0 + [dict get $track $name]}]
        square via2 $x $y 0.28
        set end($name) $x
    }
    dict for {name offset} $track {
        set y [expr {$y0 + $offset}]
        rect metal2 [expr {$bus($name) - 0.24}] [expr {$y - 0.14}] [expr {$end($name) + 0.24}] [expr {$y + 0.14}]
        square via2 $bus($name) $y 0.28
        lappend bus_y($name) $y
    }
}
foreach name $main_nets {
    set low [expr {[tcl::mathfunc::min {*}$bus_y($name)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$bus_y($name)] + 0.3}]
    rect metal3 [expr {$bus($name) - 0.25}] $low [expr {$bus($name) + 0.25}] $high
    pin $name metal3 $bus($name) $low
}

# top plate, metal4 down each column and metal5 above the ring
# each strip runs 2.6 um past the end rows at both ends, so the end rows see the same strip
set top_y [expr {($rows + 1) * $pitch_y + 3.0}]
for {set c 1} {$c <= $columns} {incr c} {
    set x [expr {$c * $pitch_x - 0.73}]
    set y [expr {$rows * $pitch_y + 2.0}]
    rect metal4 [expr {$x - 0.6}] [expr {$pitch_y - 2.6}] [expr {$x + 0.6}] $y
    square via4 $x $y 1.2
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.72}] [expr {$x + 0.8}] [expr {$top_y + 1.0}]
}

# dummy ring
# Both plates of every dummy go to vss, so the dummies drop out of LVS and the tracks and
# buses that pass under or beside the ring couple to vss. With the ring on top instead,
# the tracks under it made c9 come out 1.5 units light against the low units.
set right [expr {($columns + 1) * $pitch_x}]
set upper [expr {($rows + 1) * $pitch_y}]
foreach y [list 0 $upper] {
    rect metal4 -2.085 [expr {$y - 0.5}] [expr {$right + 2.46}] [expr {$y + 0.5}]
}
foreach x [list 0 $right] {
    rect metal4 [expr {$x - 1.33}] 0 [expr {$x - 0.13}] $upper
    for {set r 1} {$r <= $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        rect metal4 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 2.46}] [expr {$y + 0.5}]
    }
}
pin vss metal4 -0.73 0

# trim arrays, rows 0 to 14 full and the last row holding bits 2 to 0
set trim_x [expr {$right + 10.0}]
set spine [expr {$right + 5.0}]
set trim_rows {6 6 6 6 6 6 6 6 5 5 5 5 4 4 3}
set trim_offsets {0 0.44 -0.44}
set trim_block 44.6
set trim_bus [expr {$trim_x + 31.5}]
foreach index {5 6 7 8 9} {
    set y_base [expr {($index - 5) * $trim_block}]
    box 0 0 0 0
    getcell cdac_trim child 0 0 parent ${trim_x}um ${y_base}um
    box size ${trim_pitch_x}um ${trim_pitch_y}um
    array 8 15
    box 0 0 0 0
    getcell cdac_trim child 0 0 parent ${trim_x}um [expr {$y_base + 15 * $trim_pitch_y}]um
    box size ${trim_pitch_x}um ${trim_pitch_y}um
    array 7 1

    set layout_rows {}
    foreach bit $trim_rows {
        lappend layout_rows [lrepeat 8 $bit]
    }
    lappend layout_rows {2 2 2 2 1 1 0}
    unset -nocomplain trim_y
    for {set r 0} {$r < 16} {incr r} {
        set y0 [expr {$y_base + $r * $trim_pitch_y}]
        set track [dict create]
        set c 0
        foreach bit [lindex $layout_rows $r] {
            if {![dict exists $track $bit]} {
                dict set track $bit [lindex $trim_offsets [dict size $track]]
                set start($bit) [expr {$trim_x + $c * $trim_pitch_x + 0.45}]
            }
            set x [expr {$trim_x + $c * $trim_pitch_x + 0.45}]
            set y [expr {$y0 + [dict get $track $bit]}]
            square via2 $x $y 0.28
            incr c
        }
        dict for {bit offset} $track {
            set x [expr {$trim_bus + 6 - $bit}]
            set y [expr {$y0 + $offset}]
            rect metal2 [expr {$start($bit) - 0.24}] [expr {$y - 0.14}] [expr {$x + 0.24}] [expr {$y + 0.14}]
            square via2 $x $y 0.28
            lappend trim_y($bit) $y
        }
    }
    for {set bit 0} {$bit < 7} {incr bit} {
        set x [expr {$trim_bus + 6 - $bit}]
        set low [expr {[tcl::mathfunc::min {*}$trim_y($bit)] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$trim_y($bit)] + 0.3}]
        rect metal3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        pin t${index}_$bit metal3 $x $low
    }

    # trim top plates
    set y [expr {$y_base + 15 * $trim_pitch_y + 1.6}]
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {$trim_x + $c * $trim_pitch_x - 0.73}]
        rect metal4 [expr {$x - 0.305}] $y_base [expr {$x + 0.305}] $y
        square via4 $x $y 1.2
    }
    rect metal5 [expr {$spine - 1.0}] [expr {$y - 0.8}] [expr {$trim_x + 7 * $trim_pitch_x + 0.5}] [expr {$y + 0.8}]
    lappend spine_y $y
}

# half-step element, top -- upper -- bm -- lower -- bh
# The two trim units stand in a column left of C5's trim block, at its pitch and beside its
# rows 0 and 2, so that their plates and fringes match the trim units' and the ratio follows
# the trim step over the capacitor corners. Row 1 stays empty, because with the units in
# adjacent rows the top and bh plates coupled directly and lifted the ratio to 0.55 at ff_hot.
# bm is the capm side of both units and one metal4 strip. A metal3 plate or metal2 track on bm
# would add about 0.6 fF to vss and pull the ratio down.
set half_x [expr {$trim_x - $trim_pitch_x}]
set upper_y [expr {2 * $trim_pitch_y}]
foreach y [list 0 $upper_y] {
    box 0 0 0 0
    getcell cdac_trim child 0 0 parent ${half_x}um ${y}um
}
set x [expr {$half_x - 0.73}]
rect metal4 [expr {$x - 0.305}] -1.5 [expr {$x + 0.305}] [expr {$upper_y + 1.0}]
pin bm metal4 $x -1.2

# top to the upper plate from column 0's strip, bh down from the lower plate
set x [expr {$half_x + 1.17}]
rect metal4 [expr {$x - 0.24}] $upper_y [expr {$trim_x - 1.035}] [expr {$upper_y + 0.3}]
rect metal4 [expr {$x - 0.24}] -1.5 [expr {$x + 0.24}] 0
pin bh metal4 $x -1.2

# top plate bus and spine
rect metal5 [expr {$pitch_x - 1.53}] [expr {$top_y - 1.0}] [expr {$spine + 1.0}] [expr {$top_y + 1.0}]
set spine_y [lsort -real [concat $spine_y $top_y]]
rect metal5 [expr {$spine - 1.0}] [expr {[lindex $spine_y 0] - 0.8}] [expr {$spine + 1.0}] [expr {[lindex $spine_y end] + 0.8}]
pin top metal5 $spine $top_y

file mkdir build/layout
select top cell
gds write build/layout/cdac.gds
quit -noprompt
