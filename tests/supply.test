# Supply sensitivity figures

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl supply.tcl]

# Points of y = base (1 + rate (x - 1.8)), rate in 1/V
proc line_points {base rate} {
    set points {}
    foreach x {1.62 1.71 1.8 1.89 1.98} {
        lappend points [list $x [expr {$base * (1.0 + $rate * ($x - 1.8))}]]
    }
    return $points
}

test slope_line {the slope of y = 2x + 1 is 2} -body {
    format %.6f [supply::slope {{0 1} {1 3} {2 5} {3 7}}]
} -result 2.000000

test slope_order {the slope does not depend on the order of the points} -body {
    list [format %.6f [supply::slope {{1.62 3900} {1.8 4000} {1.98 4200}}]] \
        [format %.6f [supply::slope {{1.98 4200} {1.8 4000} {1.62 3900}}]]
} -result {833.333333 833.333333}

test slope_least_squares {a point off the line moves the slope by its least-squares share} -body {
    format %.4f [supply::slope {{0 0} {1 1} {2 3}}]
} -result 1.5000

test percent_rising {a 5%/V line reads 5.00 %/V} -body {
    format %.2f [supply::percent_per_volt [line_points 4000.0 0.05] 1.8]
} -result 5.00

test percent_falling {a falling line reads negative, so the sign is kept} -body {
    format %.2f [supply::percent_per_volt [line_points 0.707 -0.07] 1.8]
} -result -7.00

test percent_reference {the slope is divided by the value at 1.8 V, not at the ends} -body {
    format %.3f [supply::percent_per_volt {{1.62 1.0} {1.8 2.0} {1.98 3.0}} 1.8]
} -result 277.778

test percent_missing_reference {a sweep without its 1.8 V point fails} -body {
    supply::percent_per_volt {{1.62 3900} {1.98 4100}} 1.8
} -returnCodes error -match glob -result {no point at 1.8}

test slope_one_point {one point gives no slope} -body {
    supply::slope {{1.8 4000}}
} -returnCodes error -match glob -result {a slope needs two points*}

test slope_garbled {a garbled value fails} -body {
    supply::slope {{1.62 3900} {1.8 nan} {1.98 4100}}
} -returnCodes error -match glob -result {'nan' is not a number}

test slope_same_x {points at one x give no slope} -body {
    supply::slope {{1.8 3900} {1.8 4100}}
} -returnCodes error -match glob -result {every point has the same x*}

test figures_summary {the figures of a signoff sim line are read by name} -body {
    set found [supply::figures "ac tt fcode=14.0 qcode=3.0 temp=27.0 vdd=1.62: idd_na=188.52, fc_hz=3962, q=0.72108"]
    list [dict get $found vdd] [dict get $found fc_hz] [dict get $found q]
} -result {1.62 3962 0.72108}

cleanupTests
