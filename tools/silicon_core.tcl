# Core extraction for silicon
#
# Usage: tclsh tools/silicon_core.tcl EXTRACTED OUTPUT
# Copies the core's flat extraction with Magic's over-count of each MIM capacitor taken out.
# Magic counts the metal 4 top plate of a cap_mim_m3_1 over its metal 3 bottom plate as
# wiring, although the MIM's own plate lies between them. Each size is measured on one unit
# drawn and extracted alone, and that capacitance is taken off the wiring between the unit's
# two nets.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl silicon.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh tools/silicon_core.tcl EXTRACTED OUTPUT"
    exit 2
}
lassign $argv extracted output
set work [file join $root build silicon]
file mkdir $work

# Read the extraction
puts "silicon: reading $extracted"
set text [silicon::read_text $extracted]
set units [silicon::mim_units $text]
if {![llength $units]} {
    puts stderr "silicon: $extracted holds no cap_mim_m3_1 between two nets"
    exit 1
}

# Measure the over-count of each size on a lone unit
set sizes [lsort -unique -real [lmap unit $units {lindex $unit 2}]]
set script [file join $work units.tcl]
set handle [open $script w]
puts $handle [silicon::unit_script $sizes $work]
close $handle
foreach name {PDK_ROOT PDK} {
    if {![info exists ::env($name)]} {
        puts stderr "silicon: $name is not set"
        exit 1
    }
}
set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
puts "silicon: extracting lone units of [join $sizes {, }] um in Magic"
if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& [file join $work magic.log]} message]} {
    puts stderr "silicon: Magic failed ($message); see [file join $work magic.log]"
    exit 1
}
set overcount [dict create]
foreach size $sizes {
    set value [silicon::unit_overcount [silicon::read_text [file join $work unit[silicon::size_name $size].spice]]]
    dict set overcount $size $value
    puts [format "silicon: %g um unit over-counted by %.2f fF" $size [expr {$value * 1e15}]]
}

# Take the over-count off the wiring and write the copy
if {[catch {silicon::correct $text $units $overcount} result]} {
    puts stderr "silicon: $result"
    exit 1
}
lassign $result corrected removed
set handle [open $output w]
puts $handle "* Core extraction for silicon, written by tools/silicon_core.tcl from $extracted"
puts $handle "* Magic's over-count of each MIM top plate is taken off the wiring between the unit's nets."
puts -nonewline $handle $corrected
close $handle
dict for {pair farads} $removed {
    puts [format "silicon: %-24s %8.1f fF taken out" [join $pair " to "] [expr {$farads * 1e15}]]
}
puts "silicon: wrote $output"
