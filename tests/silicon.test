# MIM over-count of Magic's extraction

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl silicon.tcl]
set cases [file join $root tests cases]
set core [silicon::read_text [file join $cases silicon_core.spice]]

# Return the value of the capacitor on the line that starts with a name.
proc capacitor {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            return [lindex $words 3]
        }
    }
    error "no $name"
}

test unit_overcount {a lone unit's extraction gives the capacitance between its plates} -body {
    expr {abs([silicon::unit_overcount [silicon::read_text [file join $cases silicon_unit.spice]]] - 51.0837e-15) < 1e-19}
} -result 1

test unit_missing_device {a unit's extraction without the MIM fails} -body {
    silicon::unit_overcount "C0 a b 51f\n"
} -returnCodes error -match glob -result {*no cap_mim_m3_1*}

test unit_two_capacitors {a unit's extraction with two capacitors between its plates fails} -body {
    silicon::unit_overcount "X0 a b sky130_fd_pr__cap_mim_m3_1 l=24 w=24\nC0 a b 51f\nC1 b a 2f\n"
} -returnCodes error -match glob -result {*2 capacitors*}

test units_skip_dummies {the units list leaves out dummies with both plates on one net} -body {
    silicon::mim_units $core
} -result {{c1 vss 24} {c1 vss 24} {db vss 12}}

test units_garbled {a unit without its size fails} -body {
    silicon::mim_units "X1 c1 vss sky130_fd_pr__cap_mim_m3_1 l=24\n"
} -returnCodes error -match glob -result {*gives no w and l*}

test correct_known {two 51 fF units come off the largest c1 wiring, the 12 um unit off db} -body {
    lassign [silicon::correct $core [silicon::mim_units $core] {24 51e-15 12 13e-15}] text removed
    list [format %.1f [expr {[capacitor $text Cw1] * 1e15}]] [capacitor $text Cw2] \
        [format %.1f [expr {[capacitor $text Cw3] * 1e15}]] [capacitor $text Cw0]
} -result {38.0 3.0e-15 9.0 2.7e-15}

test correct_order {the largest capacitor is taken whichever comes first} -body {
    set swapped [string map {"Cw1 vss c1 1.4e-13" "Cw1 vss c1 3.0e-15" "Cw2 c1 vss 3.0e-15" "Cw2 c1 vss 1.4e-13"} $core]
    lassign [silicon::correct $swapped [silicon::mim_units $swapped] {24 51e-15 12 13e-15}] text
    list [capacitor $text Cw1] [format %.1f [expr {[capacitor $text Cw2] * 1e15}]]
} -result {3.0e-15 38.0}

test correct_no_wiring {a unit whose nets have no wiring capacitor fails} -body {
    set bare [string map {"Cw3 db vss 2.2e-14" ""} $core]
    silicon::correct $bare [silicon::mim_units $bare] {24 51e-15 12 13e-15}
} -returnCodes error -match glob -result {*no wiring capacitor joins db and vss*}

test correct_too_small {wiring smaller than the over-count fails rather than going negative} -body {
    silicon::correct $core [silicon::mim_units $core] {24 80e-15 12 13e-15}
} -returnCodes error -match glob -result {*not more than*}

test value_units {values with and without a unit read alike} -body {
    list [silicon::value 51.08f] [silicon::value 5.108e-14] [expr {abs([silicon::value 1.5p] - 1.5e-12) < 1e-24}]
} -result {5.108e-14 5.108e-14 1}

test value_garbled {a garbled value fails} -body {
    silicon::value 51.08fF
} -returnCodes error -match glob -result {*not a capacitance*}

test missing_file {a missing extraction fails} -body {
    silicon::read_text [file join $cases no_such_core.spice]
} -returnCodes error -match glob -result {*is missing}

cleanupTests
