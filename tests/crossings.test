# Crossings in service

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl crossings.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Replace the first match of a pattern in a case's text
proc edited {name pattern replacement} {
    set text [read_case $name]
    if {![regsub -line $pattern $text $replacement text]} {
        error "$pattern is not in $name"
    }
    return $text
}

proc points {args} {
    set result {}
    foreach {level temperature fc q} $args {
        lappend result [dict create vdd $level temp $temperature fc_hz $fc q $q]
    }
    return $result
}

# --- Numbers ---

test number_plain {a number reads as a double} -body {
    crossings::number 4014.3 fc
} -result 4014.3

test number_nan {nan is not a number, though Tcl reads it as a double} -body {
    crossings::number nan fc
} -returnCodes error -result {fc is 'nan', not a number}

test number_garbled {a garbled value fails} -body {
    crossings::number 40x4 fc
} -returnCodes error -result {fc is '40x4', not a number}

test number_empty {an empty value fails} -body {
    crossings::number "" fc
} -returnCodes error -result {fc is '', not a number}

# --- The trim's log ---

test trim_known {the trim's codes and figures are read from its log} -body {
    set found [crossings::trim_figures [read_case crossings_trim.log]]
    list [dict get $found fcode] [dict get $found qcode] [dict get $found fc_hz] [dict get $found q] \
        [dict get $found fc_0c_hz] [dict get $found fc_70c_hz] [dict get $found drift_pct]
} -result {25 3 4014.3 {0.725075 0.71742 0.708513} 3874.45 4210.35 4.8836}

test trim_progress_lines {the search's progress lines, which also name fcode, are not read as figures} -body {
    dict get [crossings::trim_figures [read_case crossings_trim.log]] fcode
} -result 25

test trim_missing {a log without fc_hz fails} -body {
    crossings::trim_figures [edited crossings_trim.log {^fc_hz = .*$} ""]
} -returnCodes error -result {the trim printed 0 values of fc_hz, expected 1}

test trim_twice {a log that prints fcode twice fails} -body {
    crossings::trim_figures "[read_case crossings_trim.log]\nfcode = 24\n"
} -returnCodes error -result {the trim printed 2 values of fcode, expected 1}

test trim_two_q {a log with two values of q fails} -body {
    crossings::trim_figures [edited crossings_trim.log {^q = 0.71742$} ""]
} -returnCodes error -result {the trim printed 2 values of q, expected 3}

test trim_garbled {a garbled figure fails} -body {
    crossings::trim_figures [edited crossings_trim.log {^fc_70c_hz = .*$} "fc_70c_hz = 42x0"]
} -returnCodes error -result {the trim's fc_70c_hz is '42x0', not a number}

test trim_empty_value {a name printed with no value fails} -body {
    crossings::trim_figures [edited crossings_trim.log {^qcode = .*$} "qcode = "]
} -returnCodes error -result {the trim's qcode is '', not a number}

test trim_code_range {an fc code beyond 31 fails} -body {
    crossings::trim_figures [edited crossings_trim.log {^fcode = .*$} "fcode = 32"]
} -returnCodes error -result {the trim chose fcode 32.0, outside 0 to 31}

test trim_code_whole {a Q code that is not whole fails} -body {
    crossings::trim_figures [edited crossings_trim.log {^qcode = .*$} "qcode = 2.5"]
} -returnCodes error -result {the trim chose qcode 2.5, outside 0 to 7}

test trim_failed {a trim that failed gives its own message} -body {
    crossings::trim_figures "measuring the untrimmed channel\ntrim failed: ngspice exited with code 1\n"
} -returnCodes error -result {the trim failed: ngspice exited with code 1}

test trim_empty_log {an empty log fails} -body {
    crossings::trim_figures ""
} -returnCodes error -result {the trim printed 0 values of fcode, expected 1}

# --- The held points ---

test held_known {nine points are read from signoff sim's summary lines, with their supply and temperature} -body {
    set found [crossings::held_points [read_case crossings_held.txt] ss_cold 25 3]
    set point [crossings::point $found 1.98 70]
    list [llength $found] [dict get $point fc_hz] [dict get $point q] \
        [dict get [crossings::point $found 1.62 0] fc_hz] [dict get [crossings::point $found 1.8 27] q]
} -result {9 4259.0 0.70093 3823.5 0.71742}

test held_other_corner {lines of another corner are left out} -body {
    crossings::held_points [read_case crossings_held.txt] ff_hot 25 3
} -returnCodes error -result {signoff sim printed no ac figures at ff_hot}

test held_other_codes {lines at other codes than the held ones fail} -body {
    crossings::held_points [read_case crossings_held.txt] ss_cold 24 3
} -returnCodes error -match glob -result {the ac line is not at fcode 24, qcode 3: ac ss_cold fcode=25.0 *}

test held_failed_run {a run that failed fails} -body {
    crossings::held_points [edited crossings_held.txt {^(ac ss_cold fcode=25.0 qcode=3.0 temp=27.0 vdd=1.98): .*$} {\1: 1 of 1 runs failed; see build/crossings/held_ss_cold/spec/ac}] ss_cold 25 3
} -returnCodes error -match glob -result {the ac run at 1.98 V, 27.0 C printed no fc_hz: *runs failed*}

test held_garbled {a garbled fc fails} -body {
    crossings::held_points [edited crossings_held.txt {fc_hz=4065,} {fc_hz=nan,}] ss_cold 25 3
} -returnCodes error -result {fc_hz at 1.98 V, 27.0 C is 'nan', not a number}

test held_missing_q {a line without q fails} -body {
    crossings::held_points [edited crossings_held.txt { q=0.73455,} {}] ss_cold 25 3
} -returnCodes error -match glob -result {the ac run at 1.62 V, 0.0 C printed no q: *}

test held_twice {a point that comes twice fails} -body {
    set text [read_case crossings_held.txt]
    regexp -line {^ac ss_cold .*vdd=1.62: .*$} $text line
    crossings::held_points "$text\n$line\n" ss_cold 25 3
} -returnCodes error -result {the ac point at 1.62 V, 0.0 C comes twice}

test held_missing_point {a point that is not there fails} -body {
    set found [crossings::held_points [edited crossings_held.txt {^ac ss_cold fcode=25.0 qcode=3.0 temp=70.0 vdd=1.98: .*$} ""] ss_cold 25 3]
    crossings::point $found 1.98 70
} -returnCodes error -result {no point at 1.98 V, 70 C}

# --- Drift in service ---

test drift_known {the largest change is taken with its sign, and a factor of 2 or a swapped sign would show} -body {
    set worst [crossings::drift 4000.0 [points 1.62 0 3900.0 0.72 1.98 70 4244.0 0.70 1.8 27 4000.0 0.71]]
    list [format %.3f [dict get $worst change]] [dict get $worst vdd] [dict get $worst temp]
} -result {6.100 1.98 70}

test drift_falling {a fall of fc larger than any rise is the worst, and stays negative} -body {
    set worst [crossings::drift 4000.0 [points 1.62 0 3700.0 0.72 1.98 70 4100.0 0.70]]
    list [format %.3f [dict get $worst change]] [dict get $worst vdd] [dict get $worst temp]
} -result {-7.500 1.62 0}

test drift_order {the worst does not depend on the order of the points} -body {
    set forward [crossings::drift 4000.0 [points 1.62 0 3700.0 0.72 1.98 70 4100.0 0.70]]
    set backward [crossings::drift 4000.0 [points 1.98 70 4100.0 0.70 1.62 0 3700.0 0.72]]
    list [format %.3f [dict get $forward change]] [format %.3f [dict get $backward change]] \
        [dict get $forward vdd] [dict get $backward vdd]
} -result {-7.500 -7.500 1.62 1.62}

test drift_reference {the change is taken against the trimmed fc, not the first point} -body {
    format %.3f [dict get [crossings::drift 4000.0 [points 1.62 0 4200.0 0.7 1.98 70 4400.0 0.7]] change]
} -result 10.000

test drift_bad_reference {a trimmed fc of zero fails} -body {
    crossings::drift 0 [points 1.62 0 3700.0 0.72]
} -returnCodes error -result {the trimmed fc is 0.0 Hz}

test drift_garbled {a garbled fc among the points fails} -body {
    crossings::drift 4000.0 [points 1.62 0 3700.0 0.72 1.98 70 nan 0.70]
} -returnCodes error -result {fc is 'nan', not a number}

test drift_no_points {no points fail} -body {
    crossings::drift 4000.0 {}
} -returnCodes error -result {no point to take the drift over}

# --- Q over the points ---

test q_span_known {the lowest and highest Q are found with where they lie} -body {
    lassign [crossings::q_span [points 1.62 0 3900 0.7346 1.98 70 4259 0.7009 1.8 27 4014 0.7174]] low high
    list [dict get $low q] [dict get $low vdd] [dict get $high q] [dict get $high temp]
} -result {0.7009 1.98 0.7346 0}

test q_span_order {the span does not depend on the order of the points} -body {
    lassign [crossings::q_span [points 1.98 70 4259 0.7009 1.62 0 3900 0.7346]] low high
    lassign [crossings::q_span [points 1.62 0 3900 0.7346 1.98 70 4259 0.7009]] low2 high2
    list [dict get $low q] [dict get $low2 q] [dict get $high q] [dict get $high2 q]
} -result {0.7009 0.7009 0.7346 0.7346}

test q_span_garbled {a garbled Q fails} -body {
    crossings::q_span [points 1.62 0 3900 0.73 1.98 70 4259 q]
} -returnCodes error -result {Q is 'q', not a number}

test q_span_no_points {no points fail} -body {
    crossings::q_span {}
} -returnCodes error -result {no point to take Q over}

# --- Rows ---

test rows_met {a crossing inside every row meets them all} -body {
    crossings::rows 4014.3 0.7009 0.7346 4.2
} -result {fc_trimmed met q_trimmed met drift met drift_stretch met}

test rows_stretch {a drift of 6.1% meets the row and misses the stretch} -body {
    crossings::rows 4014.3 0.7009 0.7346 6.1
} -result {fc_trimmed met q_trimmed met drift met drift_stretch missed}

test rows_negative_drift {a negative drift is judged by its size} -body {
    crossings::rows 4014.3 0.7009 0.7346 -12.5
} -result {fc_trimmed met q_trimmed met drift missed drift_stretch missed}

test rows_drift_edge {the drift must stay under 12%, so 12% misses} -body {
    list [dict get [crossings::rows 4000 0.7 0.7 11.99] drift] [dict get [crossings::rows 4000 0.7 0.7 12.0] drift]
} -result {met missed}

test rows_fc_edges {the trimmed fc may lie from 3800 to 4200 Hz} -body {
    list [dict get [crossings::rows 3800 0.7 0.7 1] fc_trimmed] [dict get [crossings::rows 4200 0.7 0.7 1] fc_trimmed] \
        [dict get [crossings::rows 3799.9 0.7 0.7 1] fc_trimmed] [dict get [crossings::rows 4200.1 0.7 0.7 1] fc_trimmed]
} -result {met met missed missed}

test rows_q_edges {Q misses below 0.6 at its lowest or above 0.85 at its highest} -body {
    list [dict get [crossings::rows 4000 0.6 0.85 1] q_trimmed] [dict get [crossings::rows 4000 0.599 0.7 1] q_trimmed] \
        [dict get [crossings::rows 4000 0.7 0.851 1] q_trimmed]
} -result {met missed missed}

test rows_garbled {a garbled figure fails} -body {
    crossings::rows 4000 0.7 0.7 none
} -returnCodes error -result {the drift is 'none', not a number}

# --- Agreement with the trim ---

test agree_within {a held figure within the share returns its difference in percent} -body {
    format %.4f [crossings::agree fc 4014.3 4014.0 0.05]
} -result 0.0075

test agree_outside {a held figure off by more than the share fails} -body {
    crossings::agree fc 4017.3 4014.3 0.05
} -returnCodes error -result {fc reads 4017.3 at the held codes against 4014.3 in the trim}

test agree_garbled {a garbled held figure fails} -body {
    crossings::agree fc failed 4014.3 0.05
} -returnCodes error -result {fc, held is 'failed', not a number}

cleanupTests
