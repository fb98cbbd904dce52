# Capacitor array check

# Run in Magic from the project's root, after layout/draw.tcl. Checks
# build/layout/core_capacitors.gds with Magic's full DRC, extracts it flat,
# counts its units, and measures C1 and C2 at tt with ngspice against the
# kit's unit, both as the model gives it and as Magic extracts it alone.

set cell core_capacitors
set folder build/layout/check
set pdk $env(PDK_ROOT)/sky130A
file mkdir $folder
set failures 0

proc fail {text} {
    global failures
    puts "FAIL $text"
    incr failures
}

proc extract_flat {name} {
    global folder
    cd $folder
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $name.spice
    cd ../../..
}

# Read the layout
drc off
gds read build/layout/$cell.gds
load $cell
select top cell
expand

# Run Magic's full rules
puts "checking $cell with Magic's full DRC"
drc style drc(full)
drc euclidean on
box grow center 10um
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "DRC $why: [llength $boxes]"
    incr errors [llength $boxes]
}
if {$errors > 0} {
    fail "$errors DRC errors"
} else {
    puts "DRC clean"
}

# Extract the array, capacitance only
puts "extracting $cell"
extract_flat $cell

# Count the units on each net
foreach net {c1 c2 vss other} {
    set units($net) 0
}
set handle [open $folder/$cell.spice]
foreach line [split [read $handle] \n] {
    if {![string match -nocase *cap_mim_m3_1* $line]} {
        continue
    }
    lassign $line name top bottom
    regexp -nocase {w=([0-9.]+)} $line -> w
    regexp -nocase {l=([0-9.]+)} $line -> l
    if {$bottom eq "vss" && [info exists units($top)] && $w == 24 && $l == 24} {
        incr units($top)
    } else {
        incr units(other)
        puts "unexpected unit: $line"
    }
}
close $handle
puts "units: $units(c1) on c1, $units(c2) on c2, $units(vss) shorted dummies, $units(other) others"
if {$units(c1) != 8 || $units(c2) != 8 || $units(vss) != 20 || $units(other) != 0} {
    fail "the array should hold 8 units of 24 um by 24 um on each of c1 and c2, and 20 dummies"
}

# Extract one unit alone, with its plates labelled at its centre
set unit [instance list celldef unit_A_1_1]
puts "extracting the unit $unit alone"
load $unit
box values 0 0 0 0
label top c m4
port make 1
label bottom c m3
port make 2
extract_flat unit

# Measure each net at 1 kHz with the other nets grounded
set deck [open $folder/measure.sp w]
puts $deck [string map [list @PDK@ $pdk @CELL@ $cell @UNIT@ $unit] {* Capacitor array values
.lib @PDK@/libs.tech/combined/sky130.lib.spice tt
.include @CELL@.spice
.include unit.spice
xarray c1 c2 0 @CELL@
xmodel model 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xdrawn drawn 0 @UNIT@
v1 c1 0 dc 0 ac 1
v2 c2 0 dc 0 ac 0
vmodel model 0 dc 0 ac 1
vdrawn drawn 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1k 1k
let scale = 1e12 / (2 * pi * 1e3)
let c1_pf = abs(i(v1)) * scale
let c12_ff = abs(i(v2)) * scale * 1e3
let model_pf = abs(i(vmodel)) * scale
let drawn_pf = abs(i(vdrawn)) * scale
set c1_text = "$&c1_pf"
set c12_text = "$&c12_ff"
set model_text = "$&model_pf"
set drawn_text = "$&drawn_pf"
alter v1 ac = 0
alter v2 ac = 1
ac lin 1 1k 1k
let c2_pf = abs(i(v2)) * 1e12 / (2 * pi * 1e3)
let c1_pf = $c1_text
let c12_ff = $c12_text
let model_pf = $model_text
let drawn_pf = $drawn_text
let ratio_pct = (c1_pf / c2_pf - 1) * 100
let unit_extra_pct = (drawn_pf / model_pf - 1) * 100
let routing_pct = (c1_pf / (8 * drawn_pf) - 1) * 100
let coupling_pct = c12_ff / c1_pf / 10
print c1_pf c2_pf ratio_pct c12_ff coupling_pct model_pf drawn_pf unit_extra_pct routing_pct
.endc
.end}]
close $deck
puts "measuring the array with ngspice"
catch {exec sh -c "cd $folder && ngspice -b measure.sp" 2>@1} output
set measured 1
foreach name {c1_pf c2_pf ratio_pct c12_ff coupling_pct model_pf drawn_pf unit_extra_pct routing_pct} {
    if {[regexp "\\m$name = (\\S+)" $output -> value($name)]} {
        puts "$name = $value($name)"
    } else {
        fail "ngspice printed no $name"
        set measured 0
    }
}

# Judge the ratio, the coupling of the two states and the routing's share,
# which adds alike to C1 and C2 and which the trim absorbs.
# Magic counts the metal 4 plate over the metal 3 plate as wiring, although
# the MIM's own top plate lies between them, so unit_extra_pct is reported
# and the routing is measured against the unit as Magic extracts it.
if {$measured} {
    if {abs($value(ratio_pct)) > 1.0} {
        fail "C1 and C2 differ by $value(ratio_pct)%"
    }
    if {$value(coupling_pct) > 1.0} {
        fail "C1 and C2 couple by $value(coupling_pct)% of C1"
    }
    if {abs($value(routing_pct)) > 2.0} {
        fail "the routing adds $value(routing_pct)% to C1"
    }
}

# Report
if {$failures > 0} {
    puts "capacitor array check FAILED"
    exit 1
}
puts "capacitor array check passed"
exit 0
