# Working-state check of the core

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
set work [makeDirectory core_state_work]
set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
file copy -force [file join $root spice spiceinit] [file join $work .spiceinit]

# The core netlist before its drains were referred to the levels, kept as this test's fixture
set dead_core [file join $root tests cases core_dead_state.spice]

# Read a file whole
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a deck at a process corner, run it, and return its outcome and log.
# The outcome is ok, or the error that the run raised.
proc run_case {name process body} {
    global work kit root dead_core
    puts "core_state.test: running $name"
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle ".lib $kit $process"
    puts $handle [string map [list ROOT $root CORE $dead_core] $body]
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

# Count the lines of a log that match a pattern
proc count_lines {text pattern} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

# The core in its fixture, fed by bench currents and loaded by the output mirror, at the checked
# operating point of the core bench
set fixture_body {
.include ROOT/build/netlist/outmirror.spice
.include CORE
.temp TEMPERATURE
.param vdd=VDD
.param input_current=7.7n input_capacitance=0.5p ifc_current=IFC iq_current=IQ ibout_current=8n
.include ROOT/benches/include/core_fixture.sp
.control
SETTINGS
.include ROOT/benches/include/core_op.ctl
let case_figure = 1
print case_figure
.endc
}

# Write the fixture's body at a corner and with the given Ifc and IQ sinks
proc fixture {temperature vdd ifc iq settings} {
    global fixture_body
    return [string map [list TEMPERATURE $temperature VDD $vdd IFC $ifc IQ $iq SETTINGS $settings] $fixture_body]
}

# The reference alone into nfet diodes, at a checked operating point, with no core
set reference_body {
.include ROOT/build/netlist/ref.spice
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam sheet_high = {sw_sky130_fd_pr__res_high_po_rs}
.options method=gear
Vdd vdd 0 1.8
xref vdd 0 iref ibin ibout ref
Xloadref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadbin ibin ibin 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadout ibout ibout 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
alias take_analysis op
set analysis_depth = 0
alter @b.xref.xrx.x0.brbody[tc1] = -2.47e-3
alter @b.xref.xrx.x0.brbody[tc2] = 2.7e-6
set references = ( xref )
set reference_supplies = ( vdd )
set reference_outputs = ( iref ibin ibout )
CORES
.include ROOT/benches/include/analysis.ctl
let case_figure = 1
print case_figure
.endc
}

# The review's dead state at ff, 1.98 V, 70 C, with a fifth of the core bench's Ifc and IQ sinks.
# The core's output current stays within the old bound, but MB keeps about 2 mV of VDS.
test dead_state {the review's dead core fails the check and prints no figure} -body {
    lassign [run_case dead_state ff [fixture 70 1.98 0.92n 0.756n ""]] outcome text
    if {![regexp {working state: xdut missed, mb keeps (\S+) mV of VDS} $text -> mb_mv]} {
        error "the log prints no miss of MB"
    }
    list [string match "*xdut is not in its working state:*mV of VDS against 4 UT of 118.3 mV*" $outcome] \
        [regexp {case_figure\s*=} $text] [expr {$mb_mv < 10}]
} -result {1 0 1}

# The same fixture at its nominal currents at tt, where the core works, so that a refusal above
# is told from a deck that cannot run. The least VDS prints as a figure when the deck asks.
test nominal_currents {the core at its nominal currents passes, prints its figure and its least VDS once} -body {
    lassign [run_case nominal_currents tt [fixture 27 1.8 4.6n 3.78n "set print_group_vds"]] outcome text
    if {![regexp {working state: xdut keeps (\S+) mV of VDS \(4 UT is (\S+) mV\), levels (\S+) and (\S+) V} $text -> least floor level_in level_out]} {
        error "the log prints no working state of xdut"
    }
    set group [spice::value $text group_vds_mv]
    list $outcome [regexp {case_figure\s*=} $text] [count_lines $text {^group_vds_mv\s*=}] \
        [expr {abs($group - $least) < 0.06}] [expr {$least > $floor}] $floor \
        [expr {abs($level_in - 0.22) < 0.03 && abs($level_out - 0.22) < 0.03}]
} -result {ok 1 1 1 1 103.5 1}

# A nominal far from the levels moves both outside their 30 mV window
test level_window {a level outside its window fails} -body {
    lassign [run_case level_window tt [fixture 27 1.8 4.6n 3.78n "set core_level_nominal = 0.4"]] outcome text
    list [string match "*xdut is not in its working state: level_in at * V against 0.4 V nominal*" $outcome] \
        [regexp {working state: xdut missed, level_out at} $text] [regexp {case_figure\s*=} $text]
} -result {1 1 0}

# The channel at tt through its own fixture, which names its core for the check
test channel {the channel's fixture checks its core and prints the least VDS once} -body {
    set body {
.include ROOT/build/netlist/ref.spice
.include ROOT/build/netlist/trim.spice
.include ROOT/build/netlist/inmirror.spice
.include CORE
.include ROOT/build/netlist/outmirror.spice
.include ROOT/spice/gibcanal.spice
.include ROOT/benches/include/channel.sp
xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal
.control
alias take_analysis ac dec 10 10 10k
set analysis_depth = 1
set print_group_vds
.include ROOT/benches/include/analysis.ctl
let case_figure = 1
print case_figure
.endc
}
    lassign [run_case channel tt $body] outcome text
    list $outcome [count_lines $text {^working state: xdut\.xcore keeps \S+ mV of VDS}] \
        [count_lines $text {^group_vds_mv\s*=}] [regexp {case_figure\s*=} $text]
} -result {ok 2 1 1}

test no_cores {a deck that names no core and does not say it has none fails} -body {
    lassign [run_case no_cores tt [string map {CORES ""} $reference_body]] outcome text
    list [string match "*given no cores*" $outcome] [regexp {case_figure\s*=} $text]
} -result {1 0}

test said_no_cores {a deck that says it has no core passes} -body {
    lassign [run_case said_no_cores tt [string map {CORES "set no_cores"} $reference_body]] outcome text
    list $outcome [regexp {case_figure\s*=} $text]
} -result {ok 1}

test cores_and_no_cores {a deck that names cores and says it has none fails} -body {
    set cores "set cores = ( xref )\nset core_supplies = ( vdd )\nset no_cores"
    lassign [run_case cores_and_no_cores tt [string map [list CORES $cores] $reference_body]] outcome text
    list [string match "*also sets no_cores*" $outcome] [regexp {case_figure\s*=} $text]
} -result {1 0}

test no_temperature {a deck that gives no temperature node fails} -body {
    set cores "set cores = ( xref )\nset core_supplies = ( vdd )"
    lassign [run_case no_temperature tt [string map [list CORES $cores] $reference_body]] outcome text
    list [string match "*temperature*" $outcome] [regexp {case_figure\s*=} $text]
} -result {1 0}

cleanupTests
