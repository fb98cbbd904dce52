# ngspice runs

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
set work [makeDirectory spice_work]

test run_error {a deck that ngspice cannot simulate fails} -body {
    file copy -force [file join $root tests cases broken.sp] $work/broken.sp
    spice::run $work/broken.sp $work/broken.log
} -returnCodes error -match glob -result {*}

test check_fallback {an operating point that fell back to a transient after source stepping failed fails} -body {
    spice::check "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nfc_hz = 4000\n" "in the case"
} -returnCodes error -match glob -result {*source stepping failed*}

test check_transient_op {an operating point taken from a start-up transient on purpose passes} -body {
    spice::check "Note: Transient op started\nNote: Ramptime enabled\nNote: Transient op finished successfully\nfc_hz = 4000\n" "in the case"
} -result {}

test check_working_state {a failed working-state check fails the run} -body {
    spice::check "Error: xdut.xref is not in its working state: iref 15175.5 nA against 7.49 nA nominal\n" "in the case"
} -returnCodes error -match glob -result {*not in its working state*}

test check_whole_line {an error is named by its whole line} -body {
    spice::check "fc_hz = 4000\nWarning from checkvalid: vector xref.nowhere is not available or has zero length.\n" "in the case"
} -returnCodes error -match glob -result {*vector xref.nowhere is not available*}

test value_missing {a figure that the log does not print fails} -body {
    spice::value "fc_hz = 4000\n" q
} -returnCodes error -match glob -result {*prints no value for q}

test value_garbled {a figure that is not a number fails} -body {
    spice::value "fc_hz = 4.0e3x\n" fc_hz
} -returnCodes error -match glob -result {*is not a number}

test value_plot_prefix {a value printed with its plot's name is read} -body {
    spice::value "op3.error_pct = 1.5e-02\n" error_pct
} -result 1.5e-02

test value_last {the last of several values is taken} -body {
    spice::value "q = 0.7\nq = 0.8\n" q
} -result 0.8

cleanupTests
