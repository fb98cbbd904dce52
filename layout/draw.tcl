# Drawn leaves of gibcanal

# Run in Magic from the project's root (make layout). Writes one GDS file for
# each drawn leaf into build/layout, or into $LAYOUT_DIR when that is set.

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output
drc off

# Geometry helpers, in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Draw a via1 centred on a point, with the kit's enclosures.
proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

# Draw a wire of width 0.3 between two points on one axis.
proc wire {layer x1 y1 x2 y2} {
    set half 0.15
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Label a port on metal and number it in the schematic's order.
proc pin {name layer index x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Place a kit device with its origin at x, y.
proc device {instance model x y args} {
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
}

# Draw a guard ring whose contacts run on the box's edges. Kind is substrate or nwell.
# Metal 1 goes on the sides named in metal, so that other sides stay free for crossings.
proc guard {kind x1 y1 x2 y2 metal} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "nwell"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    foreach side $metal {
        switch $side {
            top    {set edge [list [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2]}
            bottom {set edge [list [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1]}
        }
        lassign $edge ex1 ey1 ex2 ey2
        box values [um $ex1] [um [expr {$ey1 - 0.085}]] [um $ex2] [um [expr {$ey2 + 0.085}]]
        sky130::mcon_draw
        rect m1 $ex1 [expr {$ey1 - 0.2}] $ex2 [expr {$ey2 + 0.2}]
    }
}

# Mirror row
# Six fingers D A B B A D share one diffusion. Every gate and the outer
# strips 0, 1, 5 and 6 join the diode net on metal 1 bars above and below
# the row. The end dummies therefore have gate, drain and source on that
# net, which the LVS drops as shorted dummies. Strips 2 and 4 are the
# sources and strip 3 is the copy's drain, which the caller wires.

proc strip {x l k} {
    return [expr {$x + ($k - 3) * ($l + 0.29)}]
}

proc mirror_row {instance model w l x y} {
    device $instance $model $x $y w $w l $l nf 6 guard 0
    set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set bar [expr {$w / 2.0 + $reach}]
    set left [expr {[strip $x $l 0] - 0.115}]
    set right [expr {[strip $x $l 6] + 0.115}]
    foreach side {1 -1} {
        set middle [expr {$y + $side * $bar}]
        rect m1 $left [expr {$middle - 0.115}] $right [expr {$middle + 0.115}]
        foreach k {0 1 5 6} {
            set sx [strip $x $l $k]
            rect m1 [expr {$sx - 0.115}] [expr {$y + $side * $w / 2.0}] [expr {$sx + 0.115}] $middle
        }
    }
    return $bar
}

# Output mirror
# The nfet row (MNB, MNO) sits at the origin inside a substrate ring that
# also holds the cascode MKO. The pfet row (MPD, MPO) sits above in an
# n-well ring. Each pair is split into two fingers of half width.

proc outmirror {} {
    puts "drawing outmirror"
    cellname create outmirror
    load outmirror

    # Place the rows, and MKO with its drain strip at x = 0 under MPO's drain
    set nfet_bar [mirror_row rown sky130_fd_pr__nfet_01v8 1 8 0 0]
    set cascode_y 3.5
    set cascode_source [expr {2 * 0.645}]
    device MKO sky130_fd_pr__nfet_01v8_lvt 0.645 $cascode_y w 1 l 1 nf 1 guard 0
    set pfet_y 11.0
    set pfet_bar [mirror_row rowp sky130_fd_pr__pfet_01v8 4 1 0 $pfet_y]

    # Draw the guard rings about 1 um clear of the devices
    guard substrate -26.2 -2.0 26.2 5.6 bottom
    guard nwell -5.2 7.4 5.2 14.6 top

    # Tie the sources to the rails
    foreach k {2 4} {
        set nx [strip 0 8 $k]
        via1 $nx 0
        wire m2 $nx 0 $nx -2.0
        via1 $nx -2.0
        set px [strip 0 1 $k]
        via1 $px $pfet_y
        wire m2 $px $pfet_y $px 14.6
        via1 $px 14.6
    }

    # Wire the copy's drain to out through MKO
    via1 0 $pfet_y
    wire m2 0 $pfet_y 0 $cascode_y
    via1 0 $cascode_y
    via1 0 0
    wire m2 0 0 0 2.2
    wire m2 0 2.2 $cascode_source 2.2
    wire m2 $cascode_source 2.2 $cascode_source $cascode_y
    via1 $cascode_source $cascode_y

    # Join the cascode's top gate contact to the pfet gates
    wire m1 0.645 [expr {$cascode_y + 0.775}] 0.645 [expr {$pfet_y - $pfet_bar}]

    # Bring in, ib and out to the edges on metal 2
    set in_y [expr {$pfet_y + $pfet_bar}]
    via1 [strip 0 1 0] $in_y
    wire m2 -26.5 $in_y [strip 0 1 0] $in_y
    via1 [strip 0 8 0] $nfet_bar
    wire m2 -26.5 $nfet_bar [strip 0 8 0] $nfet_bar
    wire m2 0 6.5 26.5 6.5

    # Label the ports in the schematic's order
    pin vdd m1 1 -4.0 14.45 4.0 14.75
    pin vss m1 2 -25.0 -2.15 25.0 -1.85
    pin in m2 3 -26.65 [expr {$in_y - 0.15}] -26.05 [expr {$in_y + 0.15}]
    pin ib m2 4 -26.65 [expr {$nfet_bar - 0.15}] -26.05 [expr {$nfet_bar + 0.15}]
    pin out m2 5 26.05 6.35 26.65 6.65
}

# Capacitor array of the core
# C1 (A) and C2 (B) are eight 24 um units each. The pattern holds both
# centroids at the middle and gives both the same second moments in x, y
# and xy, so that linear and quadratic gradients cancel. A ring of dummy
# units (D) surrounds them. Every bottom plate lies on one metal 3 sheet on
# vss, and each dummy's top plate is bridged on metal 4 to its own bottom
# plate contact, so that the LVS drops it as a shorted dummy.
#
# The top plates join on metal 5 lines that run in the gaps between rows and
# never over a plate, which keeps C1 and C2 apart. A plate in the left half
# reaches the gap above it and one in the right half the gap below, on a
# metal 4 tab with a via4 beside the plate, since Magic refuses a via4 over
# the plate's own via3 array. Each net then has a trunk on either side,
# with C1 outermost on the left and C2 outermost on the right, so that no
# line crosses a trunk of the other net.

set capacitor_pattern {
    {D D D D D D}
    {D A A B B D}
    {D B B A A D}
    {D B B A A D}
    {D A A B B D}
    {D D D D D D}
}

# Make the kit's unit. Return its cell, its half width and height, and the
# centre and right edge of its bottom plate, from the unit's origin.
proc capacitor_unit {} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 24 l 24]
    set scale [cif scale out]
    lassign [cellname property $cell FIXED_BBOX] px1 py1 px2 py2
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0um 0um
    lassign [box values] bx1 by1 bx2 by2
    delete
    return [list $cell [expr {($bx2 - $bx1) * $scale / 2.0}] [expr {($by2 - $by1) * $scale / 2.0}] \
        [expr {($px1 + $px2) * $scale / 2.0}] [expr {$px2 * $scale}]]
}

proc capacitor_array {x y} {
    global capacitor_pattern
    lassign [capacitor_unit] cell half_width half_height centre plate_right
    set rows [llength $capacitor_pattern]
    set columns [llength [lindex $capacitor_pattern 0]]

    # Space the units by the generator's own 1.2 um between arrayed units
    set dx [expr {2 * $half_width + 1.2}]
    set dy [expr {2 * $half_height + 1.2}]
    set left [expr {$x - $columns * $dx / 2.0}]
    set right [expr {$x + $columns * $dx / 2.0}]
    set bottom [expr {$y - $rows * $dy / 2.0}]
    set top [expr {$y + $rows * $dy / 2.0}]
    puts "capacitor array: $columns by $rows units at a pitch of [format %.2f $dx] by [format %.2f $dy] um"

    # Place the units, bridge the dummies and tab each plate to its gap
    for {set row 0} {$row < $rows} {incr row} {
        set uy [expr {$top - ($row + 0.5) * $dy}]
        for {set column 0} {$column < $columns} {incr column} {
            set ux [expr {$left + ($column + 0.5) * $dx}]
            set kind [lindex $capacitor_pattern $row $column]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um $ux] [um $uy]
            identify [format "unit_%s_%d_%d" $kind $row $column]
            if {$kind eq "D"} {
                rect m4 [expr {$ux + $plate_right - 1.0}] [expr {$uy - 2.0}] [expr {$ux + $half_width - 0.1}] [expr {$uy + 2.0}]
                continue
            }
            set side [expr {$column < $columns / 2 ? "left" : "right"}]
            set gap [expr {$side eq "left" ? $row : $row + 1}]
            set gy [expr {$top - $gap * $dy}]
            set vx [expr {$ux + $centre}]
            set edge [expr {$uy + ($gy > $uy ? 1 : -1) * ($half_height - 1.2)}]
            rect m4 [expr {$vx - 0.59}] [expr {min($gy, $edge)}] [expr {$vx + 0.59}] [expr {max($gy, $edge)}]
            box values [um [expr {$vx - 0.59}]] [um [expr {$gy - 0.59}]] [um [expr {$vx + 0.59}]] [um [expr {$gy + 0.59}]]
            sky130::via4_draw
            lappend vias($gap,$kind) $vx
            set reaches($gap,$kind,$side) $gy
        }
    }

    # Join every bottom plate on metal 3
    rect m3 [expr {$left + 0.6}] [expr {$bottom + 0.6}] [expr {$right - 0.6}] [expr {$top - 0.6}]

    # Run each gap's lines out to the trunks of their net
    set trunk(A,left) [expr {$left - 8.0}]
    set trunk(B,left) [expr {$left - 4.0}]
    set trunk(A,right) [expr {$right + 4.0}]
    set trunk(B,right) [expr {$right + 8.0}]
    foreach key [array names vias] {
        lassign [split $key ,] gap kind
        set gy [expr {$top - $gap * $dy}]
        set x1 [tcl::mathfunc::min {*}$vias($key)]
        set x2 [tcl::mathfunc::max {*}$vias($key)]
        foreach side {left right} {
            if {[info exists reaches($gap,$kind,$side)]} {
                set x1 [expr {min($x1, $trunk($kind,$side))}]
                set x2 [expr {max($x2, $trunk($kind,$side))}]
                lappend ends($kind,$side) $gy
            }
        }
        rect m5 [expr {$x1 - 0.8}] [expr {$gy - 0.8}] [expr {$x2 + 0.8}] [expr {$gy + 0.8}]
    }
    foreach key [array names ends] {
        set tx $trunk($key)
        rect m5 [expr {$tx - 0.8}] [expr {[tcl::mathfunc::min {*}$ends($key)] - 0.8}] \
            [expr {$tx + 0.8}] [expr {[tcl::mathfunc::max {*}$ends($key)] + 0.8}]
    }
    return [list $trunk(A,left) $trunk(B,right) $left $bottom $right $top]
}

# Trial cell of the capacitor array, checked until the core's devices arrive
proc core_capacitors {} {
    puts "drawing core_capacitors"
    cellname create core_capacitors
    load core_capacitors
    lassign [capacitor_array 0 0] trunk_c1 trunk_c2 left bottom right top
    pin c1 m5 1 [expr {$trunk_c1 - 0.8}] -0.8 [expr {$trunk_c1 + 0.8}] 0.8
    pin c2 m5 2 [expr {$trunk_c2 - 0.8}] -0.8 [expr {$trunk_c2 + 0.8}] 0.8
    pin vss m3 3 [expr {$left + 1.0}] [expr {$bottom + 1.0}] [expr {$left + 3.0}] [expr {$bottom + 3.0}]
}

# Write each drawn leaf
foreach leaf {outmirror core_capacitors} {
    $leaf
    select top cell
    set scale [cif scale out]
    puts [format "%s: %.2f um by %.2f um" $leaf [expr {[box width] * $scale}] [expr {[box height] * $scale}]]
    gds write [file join $output $leaf.gds]
    puts "wrote [file join $output $leaf.gds]"
}
quit -noprompt
