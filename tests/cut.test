# Loop-probe netlist copies

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [makeDirectory cut_work]
set case [file join $root tests cases loop_leaf.spice]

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

test unknown_device {a device that the leaf lacks fails} -body {
    cut XM9:1
} -returnCodes error -match glob -result {*has no device XM9*}

cleanupTests
