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

# Draw a via2 or a via3 centred on a point.
proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Draw a wire, 0.3 wide unless told, between two points on one axis.
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Label a port on metal and number it in the schematic's order.
proc pin {name layer index x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Place a kit device with its origin at x, y. Devices of equal parameters share one cell.
proc device {instance model x y args} {
    global kit_cells
    set key [list $model {*}$args]
    if {![info exists kit_cells($key)]} {
        set kit_cells($key) [magic::gencell_makecell sky130::$model {*}$args]
    }
    set cell $kit_cells($key)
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
            top    {set line [list [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2]}
            bottom {set line [list [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1]}
            left   {set line [list $x1 [expr {$y1 + 0.4}] $x1 [expr {$y2 - 0.4}]]}
            right  {set line [list $x2 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]]}
        }
        lassign $line lx1 ly1 lx2 ly2
        set across [expr {$lx1 == $lx2 ? {e w} : {n s}}]
        box values [um $lx1] [um $ly1] [um $lx2] [um $ly2]
        foreach direction $across {box grow $direction 0.085um}
        sky130::mcon_draw
        foreach direction $across {box grow $direction 0.115um}
        paint m1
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
# and xy, so that linear and quadratic gradients cancel. A ring of units
# surrounds them, the filters of bias_out (O) on the left and of bias_in (I)
# on the right, eight units each, and four dummies (D). Every bottom plate
# lies on one metal 3 sheet on vss, and each dummy's top plate is bridged on
# metal 4 to its own bottom plate contact, so that the LVS drops it as a
# shorted dummy.
#
# The top plates join on metal 5 lines that run in the gaps between rows and
# never over a plate, which keeps C1 and C2 apart. A plate in the left half
# reaches the gap above it and one in the right half the gap below, on a
# metal 4 tab with a via4 beside the plate, since Magic refuses a via4 over
# the plate's own via3 array. Each net then has a trunk on either side,
# with C1 outermost on the left and C2 outermost on the right, so that no
# line crosses a trunk of the other net.
#
# The filter units join on metal 4 alone, since the lines of C1 and C2 fill
# the gaps beside the side columns. Each unit of a side column is bridged to
# the one above it across the gap, under two lines of C1 and two of C2 in
# each column. The top and bottom rows' filter units tab to buses of their
# net just above and below the array, as a unit's bottom plate contact
# blocks metal 4 between two neighbours in a row.

set capacitor_pattern {
    {O O D D I I}
    {O A A B B I}
    {O B B A A I}
    {O B B A A I}
    {O A A B B I}
    {O O D D I I}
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

# Buses gives each filter kind the height of its top bus above the array
# and the x where that bus ends, on its spine.
proc capacitor_array {x y buses} {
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
            if {[dict exists $buses $kind]} {
                set vx [expr {$ux + $centre}]
                set inner [expr {$half_height - 1.2}]
                if {$row > 0 && [lindex $capacitor_pattern [expr {$row - 1}] $column] eq $kind} {
                    rect m4 [expr {$vx - 0.5}] [expr {$uy + $inner}] [expr {$vx + 0.5}] [expr {$uy + $dy - $inner}]
                }
                if {$row == 0} {
                    set by [expr {$top + [lindex [dict get $buses $kind] 0]}]
                    rect m4 [expr {$vx - 0.59}] [expr {$uy + $inner}] [expr {$vx + 0.59}] [expr {$by + 0.3}]
                    lappend top_tabs($kind) $vx
                }
                if {$row == $rows - 1} {
                    rect m4 [expr {$vx - 0.59}] [expr {$bottom - 0.8}] [expr {$vx + 0.59}] [expr {$uy - $inner}]
                    lappend bottom_tabs($kind) $vx
                }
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

    # Join the filters' tabs on their buses, the top ones out to their spines
    foreach kind [array names top_tabs] {
        lassign [dict get $buses $kind] height end
        set by [expr {$top + $height}]
        set xs [concat $top_tabs($kind) $end]
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.59}] [expr {$by - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.59}] [expr {$by + 0.3}]
    }
    foreach kind [array names bottom_tabs] {
        rect m4 [expr {[tcl::mathfunc::min {*}$bottom_tabs($kind)] - 0.59}] [expr {$bottom - 1.4}] \
            [expr {[tcl::mathfunc::max {*}$bottom_tabs($kind)] + 0.59}] [expr {$bottom - 0.8}]
    }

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

# Core
# Every transistor is one kit device of one finger, as the schematic has it.
# The devices of a row sit at a pitch of their length plus 1.5 um. Each
# terminal rises or falls on a metal 2 stub to a metal 3 track of its net
# that runs along the row, and the tracks of different rows meet on metal 4
# spines. A row owns its tracks, so stubs of two rows never share a stretch
# of metal 2. Each row sits in a guard ring of its own, a substrate ring on
# vss for nfets and an n-well ring on vdd for pfets, whose sides take the
# rail tracks. The capacitor array lies below the rows, with CDB, CDF,
# CSINK_OUT, CMILLER_IN and CVK between.

set track_pitch 0.9
set device_gap 1.5
set tracks {}
set dummies 0

# Wire one terminal to the track of its net.
proc stub {x y track_y} {
    via1 $x $y
    wire m2 $x $y $x $track_y
    via2 $x $track_y
}

# Place a row in a guard ring whose bottom side lies at bottom, and return
# the y of its top side. A segment is {x model w l entries}, its entries
# placed from x with device_gap between neighbouring gates. An entry is
# {instance gate source drain}, or D for a dummy whose terminals all sit on
# the rail. A unit's entry may end with a cascode {instance drain l} on the
# unit's gate, which takes the unit's drain strip as its source, so that the
# net between them is that strip alone.
# Above and below name the row's tracks, nearest first. A track reaches the
# spine of its net, the cell's edge for a port, and the ring's sides for
# the rail. A track named shield is a further rail track between two others.
# Rows stack with their rings' sides shared, so that no diffusion lies
# farther than the latch-up rules allow from a tap.
proc row {bottom rail segments above below} {
    global track_pitch device_gap tracks dummies spine_x port_x port_y ring_x

    # Set the row's centre line from the tallest device
    set half 0
    foreach segment $segments {
        set half [expr {max($half, [lindex $segment 2] / 2.0 + 0.44)}]
    }
    set clearance 0.7
    set margin 1.0
    set y [expr {$bottom + $margin + $half + $clearance * ([llength $below] > 0)}]
    set y [expr {$y + max(0, [llength $below] - 1) * $track_pitch}]
    set shields {}
    foreach side {1 -1} names [list $above $below] {
        set step 0
        foreach net $names {
            set track_y [expr {$y + $side * ($half + $clearance + $step * $track_pitch)}]
            if {$net eq "shield"} {
                lappend shields $track_y
            } else {
                set level($net) $track_y
            }
            incr step
        }
    }
    set top [expr {$y + $half + $margin + $clearance * ([llength $above] > 0)}]
    set top [expr {$top + max(0, [llength $above] - 1) * $track_pitch}]

    # Draw the ring, with metal 1 on every side for the rail
    lassign $ring_x($rail) left right
    guard [expr {$rail eq "vdd" ? "nwell" : "substrate"}] $left $bottom $right $top {top bottom left right}

    # Place the devices and run a stub from each terminal to its track
    foreach segment $segments {
        lassign $segment x model w l entries
        set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
        set strip [expr {max(0, $w / 2.0 - 0.2)}]
        foreach entry $entries {
            if {$entry eq "D"} {
                set entry [list dummy[incr dummies] $rail $rail $rail]
            }
            lassign $entry instance gate source drain cascode
            device $instance $model $x $y w $w l $l nf 1 guard 0
            set strip_x [expr {$x + $l / 2.0 + 0.145}]
            set terminals [list $x [expr {$x - $l / 2.0 - 0.145}] $strip_x]
            set right [expr {$x + $l / 2.0}]

            # Set the cascode on the unit's drain strip, and stub the cascode's drain in its place
            set inner $drain
            if {$cascode ne ""} {
                lassign $cascode cascode_instance drain cascode_l
                set cascode_x [expr {$right + 0.29 + $cascode_l / 2.0}]
                device $cascode_instance $model $cascode_x $y w $w l $cascode_l nf 1 guard 0
                set right [expr {$cascode_x + $cascode_l / 2.0}]
                lset terminals 2 [expr {$right + 0.145}]
            }
            foreach net [list $gate $source $drain] column $terminals \
                offset [list [expr {$w / 2.0 + $reach}] $strip $strip] {
                if {![info exists level($net)]} {
                    error "the row at $bottom has no track for $net"
                }
                set side [expr {$level($net) > $y ? 1 : -1}]
                stub $column [expr {$y + $side * $offset}] $level($net)
                lappend columns($net) $column
            }

            # Join the cascode's gate to the unit's on metal 1, away from the gate's track.
            # Label the shared strip, because the LVS cannot tell a group's cascoded units apart.
            if {$cascode ne ""} {
                set bridge_y [expr {$y - ($level($gate) > $y ? 1 : -1) * ($w / 2.0 + $reach)}]
                rect m1 [expr {$x + $l / 2.0 - 0.1}] [expr {$bridge_y - 0.115}] \
                    [expr {$cascode_x - 0.1}] [expr {$bridge_y + 0.115}]
                box values [um [expr {$strip_x - 0.05}]] [um [expr {$y - 0.05}]] \
                    [um [expr {$strip_x + 0.05}]] [um [expr {$y + 0.05}]]
                label $inner c m1
            }
            set x [expr {$right + $device_gap + $l / 2.0}]
        }
    }

    # Draw the tracks
    foreach net [array names level] {
        set ends $columns($net)
        foreach extra {spine_x port_x ring_x} {
            if {[info exists ${extra}($net)]} {
                lappend ends {*}[set ${extra}($net)]
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
        wire m3 $x1 $level($net) $x2 $level($net) 0.4
        lappend tracks [list $net $level($net) $x1 $x2]
        if {[info exists port_x($net)]} {
            set port_y($net) $level($net)
        }
        if {[info exists ring_x($net)]} {
            foreach rx $ring_x($net) {
                via1 $rx $level($net)
                via2 $rx $level($net)
            }
        }
    }

    # Draw the shields, rail tracks from side to side that carry no stub
    lassign $ring_x($rail) left right
    foreach track_y $shields {
        wire m3 $left $track_y $right $track_y 0.4
        foreach rx [list $left $right] {
            via1 $rx $track_y
            via2 $rx $track_y
        }
    }
    return $top
}

# Join every track of a net that crosses x on a metal 4 spine, down or up
# to any further points given.
proc spine {net x args} {
    global tracks
    set points $args
    foreach track $tracks {
        lassign $track name y x1 x2
        if {$name eq $net && $x > $x1 && $x < $x2} {
            via3 $x $y
            lappend points $y
        }
    }
    if {[llength $points] < 2} {
        error "spine of $net at $x joins fewer than two points"
    }
    wire m4 $x [tcl::mathfunc::min {*}$points] $x [tcl::mathfunc::max {*}$points] 0.4
}

proc core {} {
    global capacitor_pattern spine_x port_x port_y ring_x
    puts "drawing core"
    cellname create core
    load core

    # Set the spines, the port edges and the ring sides. No spine crosses the
    # input's track, which runs from x = -18 to 24 in the row of the
    # translinear groups. vk stands left of every row's devices, where it
    # crosses no track of in, out or the levels. sink_out stands left of the
    # sink_in tracks of the nfet rows, so that the two sinks' spines cross
    # the other's track once in all. A coupling of 0.1 fF between the sinks
    # moves the gain at 100 kHz by about 0.2 dB.
    array set spine_x [list vk -100 pe -56 s3 -52 df -50 de -47 nq -36 nv -30 \
        db -25 pa -20 ifc -10 da -8 dc -2 s1 8 x 29 sink_out 40 level_out 61 bias_out 65 \
        sink_in 75 bias_in 85]

    # Draw the capacitor array, whose outermost trunks are c1 on the left and
    # c2 on the right. The bias_in filters' bus passes under the end of
    # bias_out's spine, and bias_out's bus over the tabs of bias_in.
    set bus_height [dict create bias_in 0.5 bias_out 2.0]
    lassign [capacitor_array 0 0 [list I [list [dict get $bus_height bias_in] $spine_x(bias_in)] \
        O [list [dict get $bus_height bias_out] $spine_x(bias_out)]]] trunk_c1 trunk_c2 left bottom right top
    set unit_height [expr {($top - $bottom) / [llength $capacitor_pattern]}]
    set spine_x(c1) $trunk_c1
    set spine_x(c2) $trunk_c2
    set ring 110
    set edge_left [expr {-$ring - 0.8}]
    set edge_right [expr {$ring + 0.8}]
    array set port_x [list in -17.5 out $edge_right ifc $edge_left iq $edge_left]
    array set ring_x [list vss [list -$ring $ring] vdd [list -$ring $ring]]

    # Place CDB, CDF, CSINK_OUT, CMILLER_IN and CVK between the array and the
    # rings. CMILLER_IN takes level_in on the kit's bottom plate contact, a
    # metal 4 strip 5.67 um right of the unit's origin, which lies 0.73 um
    # right of the top plate's middle.
    set spine_x(level_in) [expr {$spine_x(sink_in) + 6.4}]
    set compensation_y [expr {$top + 9.2}]
    device CDB sky130_fd_pr__cap_mim_m3_1 $spine_x(db) $compensation_y w 12 l 12
    device CDF sky130_fd_pr__cap_mim_m3_1 $spine_x(df) $compensation_y w 12 l 12
    set sink_centre [expr {$spine_x(sink_out) + 0.73}]
    device CSINK_OUT sky130_fd_pr__cap_mim_m3_1 $sink_centre $compensation_y w 10 l 10
    device CMILLER_IN sky130_fd_pr__cap_mim_m3_1 [expr {$spine_x(sink_in) + 0.73}] $compensation_y w 10 l 10
    device CVK sky130_fd_pr__cap_mim_m3_1 $spine_x(vk) $compensation_y w 16 l 16

    # Nfet rows in substrate rings
    # The two diode units NQ and NQB sit at the centre of their four copies.
    # MSINK_OUT sits left of MSINK_IN, beside the sink_out spine.
    set ring_bottom [expr {$compensation_y + 9.0}]
    set cursor [row $ring_bottom vss {
        {-99 sky130_fd_pr__nfet_01v8 4 16 {D {NQ2A nq vss c2} {NQ2B nq vss c2} {NQ nq vss nq} {NQB nq vss nq}
            {NQ2C nq vss c2} {NQ2D nq vss c2} D}}
        {44 sky130_fd_pr__nfet_01v8 4 4 {D {MSINK_OUT sink_out vss level_out} D {MSINK_IN sink_in vss level_in} D}}
    } {c2 nq level_out sink_out shield level_in sink_in vss} {}]

    # Set MD1, MIN and MOUT beside group 1, same row and same orientation,
    # and the four followers together beside them. MD1 sits between the
    # dummies of groups 3 and 1. A dummy between MIN and MOUT keeps the
    # input's drain strip off level_out. The input's track lies below the vss
    # track, so that the bottom gate contacts of MB, MC and MOUT face grounded
    # metal, and no other track overlaps it. The output followers' drains rise
    # to sink_out beside level_out and the input followers' fall to sink_in,
    # so that no stub of one sink crosses the other's track.
    set cursor [row $cursor vss {
        {-72.5 sky130_fd_pr__nfet_01v8_lvt 8 4 {D {ME1 c1 s3 de} {MF1 c2 s3 df} {MF2 c2 s3 df} {ME2 c1 s3 de} {ME3 c1 s3 de} {MF3 c2 s3 df} D
            {MD1 nv s1 nv} D {MA1 in s1 da} {MB1 c1 s1 db} {MC1 c2 s1 dc} {MC2 c2 s1 dc} {MB2 c1 s1 db} {MA2 in s1 da} D
            {MIN in level_in in} D {MOUT c2 level_out x} D
            {MFOLLOW_IN0 bias_in level_in sink_in} D {MFOLLOW_OUT0 bias_out level_out sink_out} D
            {MFOLLOW_OUT1 bias_out level_out sink_out} D {MFOLLOW_IN1 bias_in level_in sink_in} D}}
    } {s1 nv s3 da dc de db df level_out sink_out x shield level_in c1 c2} {vss in sink_in bias_in shield bias_out}]

    # Set the tails MT3 and MT1, the cascodes and MD2 on vk. A shield keeps
    # the vk track off the bias_out string above.
    set cursor [row $cursor vss {
        {-60 sky130_fd_pr__nfet_01v8 0.5 20 {{MT3 df vss s3}}}
        {-45 sky130_fd_pr__nfet_01v8_lvt 1 1 {{MKE vk de pe}}}
        {-31 sky130_fd_pr__nfet_01v8_lvt 0.5 4 {{MD2 vk nv vk}}}
        {-5 sky130_fd_pr__nfet_01v8_lvt 0.5 1 {D {MKA vk da pa} {MKC vk dc c1} D}}
        {16 sky130_fd_pr__nfet_01v8 0.5 20 {{MT1 db vss s1}}}
        {30 sky130_fd_pr__nfet_01v8_lvt 4 2 {{MOC vk x out}}}
    } {pa pe c1 vk shield} {vss da dc de s1 s3 db df nv x out}]

    # Interleave the two bias strings, each four units in series. The
    # bias_in string takes its tracks above the row and bias_out's below, so
    # that no stub of one string crosses a track of the other.
    set cursor [row $cursor vss {
        {-96.75 sky130_fd_pr__nfet_01v8 4 20 {D {MDIODE_IN0 bias_in bias_in1 bias_in} {MDIODE_OUT0 bias_out bias_out1 bias_out}
            {MDIODE_OUT1 bias_out bias_out2 bias_out1} {MDIODE_IN1 bias_in bias_in2 bias_in1}
            {MDIODE_IN2 bias_in bias_in3 bias_in2} {MDIODE_OUT2 bias_out bias_out3 bias_out2}
            {MDIODE_OUT3 bias_out vss bias_out3} {MDIODE_IN3 bias_in vss bias_in3} D}}
    } {bias_in bias_in1 bias_in2 bias_in3} {vss bias_out bias_out1 bias_out2 bias_out3}]

    # Pfet rows in n-well rings
    # PQA and PQB sit between PQ2A and PQ2B in the middle and PQ2C and PQ2D
    # outside. This row is the widest and sets the rings' span.
    set cursor [row [expr {$cursor + 3.0}] vdd {
        {-102.04 sky130_fd_pr__pfet_01v8 4 12 {D {PE2 pe vdd ke2 {PKE2 c2 0.5}} {PE pe vdd ke {PKE pe 0.5}} D}}
        {-50.46 sky130_fd_pr__pfet_01v8 2 4 {D {PA pa vdd pa} {PA2 pa vdd c1} D}}
        {-22.46 sky130_fd_pr__pfet_01v8 4 16 {D {PQ2C iq vdd nq} {PQA iq vdd iq} {PQ2A iq vdd nq} {PQ2B iq vdd nq}
            {PQB iq vdd iq} {PQ2D iq vdd nq} D}}
    } {vdd} {pe pa c1 c2 iq nq}]

    # Set the 27 Ifc units in a 3 by 9 common-centroid block. The middle row
    # holds PV at the centre with PB and PF about it. The outer rows hold
    # PFC1 and PFC2 at their centres and the feeds of the two levels, those
    # of the output level in the left half of the bottom row and those of the
    # input level in its right half. Each outer row is the mirror image of
    # itself with the levels exchanged, and the top row is the bottom one
    # with the levels exchanged. Every group is then point-symmetric about
    # the block's centre, and each unit of one level has a unit of the other
    # at its mirror image. The halves keep the bottom row's sink tracks clear
    # of the other sink's spine. Every cascode sits on its unit's right. The
    # middle row starts further left because each of its units carries a
    # cascode, so that all three rows centre on x = 0.
    set feed_rows {
        {{PFEED_OUT0 ifc vdd sink_out} {PDIODE_OUT ifc vdd bias_out} {PFEED_OUT1 ifc vdd sink_out} {PDIODE_IN ifc vdd bias_in}
         {PFC1 ifc vdd kfc1 {PKFC1 ifc 0.5}} {PDIODE_OUT1 ifc vdd bias_out} {PFEED_IN0 ifc vdd sink_in}
         {PDIODE_IN1 ifc vdd bias_in} {PFEED_IN1 ifc vdd sink_in}}
        {{PF1 ifc vdd kf1 {PKF1 df 0.5}} {PB1 ifc vdd kb1 {PKB1 db 0.5}} {PF2 ifc vdd kf2 {PKF2 df 0.5}}
         {PB2 ifc vdd kb2 {PKB2 db 0.5}} {PV ifc vdd kv {PKV vk 0.5}} {PB3 ifc vdd kb3 {PKB3 db 0.5}}
         {PF3 ifc vdd kf3 {PKF3 df 0.5}} {PB4 ifc vdd kb4 {PKB4 db 0.5}} {PF4 ifc vdd kf4 {PKF4 df 0.5}}}
        {{PFEED_IN2 ifc vdd sink_in} {PDIODE_IN2 ifc vdd bias_in} {PFEED_IN3 ifc vdd sink_in} {PDIODE_OUT2 ifc vdd bias_out}
         {PFC2 ifc vdd kfc2 {PKFC2 ifc 0.5}} {PDIODE_IN3 ifc vdd bias_in} {PFEED_OUT2 ifc vdd sink_out}
         {PDIODE_OUT3 ifc vdd bias_out} {PFEED_OUT3 ifc vdd sink_out}}
    }

    # Keep the sink tracks and db off ifc behind vdd or a shield, since
    # either coupling to ifc raises the gain at 100 kHz
    set level_above {vdd sink_in bias_in}
    set level_below {ifc shield sink_out bias_out}
    foreach units $feed_rows start {-87.895 -91.055 -87.895} \
        above [list $level_above {vk vdd} $level_above] below [list $level_below {ifc shield db df} $level_below] {
        set cursor [row $cursor vdd [list [list $start sky130_fd_pr__pfet_01v8 4 16 [concat D $units D]]] $above $below]
    }
    set well_top $cursor

    # Bring c1 and c2 up from the trunks, which end at most two units below the array's top
    set landing [expr {$top + 2.2}]
    foreach net {c1 c2} {
        set tx $spine_x($net)
        wire m5 $tx [expr {$top - 2 * $unit_height}] $tx [expr {$top + 3.0}] 1.6
        box values [um [expr {$tx - 0.59}]] [um [expr {$landing - 0.59}]] [um [expr {$tx + 0.59}]] [um [expr {$landing + 0.59}]]
        sky130::via4_draw
        spine $net $tx $landing
    }

    # Join the rows on their spines, and the capacitors' nets down to their plates
    foreach net {db df vk sink_out sink_in level_in} {
        spine $net $spine_x($net) $compensation_y
    }
    dict for {net height} $bus_height {
        spine $net $spine_x($net) [expr {$top + $height}]
    }
    foreach net {pa da dc de nq nv s1 s3 x pe ifc level_out} {
        spine $net $spine_x($net)
    }

    # Tie the bottom plates of the array and of CDB, CDF, CSINK_OUT and CVK to the lowest ring
    foreach sx [list [expr {$spine_x(db) - 4.0}] [expr {$spine_x(df) - 4.0}] [expr {$sink_centre - 4.0}] \
        [expr {$spine_x(vk) - 4.0}]] {
        wire m3 $sx [expr {$top - 1.0}] $sx $ring_bottom 2.0
        via2 $sx $ring_bottom
        via1 $sx $ring_bottom
    }

    # Label the ports in the schematic's order
    pin vdd m1 1 -20 [expr {$well_top - 0.15}] 20 [expr {$well_top + 0.15}]
    pin vss m1 2 -20 [expr {$ring_bottom - 0.15}] 20 [expr {$ring_bottom + 0.15}]
    foreach net {in ifc iq out} index {3 4 5 6} {
        pin $net m3 $index [expr {$port_x($net) - 0.3}] [expr {$port_y($net) - 0.2}] \
            [expr {$port_x($net) + 0.3}] [expr {$port_y($net) + 0.2}]
    }
}

# Write each drawn leaf
foreach leaf {outmirror core} {
    $leaf
    select top cell
    set scale [cif scale out]
    puts [format "%s: %.2f um by %.2f um" $leaf [expr {[box width] * $scale}] [expr {[box height] * $scale}]]
    gds write [file join $output $leaf.gds]
    puts "wrote [file join $output $leaf.gds]"
}
quit -noprompt
