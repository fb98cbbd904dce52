# Trim code search

namespace eval search {
    namespace export successive nearer
}

# Successive approximation over a binary code, from the top bit down.
# keep is a command prefix that receives a trial code and answers whether the trial stays on the near side of the target.
proc search::successive {bits keep} {
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[{*}$keep $trial]} {
            set code $trial
        }
    }
    return $code
}

# Pick the candidate whose value lies nearer the target; a tie goes to the first.
# candidates is a list of {code value} pairs.
proc search::nearer {target candidates} {
    if {![llength $candidates]} {
        error "no candidate to choose from"
    }
    set best {}
    foreach candidate $candidates {
        lassign $candidate code value
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "candidate $code has no numeric value ($value)"
        }
        set distance [expr {abs($value - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}
