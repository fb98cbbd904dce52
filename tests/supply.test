# Supply sensitivity figures

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl supply.tcl]
source [file join $root tests cases responses.tcl]
set work [makeDirectory supply_work]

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

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Write one ideal biquad table a level, fc and Q each following base (1 + rate (vdd - 1.8))
proc write_sweep {folder fc_rate q_rate} {
    file mkdir $folder
    foreach level {1.62 1.8 1.98} {
        set corner [expr {4000.0 * (1.0 + $fc_rate * ($level - 1.8))}]
        set quality [expr {0.70711 * (1.0 + $q_rate * ($level - 1.8))}]
        write_biquad [file join $folder supply_$level.table] $corner $quality
    }
}

test sweep_known {a sweep of +7%/V in fc and -7%/V in Q reads +7.00 and -7.00 %/V} -body {
    write_sweep $work/known 0.07 -0.07
    set points [supply::responses $work/known {1.62 1.8 1.98}]
    lassign [supply::slopes $points 1.8] fc_rate q_rate
    list [near $fc_rate 7.0 0.05] [near $q_rate -7.0 0.05] [near [lindex $points 1 1] 4000.0 8.0] [near [lindex $points 1 2] 0.7071 0.0035]
} -result {1 1 1 1}

test sweep_signs {the opposite sweep reads with the opposite signs, so neither sign is fixed} -body {
    write_sweep $work/opposite -0.03 0.012
    lassign [supply::slopes [supply::responses $work/opposite {1.62 1.8 1.98}] 1.8] fc_rate q_rate
    list [near $fc_rate -3.0 0.05] [near $q_rate 1.2 0.05]
} -result {1 1}

test sweep_order {the levels read in falling order give the same slopes} -body {
    set rising [supply::slopes [supply::responses $work/known {1.62 1.8 1.98}] 1.8]
    set falling [supply::slopes [supply::responses $work/known {1.98 1.8 1.62}] 1.8]
    list [expr {$rising == $falling}] [near [lindex $falling 0] 7.0 0.05] [near [lindex $falling 1] -7.0 0.05]
} -result {1 1 1}

test sweep_small {a slope of 1.4%/V, just inside the budget, is not read as 0 or 2.8} -body {
    write_sweep $work/small 0.014 0.0
    lassign [supply::slopes [supply::responses $work/small {1.62 1.8 1.98}] 1.8] fc_rate q_rate
    list [near $fc_rate 1.4 0.05] [near $q_rate 0.0 0.05]
} -result {1 1}

test sweep_missing_table {a level whose table is missing fails} -body {
    file mkdir $work/missing
    file copy -force $work/known/supply_1.62.table $work/known/supply_1.8.table $work/missing
    supply::responses $work/missing {1.62 1.8 1.98}
} -returnCodes error -match glob -result {*supply_1.98.table is missing}

test sweep_garbled_table {a garbled table fails} -body {
    file mkdir $work/garbled
    file copy -force $work/known/supply_1.62.table $work/known/supply_1.98.table $work/garbled
    file copy -force [file join $root tests cases garbled.table] $work/garbled/supply_1.8.table
    supply::responses $work/garbled {1.62 1.8 1.98}
} -returnCodes error -match glob -result {*is not a number}

test sweep_no_reference {a sweep without its 1.8 V level gives no slope} -body {
    supply::slopes [supply::responses $work/known {1.62 1.98}] 1.8
} -returnCodes error -match glob -result {no point at 1.8}

test sweep_one_level {one level gives no sweep} -body {
    supply::responses $work/known {1.8}
} -returnCodes error -match glob -result {a supply sweep needs two levels*}

test sweep_bad_level {a level that is not a number fails} -body {
    supply::responses $work/known {1.62 x 1.98}
} -returnCodes error -match glob -result {'x' is not a supply level}

test sweep_repeated_level {a level given twice fails} -body {
    supply::responses $work/known {1.62 1.8 1.8}
} -returnCodes error -match glob -result {the level 1.8 V is given twice}

test post_script {the post script prints both slopes by name from the tables in SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) $work/known
    set output [exec tclsh [file join $root benches post supply.tcl] 1.62 1.8 1.98]
    unset env(SIGNOFF_DIR)
    regexp -line {^fc_slope_pct_v = (\S+)$} $output -> fc_rate
    regexp -line {^q_slope_pct_v = (\S+)$} $output -> q_rate
    list [near $fc_rate 7.0 0.05] [near $q_rate -7.0 0.05]
} -result {1 1}

test post_script_missing {the post script fails on a missing table} -body {
    set env(SIGNOFF_DIR) $work/missing
    set status [catch {exec tclsh [file join $root benches post supply.tcl] 1.62 1.8 1.98} output]
    unset env(SIGNOFF_DIR)
    list $status [string match {*supply_1.98.table is missing*} $output]
} -result {1 1}

cleanupTests
