# fc error budget

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl budget.tcl]
source [file join $root tests cases responses.tcl]
set cases [file join $root tests cases]
set work [makeDirectory budget_work]
testConstraint netlists [expr {[file exists [file join $root build netlist core.spice]] && [file exists [file join $root build netlist ref.spice]]}]

# Within a millionth of fc, which a factor of 2 or a swapped sign in any row misses by far
proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6}]
}

proc known {} {
    global cases
    return [dict get [budget::read_rows [file join $cases budget_rows.txt]] known]
}

proc pick {rows names} {
    set picked {}
    foreach item $rows {
        if {[dict get $item name] in $names} {
            lappend picked $item
        }
    }
    return $picked
}

# --- Sums ---

test known_before_worst {the worst case before trim multiplies each row's factor on its side} -body {
    set sums [budget::sums [pick [known] [budget::pretrim_names]]]
    list [near [dict get $sums wc_low] -0.26502058] [near [dict get $sums wc_high] 0.075953]
} -result {1 1}

test known_before_rss {the root-sum-square before trim takes the rows' logarithms} -body {
    set sums [budget::sums [pick [known] [budget::pretrim_names]]]
    list [near [dict get $sums rss_low] -0.1506634519] [near [dict get $sums rss_high] 0.0611173181]
} -result {1 1}

test known_before_shift {the shifts multiply with their signs} -body {
    near [dict get [budget::sums [pick [known] [budget::pretrim_names]]] shift] -0.20633951035
} -result 1

test known_after {after trim, half a step and the search's error} -body {
    set sums [budget::sums [pick [known] [budget::posttrim_names]]]
    list [near [dict get $sums wc_low] -0.02291] [near [dict get $sums wc_high] 0.02309] \
        [near [dict get $sums rss_low] -0.018666496] [near [dict get $sums rss_high] 0.0186966246]
} -result {1 1 1 1}

test known_swapped_sign {a row with its sign swapped moves both sides of the worst case} -body {
    set rows {}
    foreach item [pick [known] [budget::pretrim_names]] {
        if {[dict get $item name] eq "resistor"} {
            dict set item value 0.10
        }
        lappend rows $item
    }
    set sums [budget::sums $rows]
    list [near [dict get $sums wc_low] -0.26502058] [near [dict get $sums wc_high] 0.075953]
} -result {0 0}

test known_doubled {a spread of twice its size is not the known budget} -body {
    set rows {}
    foreach item [pick [known] [budget::pretrim_names]] {
        if {[dict get $item name] eq "mismatch"} {
            dict set item value 0.12
        }
        lappend rows $item
    }
    near [dict get [budget::sums $rows] rss_low] -0.1506634519
} -result 0

test mismatch_rss {three blocks' sigma over mean give 3 sigma of their root-sum-square} -body {
    near [budget::mismatch {0.02 0.01 0.02}] 0.09
} -result 1

# --- Missing rows ---

test missing_row {a budget without its resistor row fails} -body {
    budget::require [dict get [budget::read_rows [file join $cases budget_missing.txt]] known] [budget::pretrim_names]
} -returnCodes error -result {the budget has no row resistor}

test missing_measurement {a corner without its resistor measurement fails} -body {
    set tt {c_ff 1166.4 r_mohm 16.856 iref_na 7.9674 ifc_na 9.2069 n 1.2763}
    set corner {c_ff 1310.8 iref_na 6.9808 ifc_na 9.1664 n 1.2768 fc_tt_hz 3936.3 mismatch 0.08}
    budget::pretrim_rows $tt $corner
} -returnCodes error -result {no measurement r_mohm at corner, so its row is missing}

test missing_value {a row with no value fails, and is never taken as zero} -body {
    budget::sums [list [dict create name c kind shift value "" source test]]
} -returnCodes error -result {row c has no value ('')}

test no_rows {a budget with no rows fails} -body {
    budget::sums {}
} -returnCodes error -result {the budget has no rows}

test twice {a row given twice fails} -body {
    set rows [known]
    budget::require [concat $rows [lrange $rows 0 0]] [budget::pretrim_names]
} -returnCodes error -result {row c is given twice}

test negative_spread {a spread below zero fails} -body {
    budget::row mismatch spread -0.01 test
} -returnCodes error -match glob -result {*cannot be negative*}

test equal_samples {samples that are all equal show no mismatch, and fail} -body {
    budget::spread {9.2 9.2 9.2}
} -returnCodes error -match glob -result {*no mismatch acted}

test one_sample {a spread of one sample fails} -body {
    budget::sigma {9.2}
} -returnCodes error -match glob -result {*two values or more*}

# --- Rows from measurements ---

test rows_from_blocks {C, R and n go under fc, Ifc and Iref over it} -body {
    set tt {c_ff 1000 r_mohm 10 iref_na 8 ifc_na 9 n 1.25}
    set corner {c_ff 1100 r_mohm 11 iref_na 8 ifc_na 9.9 n 1.25 fc_tt_hz 4000 mismatch 0.09}
    set values {}
    foreach item [budget::pretrim_rows $tt $corner] {
        lappend values [dict get $item name] [format %.6f [dict get $item value]]
    }
    set values
} -result {c -0.090909 resistor -0.090909 reference 0.100000 trim 0.100000 slope 0.000000 centring 0.000000 mismatch 0.090000}

# --- Code sweeps ---

test code_range_ideal {an ideal sweep of Ifc = Iu (28 + code) corrects 41/59 to 41/28 of the target} -body {
    set fcs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend fcs [expr {4000.0 * (28 + $code) / 41.0}]
    }
    lassign [budget::code_range $fcs 13] low high
    list [near $low -0.3050847458] [near $high 0.4642857143] [near [budget::largest_step $fcs] [expr {1.0 / 28}]]
} -result {1 1 1}

test array_range_ideal {an ideal array of Ifc = Iu (28 + code) spans 41/59 to 41/28 of the target} -body {
    lassign [budget::array_range 28.0 41.0 59.0] low high
    list [near $low -0.3050847458] [near $high 0.4642857143]
} -result {1 1}

test array_range_falling {an array whose Ifc does not rise with the code fails} -body {
    budget::array_range 28.0 59.0 41.0
} -returnCodes error -match glob -result {*does not rise*}

test code_range_short {a sweep without all 32 codes fails} -body {
    budget::code_range [lrepeat 31 4000.0] 13
} -returnCodes error -match glob -result {*32 codes, got 31}

test inside {a band inside the code range is inside, and one that crosses its end is not} -body {
    list [budget::inside -0.2 0.1 -0.3 0.46] [budget::inside -0.31 0.1 -0.3 0.46]
} -result {1 0}

# --- ngspice output ---

test figure_read {a figure is read from a log, with or without its plot's name} -body {
    list [budget::figure [file join $cases budget_good.log] c_unit_ff] [budget::figure [file join $cases budget_good.log] n]
} -result {1166.4 1.2763}

test figure_missing_log {a log that is missing fails} -body {
    budget::figure [file join $work nowhere.log] c_unit_ff
} -returnCodes error -match glob -result {the log * is missing}

test figure_not_printed {a figure that the log does not print fails} -body {
    budget::figure [file join $cases budget_good.log] r_mohm
} -returnCodes error -match glob -result {*prints no value for r_mohm}

test figure_garbled {a garbled figure fails} -body {
    budget::figure [file join $cases budget_garbled.log] c_unit_ff
} -returnCodes error -match glob -result {*is not a number}

test figure_nan {a figure of nan fails} -body {
    budget::figure [file join $cases budget_garbled.log] n
} -returnCodes error -match glob -result {*prints n = nan, which is not a number}

test figure_ngspice_error {a log in which ngspice reports an error fails, whatever it prints} -body {
    budget::figure [file join $cases budget_failed.log] c_unit_ff
} -returnCodes error -match glob -result {ngspice failed in *: Error: no such vector*}

test figure_empty_log {an empty log fails} -body {
    close [open [file join $work empty.log] w]
    budget::figure [file join $work empty.log] c_unit_ff
} -returnCodes error -match glob -result {*is empty}

test table_fc_read {fc of a response table is the natural frequency of its fitted pole pair} -body {
    write_biquad $work/budget.table 4000.0 0.70711
    expr {abs([budget::table_fc $work/budget.table] / 4000.0 - 1.0) < 0.002}
} -result 1

test table_fc_garbled {a garbled response table fails} -body {
    budget::table_fc [file join $cases garbled.table]
} -returnCodes error -match glob -result {*is not a number}

test table_fc_missing {a missing response table fails} -body {
    budget::table_fc [file join $work nowhere.table]
} -returnCodes error -match glob -result {*is missing}

test run_folders_missing_sample {a sample that signoff sim left out fails} -body {
    foreach sample {1 2 4} {
        file mkdir [file join $work spec ac tt_temp_27.0_sample_$sample]
    }
    budget::run_folders [file join $work spec] ac tt 4
} -returnCodes error -match glob -result {signoff sim left no sample 3 of ac at tt*}

test run_folders_missing_run {a plain run that signoff sim left out fails} -body {
    budget::run_folders [file join $work spec] ac ss_cold 0
} -returnCodes error -match glob -result {signoff sim left no run of ac at ss_cold*}

# --- Records and decks ---

test record_read {a trim record gives its range, samples, codes and date} -body {
    set record [budget::read_record [file join $cases budget_record.txt]]
    list [dict get $record low] [dict get $record high] [dict get $record samples] [dict get $record inside] [dict get $record date] \
        [dict get $record lowest_code] [dict get $record highest_code] [dict get $record pinned]
} -result {3965.7 4034.7 200 200 {2026-12-24 05:48 UTC} 21 31 1}

test record_no_codes {a record without its fc codes fails} -body {
    set handle [open [file join $work record.txt] w]
    puts $handle "Run on 2026-12-24 05:48 UTC, 200 samples at ss_cold, 27 C\nSamples with trimmed fc from 3800 to 4200 Hz: 200 of 200\nTrimmed fc from 3965.7 to 4034.7 Hz"
    close $handle
    budget::read_record [file join $work record.txt]
} -returnCodes error -match glob -result {*gives no fc codes}

test record_garbled {a record without its range fails} -body {
    set handle [open [file join $work record.txt] w]
    puts $handle "Run on 2026-12-24 05:48 UTC, 200 samples at ss_cold, 27 C\nSamples with trimmed fc from 3800 to 4200 Hz: 200 of 200\nTrimmed fc from 3965.7 Hz"
    close $handle
    budget::read_record [file join $work record.txt]
} -returnCodes error -match glob -result {*gives no range of trimmed fc}

test record_missing {a record that is missing fails} -body {
    budget::read_record [file join $work no_record.txt]
} -returnCodes error -match glob -result {the record * is missing}

test record_empty {an empty record fails} -body {
    close [open [file join $work empty_record.txt] w]
    budget::read_record [file join $work empty_record.txt]
} -returnCodes error -match glob -result {the record * is empty}

test same_device_joined {a deck holds a netlist's device, continuation lines joined} -body {
    budget::same_device [file join $cases budget_slope.sp] [file join $cases budget_netlist.spice] XMA1
} -result 1

test same_device_differs {a deck whose device differs from the netlist's fails} -body {
    budget::same_device [file join $cases budget_deck.sp] [file join $cases budget_netlist.spice] XC1A
} -returnCodes error -match glob -result {XC1A in * differs from *}

test same_device_budget_decks {the budget's decks hold the leaves' devices as the netlists do} -constraints netlists -body {
    list [budget::same_device [file join $root benches budget cap.sp] [file join $root build netlist core.spice] XC1A] \
        [budget::same_device [file join $root benches budget res.sp] [file join $root build netlist ref.spice] XRX] \
        [budget::same_device [file join $root benches budget res.sp] [file join $root build netlist ref.spice] XRH] \
        [budget::same_device [file join $root benches budget slope.sp] [file join $root build netlist core.spice] XMA1]
} -result {1 1 1 1}

cleanupTests
