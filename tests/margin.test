# Phase margin extraction

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl response.tcl]
source [file join $root tests cases responses.tcl]
set work [makeDirectory margin_work]

test two_poles {a two-pole loop gives its known margin within 0.5 degree} -body {
    write_loop $work/loop.table 1000.0 100.0 1e5
    lassign [response::phase_margin [response::read_table $work/loop.table]] margin
    expr {abs($margin - [loop_margin 1000.0 100.0 1e5]) < 0.5}
} -result 1

test close_poles {poles close together give a smaller margin, not the same one} -body {
    write_loop $work/close.table 1000.0 100.0 3e3
    lassign [response::phase_margin [response::read_table $work/close.table]] margin
    list [expr {abs($margin - [loop_margin 1000.0 100.0 3e3]) < 0.5}] [expr {$margin < 30.0}]
} -result {1 1}

test never_unity {a loop gain that never reaches 0 dB fails} -body {
    write_loop $work/low.table 0.5 100.0 1e5
    response::phase_margin [response::read_table $work/low.table]
} -returnCodes error -match glob -result {*starts below 0 dB}

test never_falls {a loop gain that never falls to 0 dB fails} -body {
    write_loop $work/high.table 1e9 1e6 1e7
    response::phase_margin [response::read_table $work/high.table]
} -returnCodes error -match glob -result {*never falls to 0 dB}

test positive_feedback {a loop that starts at 180 degrees fails} -body {
    write_loop $work/positive.table -10.0 100.0 1e5
    response::phase_margin [response::read_table $work/positive.table]
} -returnCodes error -match glob -result {*not negative feedback}

test integrator_loop {a loop that starts at -180 degrees and rises, as round a lossless integrator, gives its known margin} -body {
    write_integrator_loop $work/integrator.table 1000.0 10.0 1e5
    lassign [response::phase_margin [response::read_table $work/integrator.table]] margin
    list [expr {abs($margin - [integrator_loop_margin 1000.0 10.0 1e5]) < 0.5}] [expr {$margin > 80.0}]
} -result {1 1}

test integrator_loop_weak {an integrator loop whose gain starts below 0 dB fails, since it cannot hold the open pole} -body {
    write_integrator_loop $work/weak.table 0.5 10.0 1e5
    response::phase_margin [response::read_table $work/weak.table]
} -returnCodes error -match glob -result {*starts below 0 dB}

test positive_feedback_falling {a loop that starts at 180 degrees and falls stays refused} -body {
    write_loop $work/positive_high.table -1000.0 1.0 1e4
    response::phase_margin [response::read_table $work/positive_high.table]
} -returnCodes error -match glob -result {*not negative feedback}

cleanupTests
