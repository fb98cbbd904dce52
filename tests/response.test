# Response measurements

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl response.tcl]
source [file join $root tcl spice.tcl]
source [file join $root tcl search.tcl]
source [file join $root tests cases responses.tcl]
set work [makeDirectory response_work]

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

# Ideal biquads that several cases read
write_biquad $work/biquad.table 4000.0 0.70711
write_biquad $work/inverted.table 4000.0 0.70711 -1.0
write_biquad $work/low.table 2000.0 0.70711

test pole_pair_biquad {the fit reads an ideal biquad's natural frequency of 4 kHz within 0.1% and its Q of 0.707 within 0.2%} -body {
    set pair [response::pole_pair [response::read_table $work/biquad.table]]
    list [within [dict get $pair fc_hz] 4000.0 0.001] [within [dict get $pair q] 0.70711 0.002] [within [dict get $pair gain] 1.0 0.001]
} -result {1 1 1}

test pole_pair_allpass {an all-pass of 10 degrees at fc moves the 90 degree point 10% down but not the fitted pair} -body {
    write_biquad $work/lagging.table 4000.0 0.70711 1.0 0.0 [expr {4000.0 / tan(5.0 * acos(-1) / 180.0)}]
    set rows [response::read_table $work/lagging.table]
    set pair [response::pole_pair $rows]
    list [within [dict get $pair fc_hz] 4000.0 0.001] [within [dict get $pair q] 0.70711 0.002] \
        [expr {[lag_frequency $rows 90.0] < 3700.0}]
} -result {1 1 1}

test pole_pair_high_q_low_fc {a pair of Q 1.2 at 3 kHz reads 3 kHz and 1.2, so fc and Q are not swapped or halved} -body {
    write_biquad $work/peaking3k.table 3000.0 1.2
    set pair [response::pole_pair [response::read_table $work/peaking3k.table]]
    list [within [dict get $pair fc_hz] 3000.0 0.001] [within [dict get $pair q] 1.2 0.002]
} -result {1 1}

test pole_pair_low_q_high_fc {a pair of Q 0.5 at 5 kHz reads 5 kHz and 0.5} -body {
    write_biquad $work/damped5k.table 5000.0 0.5
    set pair [response::pole_pair [response::read_table $work/damped5k.table]]
    list [within [dict get $pair fc_hz] 5000.0 0.001] [within [dict get $pair q] 0.5 0.002]
} -result {1 1}

test pole_pair_far_pole {a real pole at 100 kHz behind the lag moves the fitted pair by under 0.5% and its Q by under 2%} -body {
    write_biquad $work/loaded.table 4000.0 0.70711 1.0 0.0 45720.0 100e3
    set pair [response::pole_pair [response::read_table $work/loaded.table]]
    list [within [dict get $pair fc_hz] 4000.0 0.005] [within [dict get $pair q] 0.70711 0.02]
} -result {1 1}

test pole_pair_inverted {an inverting biquad of gain 0.5 reads the same pair and a gain of 0.5} -body {
    write_biquad $work/inverted_half.table 4000.0 0.70711 -0.5
    set pair [response::pole_pair [response::read_table $work/inverted_half.table]]
    list [within [dict get $pair fc_hz] 4000.0 0.001] [within [dict get $pair gain] 0.5 0.001]
} -result {1 1}

test pole_pair_one_pole {an RC has no pole pair, so the fit fails} -body {
    write_pole $work/one_pole.table 4000.0
    response::pole_pair [response::read_table $work/one_pole.table]
} -returnCodes error -match glob -result {*pole pair*}

test pole_pair_flat {a response that never falls fails} -body {
    write_pole $work/flat.table 1e9
    response::pole_pair [response::read_table $work/flat.table]
} -returnCodes error -match glob -result {*never falls 3 dB*}

test pole_pair_cut_short {a table that ends below 1.5 fc fails} -body {
    write_biquad $work/cut.table 80e3 0.70711
    response::pole_pair [response::read_table $work/cut.table]
} -returnCodes error -match glob -result {*beyond its end*}

test pole_pair_garbled {the fit fails on a garbled table, since reading it fails} -body {
    response::pole_pair [response::read_table [file join $root tests cases garbled.table]]
} -returnCodes error -match glob -result {*is not a number}

test pole_pair_missing {the fit fails on a missing table} -body {
    response::pole_pair [response::read_table $work/no_such_pair.table]
} -returnCodes error -match glob -result {*is missing}

test gain_half {a passband gain of 0.5 reads -6.02 dB} -body {
    write_biquad $work/half.table 4000.0 0.70711 0.5
    format %.2f [response::gain_db [response::read_table $work/half.table] 100.0]
} -result -6.02

test stopband_biquad {an ideal biquad's largest gain from 40 to 100 kHz is its -40.0 dB at 40 kHz} -body {
    format %.1f [response::peak_db [response::read_table $work/biquad.table] 40e3 100e3]
} -result -40.0

test stopband_rising {a feedthrough that rises with frequency is read at 100 kHz, the top of the band} -body {
    write_biquad $work/leaky.table 4000.0 0.70711 1.0 0.2
    format %.1f [response::peak_db [response::read_table $work/leaky.table] 40e3 100e3]
} -result -34.7

test stopband_half_gain {the stopband is read against the passband, so a gain of 0.5 does not move it} -body {
    format %.1f [response::peak_db [response::read_table $work/half.table] 40e3 100e3]
} -result -40.0

test gain_100k_biquad {an ideal second-order lowpass at 4 kHz reads -55.92 dB at 100 kHz against 100 Hz} -body {
    format %.2f [response::relative_gain_db [response::read_table $work/biquad.table] 100e3 100.0]
} -result -55.92

test gain_100k_half_gain {the gain at 100 kHz is read against the passband, so a gain of 0.5 does not move it} -body {
    format %.2f [response::relative_gain_db [response::read_table $work/half.table] 100e3 100.0]
} -result -55.92

test gain_100k_other_corner {a lowpass at 2 kHz reads 12 dB lower, so a halved fc is caught} -body {
    format %.2f [response::relative_gain_db [response::read_table $work/low.table] 100e3 100.0]
} -result -67.96

test gain_100k_inverted {an inverting lowpass reads the same gain, since only magnitudes count} -body {
    format %.2f [response::relative_gain_db [response::read_table $work/inverted.table] 100e3 100.0]
} -result -55.92

test gain_100k_feedthrough {a feedthrough that rises with frequency lifts the gain at 100 kHz} -body {
    format %.1f [response::relative_gain_db [response::read_table $work/leaky.table] 100e3 100.0]
} -result -34.7

test gain_100k_outside {a frequency beyond the table fails} -body {
    response::relative_gain_db [response::read_table $work/biquad.table] 200e3 100.0
} -returnCodes error -match glob -result {*outside the table*}

test gain_100k_post_script {the ac bench's post script prints gain_100k_db of an ideal lowpass at 4 kHz} -body {
    set env(SIGNOFF_DIR) $work
    set output [exec tclsh [file join $root benches post response.tcl] biquad.table]
    unset env(SIGNOFF_DIR)
    regexp -line -inline {^gain_100k_db = \S+$} $output
} -result {{gain_100k_db = -55.92}}

test gain_100k_post_garbled {the ac bench's post script fails on a garbled table} -body {
    set env(SIGNOFF_DIR) [file join $root tests cases]
    set status [catch {exec tclsh [file join $root benches post response.tcl] garbled.table} output]
    unset env(SIGNOFF_DIR)
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test stopband_outside {a band beyond the table fails} -body {
    response::peak_db [response::read_table $work/biquad.table] 40e3 200e3
} -returnCodes error -match glob -result {*outside the table*}

test rc_trim_search {the trim search and the 45 degree rule find the RC code of 4 kHz} -body {
    file copy -force [file join $root tests cases rc.sp] $work/rc_template.sp
    proc rc_corner {code} {
        global work
        set handle [open $work/rc_template.sp r]
        set text [read $handle]
        close $handle
        regsub {\.param code=\d+} $text ".param code=$code" text
        set handle [open $work/rc.sp w]
        puts -nonewline $handle $text
        close $handle
        spice::run $work/rc.sp $work/rc.log
        return [lag_frequency [response::read_table $work/rc.table] 45.0]
    }
    proc rc_keeps {code} {
        return [expr {[rc_corner $code] <= 4000.0}]
    }
    set code [search::successive 5 rc_keeps]
    set code [search::nearer 4000.0 [list [list $code [rc_corner $code]] [list [expr {$code + 1}] [rc_corner [expr {$code + 1}]]]]]
    list $code [within [rc_corner $code] 4000.0 0.002]
} -result {13 1}

test table_missing {a missing table fails} -body {
    response::read_table $work/no_such.table
} -returnCodes error -match glob -result {*is missing}

test table_garbled {a garbled table fails} -body {
    response::read_table [file join $root tests cases garbled.table]
} -returnCodes error -match glob -result {*is not a number}

test table_short {a table cut short fails} -body {
    set handle [open $work/short.table w]
    puts $handle " frequency v v"
    puts $handle " 1.0 1.0 0.0"
    close $handle
    response::read_table $work/short.table
} -returnCodes error -match glob -result {*too few*}

cleanupTests
