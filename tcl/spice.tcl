# ngspice runs and their printed figures

# The benches take their operating points from a start-up transient, so a transient op is no sign of
# trouble by itself. A failed Newton iteration falls back to one only after source stepping fails.
namespace eval spice {
    namespace export run run_project check values value
    variable error_pattern {(?n)^[ \t]*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|no such vector|is not available|Can't evaluate|Undefined parameter|Unable to open|could not find a valid modelname|source stepping failed}
}

# Run one deck in batch mode from its own folder, and return its log or fail on any sign that the run went wrong.
proc spice::run {deck log} {
    variable error_pattern
    set here [pwd]
    set log [file normalize $log]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message options]
    set code [expr {$status ? [dict get $options -errorcode] : ""}]
    cd $here
    if {![file exists $log]} {
        error "ngspice left no log for $deck: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle

    # Name the log's own error first, since a deck that stops on a failed check exits non-zero
    if {$status} {
        check $text "on $deck" "; see $log"
    }
    if {$status && [lindex $code 0] eq "CHILDSTATUS"} {
        error "ngspice exited with code [lindex $code 2] on $deck; see $log"
    } elseif {$status} {
        error "ngspice could not run $deck: $message"
    }
    check $text "on $deck" "; see $log"
    return $text
}

# Run one deck of the project with its ngspice start-up file beside it.
proc spice::run_project {root deck log} {
    file copy -force [file join $root spice spiceinit] [file join [file dirname $deck] .spiceinit]
    return [run $deck $log]
}

# Fail on any sign in a log that ngspice went wrong: an error line or a failed measure.
proc spice::check {text where {tail ""}} {
    variable error_pattern
    if {[regexp $error_pattern $text found]} {
        set at [string first $found $text]
        set start [expr {[string last \n $text $at] + 1}]
        set line [lindex [split [string range $text $start end] \n] 0]
        error "ngspice failed $where: [string trim $line]$tail"
    }
    if {[regexp -nocase {(?n)^\s*(\w+)\s*=\s*failed} $text -> name] || [regexp -nocase {(?n)meas\w*\s+\w+\s+(\w+).*failed} $text -> name]} {
        error "the measure $name failed $where$tail"
    }
}

# Collect every 'name = number' line of a log, in order.
proc spice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:[a-z]+[0-9]*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name number]} {
            dict lappend found [string tolower $name] $number
        }
    }
    return $found
}

# Return the one value printed under a name, which must be a finite number.
proc spice::value {text name} {
    set found [values $text]
    set key [string tolower $name]
    if {![dict exists $found $key]} {
        error "the log prints no value for $name"
    }
    set number [lindex [dict get $found $key] end]
    if {![string is double -strict $number] || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
        error "$name = $number is not a number"
    }
    return $number
}
