# Loop-probe netlist copies

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [makeDirectory cut_work]
set case [file join $root tests cases loop_leaf.spice]
set pair [file join $root tests cases loop_pair.spice]

proc cut {args} {
    global root work case
    exec tclsh [file join $root tools cut_wires.tcl] $case leaf $case top xleaf $work/probed.spice {*}$args
    set handle [open $work/probed.spice r]
    set text [read $handle]
    close $handle
    return $text
}

test moves_one_terminal {the cut moves the named gate alone onto NET_cut} -body {
    set text [cut XM1:1]
    list [regexp {(?n)^XM1 a b_cut vss vss } $text] [regexp {(?n)^XM2 b a vdd vdd } $text] [regexp {(?n)^C1 b vss } $text]
} -result {1 1 1}

test brings_out_ports {the leaf and the top bring both ends out as ports} -body {
    set text [cut XM1:1]
    list [regexp {(?n)^\.subckt leaf_probed vdd vss a b b b_cut$} $text] \
        [regexp {(?n)^\.subckt top_probed vdd vss out b b_cut$} $text] \
        [regexp {(?n)^xleaf vdd vss out inner b b_cut leaf_probed$} $text]
} -result {1 1 1}

test continuation_lines {a device written over two lines keeps its parameters} -body {
    set text [cut XM1:1]
    regexp {(?n)^XM1 a b_cut vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1$} $text
} -result 1

# Cut two leaves of one top
proc cut_pair {args} {
    global root pair work
    exec tclsh [file join $root tools cut_wires.tcl] $pair leaf $pair pair xleaf $work/pair.spice {*}$args
    set handle [open $work/pair.spice r]
    set text [read $handle]
    close $handle
    return $text
}

test two_leaves {a second group after + cuts a second leaf and the top brings its ports out after the first} -body {
    set text [cut_pair XM1:1 + $pair other xother XN1:1]
    list [regexp {(?n)^\.subckt leaf_probed vdd vss a b b b_cut$} $text] \
        [regexp {(?n)^\.subckt other_probed vdd vss in out gate gate_cut$} $text] \
        [regexp {(?n)^XN1 out gate_cut in vss } $text] \
        [regexp {(?n)^\.subckt pair_probed vdd vss out b b_cut gate gate_cut$} $text] \
        [regexp {(?n)^xleaf vdd vss out inner b b_cut leaf_probed$} $text] \
        [regexp {(?n)^xother vdd vss inner out gate gate_cut other_probed$} $text]
} -result {1 1 1 1 1 1}

test port_taken {a cut net that is already a port of the top fails} -body {
    cut_pair XM1:1 + $pair other xother XN1:0
} -returnCodes error -match glob -result {*net out of other is already a port of pair*}

test missing_instance {a second group naming an instance that the top lacks fails} -body {
    cut_pair XM1:1 + $pair other xnone XN1:1
} -returnCodes error -match glob -result {*pair has no instance xnone*}

test unknown_device {a device that the leaf lacks fails} -body {
    cut XM9:1
} -returnCodes error -match glob -result {*has no device XM9*}

cleanupTests
