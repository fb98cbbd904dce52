# Trim steps of a code sweep

source [file join [file dirname [info script]] .. .. tcl response.tcl]

set steps {}
set previous {}
for {set code 0} {$code < 32} {incr code} {
    set rows [response::read_table [file join $env(SIGNOFF_DIR) sweep$code.table]]
    set corner [dict get [response::pole_pair $rows] fc_hz]
    puts "code $code: [format %.1f $corner] Hz"
    if {$code == 13} {
        set nominal $corner
    }
    if {$previous ne ""} {
        lappend steps [expr {100.0 * ($corner - $previous) / $previous}]
    }
    set previous $corner
}
puts "step_max_pct = [format %.5g [tcl::mathfunc::max {*}$steps]]"
puts "step_min_pct = [format %.5g [tcl::mathfunc::min {*}$steps]]"
puts "fc_mid_hz = [format %.6g $nominal]"
