# Supply sensitivity figures

source [file join [file dirname [file normalize [info script]]] response.tcl]

namespace eval supply {
    namespace export figures slope percent_per_volt responses slopes
}

# Collect the 'name=value' figures of one summary line of signoff sim, in order.
proc supply::figures {line} {
    set found [dict create]
    foreach {whole name value} [regexp -all -inline {([A-Za-z_]\w*)=([^,:\s]+)} $line] {
        dict set found $name $value
    }
    return $found
}

# Fit a straight line through x y pairs by least squares and return its slope.
proc supply::slope {points} {
    if {[llength $points] < 2} {
        error "a slope needs two points or more, got [llength $points]"
    }
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "'$point' is not an x y pair"
        }
        foreach number $point {
            if {![string is double -strict $number] || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
                error "'$number' is not a number"
            }
        }
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        incr count
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set spread 0.0
    set product 0.0
    foreach point $points {
        lassign $point x y
        set spread [expr {$spread + ($x - $mean_x) ** 2}]
        set product [expr {$product + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$spread == 0.0} {
        error "every point has the same x, so there is no slope"
    }
    return [expr {$product / $spread}]
}

# Return the fitted slope in percent per unit of x, over the measured y at the reference x.
proc supply::percent_per_volt {points reference} {
    set base {}
    foreach point $points {
        lassign $point x y
        if {[string is double -strict $x] && abs($x - $reference) < 1e-6} {
            set base $y
        }
    }
    if {$base eq ""} {
        error "no point at $reference"
    }
    set slope [slope $points]
    if {$base == 0.0} {
        error "the value at $reference is zero"
    }
    return [expr {100.0 * $slope / $base}]
}

# Read fc and Q as the fitted pole pair's from the table supply_LEVEL.table of each supply level in a folder.
proc supply::responses {folder levels} {
    if {[llength $levels] < 2} {
        error "a supply sweep needs two levels or more, got [llength $levels]"
    }
    set points {}
    foreach level $levels {
        if {![string is double -strict $level] || !($level > 0)} {
            error "'$level' is not a supply level"
        }
        foreach point $points {
            if {abs([lindex $point 0] - $level) < 1e-6} {
                error "the level $level V is given twice"
            }
        }
        set rows [response::read_table [file join $folder supply_$level.table]]
        set pair [response::pole_pair $rows]
        lappend points [list $level [dict get $pair fc_hz] [dict get $pair q]]
    }
    return $points
}

# Return the slopes of fc and Q in %/V over their values at the reference level.
# Over three equally spaced levels the least-squares slope is the chord from the lowest level to the highest.
proc supply::slopes {points reference} {
    set fc_points {}
    set q_points {}
    foreach point $points {
        lassign $point level fc q
        lappend fc_points [list $level $fc]
        lappend q_points [list $level $q]
    }
    return [list [percent_per_volt $fc_points $reference] [percent_per_volt $q_points $reference]]
}
