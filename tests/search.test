# Trim search

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl search.tcl]

test nearer_first {the nearer candidate wins when it comes first} -body {
    search::nearer 4000.0 {{12 3990.0} {13 4100.0}}
} -result 12

test nearer_second {the nearer candidate wins when it comes second} -body {
    search::nearer 4000.0 {{12 3850.0} {13 4010.0}}
} -result 13

test nearer_above_below {a candidate above the target can beat one below} -body {
    list [search::nearer 0.707 {{3 0.74} {4 0.70}}] [search::nearer 0.707 {{4 0.70} {3 0.74}}]
} -result {4 4}

test nearer_garbled {a candidate without a number fails} -body {
    search::nearer 4000.0 {{12 3990.0} {13 nan}}
} -returnCodes error -match glob -result {*no numeric value*}

test successive_rising {successive approximation finds the last code at or below a rising target} -body {
    proc rising {code} { expr {100.0 + 3.0 * $code <= 160.0} }
    search::successive 5 rising
} -result 20

test successive_falling {successive approximation finds the last code at or above a falling target} -body {
    proc falling {code} { expr {1.0 - 0.05 * $code >= 0.72} }
    search::successive 3 falling
} -result 5

test successive_ends {the search reaches both ends of the code range} -body {
    proc never {code} { return 0 }
    proc always {code} { return 1 }
    list [search::successive 5 never] [search::successive 5 always]
} -result {0 31}

cleanupTests
