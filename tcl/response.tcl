# Frequency-response measurements

namespace eval response {
    namespace export read_table pole_pair gain_db relative_gain_db peak_db phase_margin
}

# Read an ngspice wrdata table of one complex vector: frequency, real, imaginary.
proc response::read_table {path} {
    if {![file exists $path]} {
        error "response table $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set header_seen 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {!$header_seen && [lindex $words 0] eq "frequency"} {
            set header_seen 1
            continue
        }
        if {[llength $words] != 3} {
            error "$path line $line_number: expected frequency, real and imaginary, got '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path line $line_number: '$word' is not a number"
            }
        }
        lassign $words frequency real imaginary
        if {[llength $rows] && $frequency <= [lindex $rows end 0]} {
            error "$path line $line_number: frequencies must rise"
        }
        lappend rows [list $frequency $real $imaginary]
    }
    if {!$header_seen} {
        error "$path has no header line"
    }
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] points, too few for a response"
    }
    return $rows
}

# Unwrap the phase in degrees so that no step between points exceeds 180.
proc response::phases {rows} {
    set result {}
    set previous {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

proc response::magnitudes {rows} {
    set result {}
    foreach row $rows {
        lassign $row frequency real imaginary
        lappend result [expr {hypot($real, $imaginary)}]
    }
    return $result
}

# Interpolate a quantity at a frequency, linearly in log frequency.
proc response::at {rows values frequency} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$frequency < $first * 0.999999 || $frequency > $last * 1.000001} {
        error "$frequency Hz lies outside the table ($first to $last Hz)"
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set upper [lindex $rows $i 0]
        if {$upper >= $frequency || $i == [llength $rows] - 1} {
            set lower [lindex $rows [expr {$i - 1}] 0]
            set share [expr {log($frequency / $lower) / log($upper / $lower)}]
            set below [lindex $values [expr {$i - 1}]]
            set above [lindex $values $i]
            return [expr {$below + $share * ($above - $below)}]
        }
    }
}

# Fit the dominant pole pair of a lowpass to its magnitude, and return its natural frequency (fc_hz), pole Q (q)
# and DC gain (gain). The fit takes 1/|H|^2 as a quadratic in frequency squared, which a biquad gives exactly,
# from fc/100 to 1.5 fc, so that a lag without a change of magnitude (an all-pass, a delay) moves nothing.
# It starts at the -3 dB point and refits on its own fc until that moves by under 0.1%. A table point that
# enters or leaves the window can hold two fits about 0.03% apart in turn, so a tighter test would not end.
proc response::pole_pair {rows} {
    set magnitudes [magnitudes $rows]
    set low [at $rows $magnitudes [lindex $rows 0 0]]
    if {$low <= 0.0} {
        error "the response is zero at its lowest frequency"
    }
    set estimate ""
    foreach row $rows magnitude $magnitudes {
        if {$magnitude < $low / sqrt(2.0)} {
            set estimate [lindex $row 0]
            break
        }
    }
    if {$estimate eq ""} {
        error "the response never falls 3 dB, so it has no pole pair"
    }

    for {set pass 0} {$pass < 20} {incr pass} {
        set top [expr {1.5 * $estimate}]
        if {$top > [lindex $rows end 0]} {
            error "the fit needs the table up to [format %.4g $top] Hz, beyond its end, so it finds no pole pair inside it"
        }

        # Sum the normal equations of |H|^2 (a0 + a1 u + a2 u^2) = 1, u = (f / estimate)^2
        set normal {{0 0 0} {0 0 0} {0 0 0}}
        set right {0 0 0}
        set points {}
        foreach row $rows magnitude $magnitudes {
            set frequency [lindex $row 0]
            if {$frequency < $estimate / 100.0 || $frequency > $top} continue
            set squared [expr {$magnitude * $magnitude}]
            set u [expr {pow($frequency / $estimate, 2)}]
            set terms [list $squared [expr {$squared * $u}] [expr {$squared * $u * $u}]]
            lappend points [list $squared $u]
            for {set i 0} {$i < 3} {incr i} {
                lset right $i [expr {[lindex $right $i] + [lindex $terms $i]}]
                for {set j 0} {$j < 3} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
                }
            }
        }
        if {[llength $points] < 10} {
            error "only [llength $points] points lie between [format %.4g [expr {$estimate / 100.0}]] and [format %.4g $top] Hz, too few for the fit"
        }
        lassign [solve3 $normal $right] a0 a1 a2
        if {!($a0 > 0.0) || !($a2 > 0.0)} {
            error "the magnitude has no pole pair (fit [format %.3g $a0], [format %.3g $a1], [format %.3g $a2])"
        }
        set damping [expr {$a1 / sqrt($a0 * $a2) + 2.0}]
        if {!($damping > 0.0)} {
            error "the fitted pole pair has no real Q (1/Q^2 = [format %.3g $damping])"
        }
        set natural [expr {$estimate * pow($a0 / $a2, 0.25)}]
        set settled [expr {abs($natural - $estimate) <= 1e-3 * $estimate}]
        set estimate $natural
        if {$settled} break
    }
    if {!$settled} {
        error "the pole pair fit did not settle in 20 passes"
    }

    # Refuse a magnitude that no pole pair fits, 1% rms in |H|^2
    set misfit 0.0
    foreach point $points {
        lassign $point squared u
        set misfit [expr {$misfit + pow($squared * ($a0 + $a1 * $u + $a2 * $u * $u) - 1.0, 2)}]
    }
    set misfit [expr {sqrt($misfit / [llength $points])}]
    if {$misfit > 0.01} {
        error "the magnitude departs from a pole pair by [format %.3g [expr {100.0 * $misfit}]]% rms"
    }
    return [dict create fc_hz $natural q [expr {1.0 / sqrt($damping)}] gain [expr {1.0 / sqrt($a0)}]]
}

# Solve three linear equations by elimination with partial pivoting.
proc response::solve3 {matrix right} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "the pole pair fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < 3} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result {0 0 0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc response::gain_db {rows {frequency 100.0}} {
    set magnitude [at $rows [magnitudes $rows] $frequency]
    if {$magnitude <= 0.0} {
        error "the response is zero at $frequency Hz"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Return the gain at a frequency in dB against the gain at the reference frequency.
proc response::relative_gain_db {rows frequency {reference 100.0}} {
    set magnitudes [magnitudes $rows]
    set base [at $rows $magnitudes $reference]
    if {$base <= 0.0} {
        error "the response is zero at $reference Hz"
    }
    set magnitude [at $rows $magnitudes $frequency]
    if {$magnitude <= 0.0} {
        error "the response is zero at $frequency Hz"
    }
    return [expr {20.0 * log10($magnitude / $base)}]
}

# Return the largest gain between two frequencies, in dB against the gain at the reference frequency.
proc response::peak_db {rows low high {reference 100.0}} {
    set magnitudes [magnitudes $rows]
    set base [at $rows $magnitudes $reference]
    if {$base <= 0.0} {
        error "the response is zero at $reference Hz"
    }
    set peak [expr {max([at $rows $magnitudes $low], [at $rows $magnitudes $high])}]
    foreach row $rows magnitude $magnitudes {
        set frequency [lindex $row 0]
        if {$frequency > $low && $frequency < $high} {
            set peak [expr {max($peak, $magnitude)}]
        }
    }
    if {$peak <= 0.0} {
        error "the response is zero between $low and $high Hz"
    }
    return [expr {20.0 * log10($peak / $base)}]
}

# Read the phase margin of a loop gain T (closed loop 1/(1+T)) at its first unity-gain crossing.
# A loop around a lossless integrator may start at -180 degrees, because the opened loop has one
# real pole in the right half plane. Such a loop is stable when |T| exceeds 1 at the start and the
# phase rises from -180 towards -90 before the crossing (one counter-clockwise turn around -1).
proc response::phase_margin {rows} {
    set magnitudes [magnitudes $rows]
    set phases [phases $rows]

    if {[lindex $magnitudes 0] <= 1.0} {
        error "the loop gain starts below 0 dB"
    }

    # Bring the low-frequency phase of a negative-feedback loop to near zero.
    set start [lindex $phases 0]
    set turns [expr {round($start / 360.0)}]
    set shift [expr {-360.0 * $turns}]
    if {abs($start + $shift) > 90.0} {
        # Bring a start near 180 degrees to -180, and take it only if the phase then rises.
        set shift [expr {-360.0 * round(($start + 180.0) / 360.0)}]
        if {abs($start + $shift + 180.0) > 45.0 || ![rises_from_start $rows $phases $magnitudes]} {
            error "the loop gain starts at [format %.1f $start] degrees, so the loop is not negative feedback"
        }
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set above [lindex $magnitudes [expr {$i - 1}]]
        set below [lindex $magnitudes $i]
        if {$above > 1.0 && $below <= 1.0} {
            set share [expr {log($above) / (log($above) - log($below))}]
            set phase_above [lindex $phases [expr {$i - 1}]]
            set phase_below [lindex $phases $i]
            set phase [expr {$phase_above + $share * ($phase_below - $phase_above) + $shift}]
            set lower [lindex $rows [expr {$i - 1}] 0]
            set upper [lindex $rows $i 0]
            set crossing [expr {$lower * pow($upper / $lower, $share)}]
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "the loop gain never falls to 0 dB"
}

# Tell whether the phase rises by more than 45 degrees from its start before |T| falls to 1.
proc response::rises_from_start {rows phases magnitudes} {
    set start [lindex $phases 0]
    foreach phase $phases magnitude $magnitudes {
        if {$magnitude <= 1.0} {
            return 0
        }
        if {$phase - $start > 45.0} {
            return 1
        }
    }
    return 0
}
