# Behavioural model fit

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl response.tcl]
source [file join $root tcl model.tcl]
source [file join $root tests cases responses.tcl]
set work [makeDirectory model_work]

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

# Synthetic blocks
# A 4110 Hz biquad behind a 40 kHz input pole lags 90 degrees at 3840.4 Hz.
write_biquad $work/core.table 4110.0 0.70711 0.98
write_biquad $work/core_behind_pole.table 4110.0 0.70711 1.0 0.0 "" 40e3
write_pole $work/input.table 40e3 1.01
write_pole $work/output.table 1e7 1.02
write_pole $work/peaking.table 60e3 1.0 1.5
write_pole $work/leading.table -40e3

test fit_core {the core's fit gives its 4110 Hz, Q 0.707 and gain 0.98} -body {
    set fit [model::fit_biquad [response::read_table $work/core.table]]
    list [within [dict get $fit fc_hz] 4110.0 0.002] [within [dict get $fit q] 0.70711 0.005] [within [dict get $fit gain] 0.98 0.001]
} -result {1 1 1}

test fit_pole {a one-pole block fits its own 40 kHz and gain 1.01 at any reference} -body {
    set rows [response::read_table $work/input.table]
    set near [model::fit_pole $rows 4110.0]
    set far [model::fit_pole $rows 20e3]
    list [within [dict get $near pole_hz] 40e3 0.005] [within [dict get $far pole_hz] 40e3 0.005] [within [dict get $near gain] 1.01 0.001]
} -result {1 1 1}

test fit_peaking {a peaking block fits the pole that gives its lag at the reference, not its 45 degree point} -body {
    set fit [model::fit_pole [response::read_table $work/peaking.table] 4000.0]
    # lag = atan((x/Q)/(1 - x^2)) with x = 4/60, so the pole is 4000 / tan(lag)
    set x [expr {4000.0 / 60e3}]
    set expected [expr {4000.0 / (($x / 1.5) / (1.0 - $x * $x))}]
    within [dict get $fit pole_hz] $expected 0.005
} -result 1

test model_behind_pole {the model of a 4110 Hz biquad behind a 40 kHz pole, run in Icarus, lags 90 degrees at 3840 Hz and fits the pair of that product} -body {
    set core [model::fit_biquad [response::read_table $work/core.table]]
    set input [model::fit_pole [response::read_table $work/input.table] [dict get $core fc_hz]]
    set output [model::fit_pole [response::read_table $work/output.table] [dict get $core fc_hz]]
    set rows [model::simulate [model::parameters $core $input $output 8e-9] $work/run]
    set expected [dict get [response::pole_pair [response::read_table $work/core_behind_pole.table]] fc_hz]
    list [within [lag_frequency $rows 90.0] 3840.4 0.002] [within [dict get [response::pole_pair $rows] fc_hz] $expected 0.002] \
        [expr {$expected < 4110.0}] [format %.2f [response::gain_db $rows 100.0]]
} -result {1 1 1 0.08}

test model_without_pole {the same biquad with a 10 MHz block in place of its input pole reads 4110 Hz, so the pole is counted} -body {
    set core [model::fit_biquad [response::read_table $work/core.table]]
    set output [model::fit_pole [response::read_table $work/output.table] [dict get $core fc_hz]]
    set rows [model::simulate [model::parameters $core $output $output 8e-9] $work/bare]
    list [within [lag_frequency $rows 90.0] 4110.0 0.002] [within [dict get [response::pole_pair $rows] fc_hz] 4110.0 0.002]
} -result {1 1}

test fit_leading {a block that leads at the reference fails the pole fit} -body {
    model::fit_pole [response::read_table $work/leading.table] 4000.0
} -returnCodes error -match glob -result {*which no real pole gives}

test missing_table {a missing block table fails} -body {
    model::fit_biquad [response::read_table $work/none.table]
} -returnCodes error -match glob -result {*is missing}

test garbled_table {a garbled block table fails} -body {
    model::fit_pole [response::read_table [file join $root tests cases garbled.table]] 4000.0
} -returnCodes error -match glob -result {*}

test bad_bias {a bias that is not a positive number fails} -body {
    model::parameters {fc_hz 4000 q 0.7 gain 1} {pole_hz 1e5 gain 1} {pole_hz 1e5 gain 1} nan
} -returnCodes error -match glob -result {*not a positive number}

test missing_parameter {a parameter set without a pole fails before Icarus runs} -body {
    model::simulate {FC_HZ 4000 Q 0.7 GAIN_INPUT 1 GAIN_CORE 1 GAIN_OUTPUT 1 POLE_INPUT_HZ 1e5 BIAS_A 8e-9} $work/short
} -returnCodes error -match glob -result {*POLE_LOAD_HZ is missing}

cleanupTests
