# Crossings in service

namespace eval crossings {
    namespace export number trim_figures held_points point drift q_span rows agree
    # Rows of the specification, as in the locked limits: trimmed fc within 5% of 4 kHz,
    # Q from 0.6 to 0.85, drift under 12%, and the 5% stretch.
    variable fc_low 3800.0
    variable fc_high 4200.0
    variable q_low 0.6
    variable q_high 0.85
    variable drift_max 12.0
    variable stretch_max 5.0
}

# Return a value as a double, or fail when it is not a finite number.
proc crossings::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is '$value', not a number"
    }
    set value [expr {double($value)}]
    if {abs($value) > 1e300} {
        error "$what is '$value', not a finite number"
    }
    return $value
}

# Read the figures that the production trim prints in its log.
# Each name is printed once, and q three times (0, 27 and 70 C).
proc crossings::trim_figures {text} {
    if {[regexp -line {^trim failed: (.*)$} $text -> message]} {
        error "the trim failed: $message"
    }
    set found [dict create]
    foreach name {fcode qcode fc_hz fc_0c_hz fc_70c_hz drift_pct q} {
        set values {}
        foreach {whole value} [regexp -all -inline -line "^$name = (\\S*)\\s*$" $text] {
            lappend values [number $value "the trim's $name"]
        }
        set expected [expr {$name eq "q" ? 3 : 1}]
        if {[llength $values] != $expected} {
            error "the trim printed [llength $values] values of $name, expected $expected"
        }
        dict set found $name [expr {$name eq "q" ? $values : [lindex $values 0]}]
    }

    # Check that the codes are whole and inside their ranges
    foreach {name top} {fcode 31 qcode 7} {
        set code [dict get $found $name]
        if {$code != floor($code) || $code < 0 || $code > $top} {
            error "the trim chose $name $code, outside 0 to $top"
        }
        dict set found $name [expr {int($code)}]
    }
    return $found
}

# Read the ac points of one corner from signoff sim's summary lines, such as
#   ac ss_cold fcode=24.0 qcode=3.0 temp=0.0 vdd=1.62: idd_na=160.1, ..., fc_hz=3859.7, q=0.71431, ...
# Each line must carry the held codes, and each point must come once.
proc crossings::held_points {text corner fcode qcode} {
    set points {}
    set seen {}
    foreach line [split $text \n] {
        if {![regexp {^ac (\S+) ([^:]*): (.*)$} $line -> where settings figures] || $where ne $corner} {
            continue
        }
        set point [dict create]
        foreach {whole name value} [regexp -all -inline {(\w+)=(\S+)} $settings] {
            dict set point $name [number $value "$name in '$line'"]
        }
        foreach name {vdd temp fcode qcode} {
            if {![dict exists $point $name]} {
                error "the ac line gives no $name: $line"
            }
        }
        if {[dict get $point fcode] != $fcode || [dict get $point qcode] != $qcode} {
            error "the ac line is not at fcode $fcode, qcode $qcode: $line"
        }
        set values [dict create]
        foreach item [split $figures ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                dict set values $name $value
            }
        }
        foreach name {fc_hz q} {
            if {![dict exists $values $name]} {
                error "the ac run at [dict get $point vdd] V, [dict get $point temp] C printed no $name: $line"
            }
            dict set point $name [number [dict get $values $name] "$name at [dict get $point vdd] V, [dict get $point temp] C"]
        }
        set key [list [dict get $point vdd] [dict get $point temp]]
        if {$key in $seen} {
            error "the ac point at [lindex $key 0] V, [lindex $key 1] C comes twice"
        }
        lappend seen $key
        lappend points $point
    }
    if {![llength $points]} {
        error "signoff sim printed no ac figures at $corner"
    }
    return $points
}

# Return the point at one supply level and temperature.
proc crossings::point {points level temperature} {
    foreach point $points {
        if {abs([dict get $point vdd] - $level) < 1e-6 && abs([dict get $point temp] - $temperature) < 1e-6} {
            return $point
        }
    }
    error "no point at $level V, $temperature C"
}

# Return the largest change of fc from the trimmed fc, in percent with its sign, and where it lies.
# A tie goes to the first point.
proc crossings::drift {trimmed points} {
    set trimmed [number $trimmed "the trimmed fc"]
    if {$trimmed <= 0.0} {
        error "the trimmed fc is $trimmed Hz"
    }
    if {![llength $points]} {
        error "no point to take the drift over"
    }
    set worst {}
    foreach point $points {
        set change [expr {100.0 * ([number [dict get $point fc_hz] "fc"] - $trimmed) / $trimmed}]
        if {$worst eq "" || abs($change) > abs([dict get $worst change])} {
            set worst [dict create change $change vdd [dict get $point vdd] temp [dict get $point temp]]
        }
    }
    return $worst
}

# Return the lowest and highest Q over the points, with where each lies.
proc crossings::q_span {points} {
    if {![llength $points]} {
        error "no point to take Q over"
    }
    set low {}
    set high {}
    foreach point $points {
        set q [number [dict get $point q] "Q"]
        if {$low eq "" || $q < [dict get $low q]} {
            set low [dict create q $q vdd [dict get $point vdd] temp [dict get $point temp]]
        }
        if {$high eq "" || $q > [dict get $high q]} {
            set high [dict create q $q vdd [dict get $point vdd] temp [dict get $point temp]]
        }
    }
    return [list $low $high]
}

# Judge one crossing against the rows, and return each row's name with met or missed.
proc crossings::rows {fc q_lowest q_highest drift} {
    variable fc_low
    variable fc_high
    variable q_low
    variable q_high
    variable drift_max
    variable stretch_max
    set fc [number $fc "the trimmed fc"]
    set q_lowest [number $q_lowest "the lowest Q"]
    set q_highest [number $q_highest "the highest Q"]
    set drift [expr {abs([number $drift "the drift"])}]
    set verdict {{test} {expr {$test ? "met" : "missed"}}}
    return [list \
        fc_trimmed [apply $verdict [expr {$fc >= $fc_low && $fc <= $fc_high}]] \
        q_trimmed [apply $verdict [expr {$q_lowest >= $q_low && $q_highest <= $q_high}]] \
        drift [apply $verdict [expr {$drift < $drift_max}]] \
        drift_stretch [apply $verdict [expr {$drift < $stretch_max}]]]
}

# Fail when a held measurement disagrees with the trim's own figure by more than a share in percent.
proc crossings::agree {what held trimmed share} {
    set held [number $held "$what, held"]
    set trimmed [number $trimmed "$what, from the trim"]
    if {$trimmed == 0.0 || abs($held - $trimmed) > abs($trimmed) * $share / 100.0} {
        error "$what reads $held at the held codes against $trimmed in the trim"
    }
    return [expr {100.0 * ($held - $trimmed) / $trimmed}]
}
