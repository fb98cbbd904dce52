# Production trim

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl response.tcl]
source [file join $root tcl search.tcl]

set target_fc 4000.0
set target_q [expr {1.0 / sqrt(2.0)}]
set nominal_fcode 13
set nominal_qcode 3

# Measure fc and Q of the channel at one pair of codes and one temperature.
proc measure {fcode qcode temperature} {
    global root env measured
    set key $fcode/$qcode/$temperature
    if {[info exists measured($key)]} {
        return $measured($key)
    }
    set name trim_f${fcode}_q${qcode}_t[string map {. p - m} $temperature]
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set handle [open $deck w]
    puts $handle "* trim point fcode $fcode qcode $qcode at $temperature C"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".include [file join $root spice gibcanal.spice]"
    puts $handle ".include [file join $root benches include channel.sp]"
    # Restate the corner after the fixture's defaults, since the last .param wins.
    puts $handle ".param vdd=$env(SIGNOFF_VDD) xhigh_tc1=$env(SIGNOFF_XHIGH_TC1) fcode=$fcode qcode=$qcode"
    puts $handle ".temp $temperature"
    puts $handle "xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    # Take the AC analysis at a checked operating point
    puts $handle "alias take_analysis ac dec 100 1 100k"
    puts $handle "set analysis_depth = 1"
    puts $handle ".include [file join $root benches include analysis.ctl]"
    puts $handle "wrdata $name.table i(vmeasure)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    spice::run $deck [file join $env(SIGNOFF_DIR) $name.log]
    set rows [response::read_table [file join $env(SIGNOFF_DIR) $name.table]]
    set pair [response::pole_pair $rows]
    set corner [dict get $pair fc_hz]
    set quality [dict get $pair q]
    puts [format "fcode %2d qcode %d at %4s C: fc %7.1f Hz, Q %.4f" $fcode $qcode $temperature $corner $quality]
    set measured($key) [list $corner $quality]
    return $measured($key)
}

proc fc_of {fcode qcode temperature} {
    return [lindex [measure $fcode $qcode $temperature] 0]
}

proc q_of {fcode qcode temperature} {
    return [lindex [measure $fcode $qcode $temperature] 1]
}

# Keep an fc bit while fc stays at or below the target, since fc rises with the code.
proc fc_keeps {qcode temperature code} {
    global target_fc
    return [expr {[fc_of $code $qcode $temperature] <= $target_fc}]
}

# Keep a Q bit while Q stays at or above the target, since Q falls as the code raises IQ.
proc q_keeps {fcode temperature code} {
    global target_q
    return [expr {[q_of $fcode $code $temperature] >= $target_q}]
}

proc trim {} {
    global env target_fc target_q nominal_fcode nominal_qcode
    foreach name {HEADER NETLIST DIR TEMP VDD XHIGH_TC1} {
        if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set"
        }
    }
    set temperature $env(SIGNOFF_TEMP)

    puts "measuring the untrimmed channel"
    lassign [measure $nominal_fcode $nominal_qcode $temperature] untrimmed_fc untrimmed_q

    puts "searching the fc code"
    set fcode [search::successive 5 [list fc_keeps $nominal_qcode $temperature]]
    set candidates [list [list $fcode [fc_of $fcode $nominal_qcode $temperature]]]
    if {$fcode < 31} {
        lappend candidates [list [expr {$fcode + 1}] [fc_of [expr {$fcode + 1}] $nominal_qcode $temperature]]
    }
    set fcode [search::nearer $target_fc $candidates]

    puts "searching the Q code"
    set qcode [search::successive 3 [list q_keeps $fcode $temperature]]
    set candidates [list [list $qcode [q_of $fcode $qcode $temperature]]]
    if {$qcode < 7} {
        lappend candidates [list [expr {$qcode + 1}] [q_of $fcode [expr {$qcode + 1}] $temperature]]
    }
    set qcode [search::nearer $target_q $candidates]

    puts "measuring fc again after the Q search"
    set fc [fc_of $fcode $qcode $temperature]
    set neighbour [expr {$fc < $target_fc ? $fcode + 1 : $fcode - 1}]
    if {$neighbour >= 0 && $neighbour <= 31} {
        set fcode [search::nearer $target_fc [list [list $fcode $fc] [list $neighbour [fc_of $neighbour $qcode $temperature]]]]
    }

    puts "measuring the trimmed channel at 0, 27 and 70 C"
    lassign [measure $fcode $qcode $temperature] fc q27
    lassign [measure $fcode $qcode 0] fc_cold q0
    lassign [measure $fcode $qcode 70] fc_hot q70
    set drift [expr {100.0 * max(abs($fc_cold - $fc), abs($fc_hot - $fc)) / $fc}]

    puts "fc_untrimmed_hz = [format %.6g $untrimmed_fc]"
    puts "q_untrimmed = [format %.6g $untrimmed_q]"
    puts "fcode = $fcode"
    puts "qcode = $qcode"
    puts "fc_hz = [format %.6g $fc]"
    puts "q = [format %.6g $q0]"
    puts "q = [format %.6g $q27]"
    puts "q = [format %.6g $q70]"
    puts "fc_0c_hz = [format %.6g $fc_cold]"
    puts "fc_70c_hz = [format %.6g $fc_hot]"
    puts "drift_pct = [format %.5g $drift]"
    puts "xhigh_tc1 = $env(SIGNOFF_XHIGH_TC1)"
}

if {[catch trim message]} {
    puts stderr "trim failed: $message"
    exit 1
}
