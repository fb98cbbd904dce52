# Working-state check of the reference

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
set work [makeDirectory reference_work]
set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
file copy -force [file join $root spice spiceinit] [file join $work .spiceinit]

# Read a file whole
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a deck at tt with the leaves' netlists, run it, and return its outcome and log.
# The outcome is ok, or the error that the run raised.
proc run_case {name leaves body} {
    global work kit root
    puts "reference.test: running $name"
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle ".lib $kit tt"
    foreach leaf $leaves {
        puts $handle ".include $leaf"
    }
    puts $handle [string map [list ROOT $root] $body]
    puts $handle ".end"
    close $handle
    set log [file join $work $name.log]
    if {[catch {spice::run $deck $log} message]} {
        set outcome $message
    } else {
        set outcome ok
    }
    return [list $outcome [read_text $log]]
}

# Write a copy of the reference's netlist with some of its text replaced, and return its path
proc reference_copy {name changes} {
    global work root
    set text [read_text [file join $root build netlist ref.spice]]
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "the reference's netlist holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $work $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Read the nominal current that the check printed for a reference
proc nominal_of {text reference} {
    if {![regexp "working state: $reference carries \\S+ nA out of iref against (\\S+) nA nominal" $text -> nominal]} {
        error "the log prints no working state of $reference"
    }
    return $nominal
}

set leaves {}
foreach leaf {ref trim inmirror core outmirror} {
    lappend leaves [file join $root build netlist $leaf.spice]
}

# The reference alone into nfet diodes, at a checked operating point
set block_body {
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam sheet_high = {sw_sky130_fd_pr__res_high_po_rs}
.options method=gear
Vdd vdd 0 1.8
Vhalf half 0 0.5
xref vdd 0 iref ibin ibout ref
Xloadref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadbin ibin ibin 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadout ibout ibout 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.temp TEMPERATURE
.control
alias take_analysis op
set analysis_depth = 0
alter @b.xref.xrx.x0.brbody[tc1] = -2.47e-3
alter @b.xref.xrx.x0.brbody[tc2] = 2.7e-6
set no_cores
REFERENCES
.include ROOT/benches/include/analysis.ctl
let case_figure = 1
print case_figure
.endc
}
set plain_references "set references = ( xref )\nset reference_supplies = ( vdd )\nset reference_outputs = ( iref ibin ibout )"

# Newton's false state at tt, 10 C, where the channel with its K-branch cascode once put nmid at 14 kV
# (the review's case, fcode 14). Newton's landing depends on all that surrounds it, and the revised
# core's channel no longer lands there, so the reference runs alone with a nodeset that starts
# every net at the values of that landing, and the deck keeps Newton's result for the check.
set false_state ".nodeset v(xref.nmid)=14.31k v(xref.pgate)=-0.631 v(xref.ngate)=0.944 v(xref.ncascode)=1.731\n+ v(xref.ndrain)=-0.733 v(xref.nres)=-0.854"

test false_state_newton {Newton's operating point in the false state fails the check and prints no figure} -body {
    set body [string map [list REFERENCES "set newton_operating_point\n$plain_references" TEMPERATURE "10\n$false_state"] $block_body]
    lassign [run_case false_newton [list [lindex $leaves 0]] $body] outcome text
    list [string match "*xref is not in its working state*outside the supply*" $outcome] \
        [regexp {case_figure\s*=} $text] [regexp {working state: xref carries} $text]
} -result {1 0 0}

# Run the reference alone at 27 C, from the netlists given
proc block_case {name leaves} {
    global block_body plain_references
    return [run_case $name $leaves [string map [list REFERENCES $plain_references TEMPERATURE 27] $block_body]]
}

test nominal_cold {the nominal at tt, 0 C follows both sheets' coefficients and absolute temperature} -body {
    lassign [run_case nominal_cold [list [lindex $leaves 0]] [string map [list REFERENCES $plain_references TEMPERATURE 0] $block_body]] outcome text
    list $outcome [format %.2f [nominal_of $text xref]]
} -result {ok 7.12}

test nominal_hot {the nominal at tt, 70 C follows both sheets' coefficients and absolute temperature} -body {
    lassign [run_case nominal_hot [list [lindex $leaves 0]] [string map [list REFERENCES $plain_references TEMPERATURE 70] $block_body]] outcome text
    list $outcome [format %.2f [nominal_of $text xref]]
} -result {ok 9.37}

test twice_the_current {a reference on half its string carries twice its nominal and fails} -body {
    set copy [reference_copy half_string {L=882 L=441 L=9776 L=4888}]
    lassign [block_case twice [list $copy]] outcome text
    list [string match "*xref is not in its working state: iref*nominal*" $outcome] [regexp {case_figure\s*=} $text]
} -result {1 0}

test never_started {a reference whose start-up drives a dangling net stays off in a start-up transient and fails} -body {
    set copy [reference_copy no_start {{XMSTART ncascode} {XMSTART start_open}}]
    set body [string map [list REFERENCES "set startup_operating_point\n$plain_references" TEMPERATURE 27] $block_body]
    lassign [run_case never_started [list $copy] $body] outcome text
    list [string match "*xref is not in its working state: iref*nominal*" $outcome] [regexp {case_figure\s*=} $text]
} -result {1 0}

test node_above_supply {a node above the reference's supply fails} -body {
    set references "set references = ( xref )\nset reference_supplies = ( half )\nset reference_outputs = ( iref ibin ibout )"
    lassign [run_case above [list [lindex $leaves 0]] [string map [list REFERENCES $references TEMPERATURE 27] $block_body]] outcome text
    list [string match "*xref is not in its working state:*outside the supply*" $outcome] [regexp {case_figure\s*=} $text]
} -result {1 0}

test missing_node {a node that the reference does not have fails} -body {
    set references "$plain_references\nset reference_nodes = ( ngate nowhere )"
    lassign [run_case missing [list [lindex $leaves 0]] [string map [list REFERENCES $references TEMPERATURE 27] $block_body]] outcome text
    list [string match "*nowhere*" $outcome] [regexp {case_figure\s*=} $text]
} -result {1 0}

test no_references {a deck that names no reference fails} -body {
    lassign [run_case none [list [lindex $leaves 0]] [string map [list REFERENCES "" TEMPERATURE 27] $block_body]] outcome text
    list [string match "*given no references*" $outcome] [regexp {case_figure\s*=} $text]
} -result {1 0}

cleanupTests
