# Crossings trimmed once and held in service

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl crossings.tcl]

set config tools/crossings.toml
set crossings {
    ss_cold          {ss high}
    ff_hot           {ff low}
    ss_passives_low  {ss low}
    ff_passives_high {ff high}
}
set trim_level 1.8
set trim_temperature 27
set levels {1.62 1.8 1.98}
set temperatures {0 27 70}
set out [file join build crossings]
set record [file join doc records crossings.txt]
set commands {}
set sources {}
set started [clock seconds]

proc progress {text} {
    puts [format "crossings %4d s: %s" [expr {[clock seconds] - $::started}] $text]
    flush stdout
}

# Run signoff sim into build/crossings/LABEL, keep its output beside it, and return the output.
# signoff sim also exits 1 when a sign-off row misses at a point that the row does not name,
# so its status alone does not tell a failed run.
proc simulate {label arguments} {
    global config out commands sources
    set command [list signoff sim $config {*}$arguments --samples 0 --out [file join $out $label]]
    progress [join $command]
    lappend commands [join $command]
    set status [catch {exec {*}$command 2>@1} output]
    set handle [open [file join $out $label.log] w]
    puts $handle $output
    close $handle
    if {![regexp -line {^Not a sign-off\.(.*)$} $output -> tail]} {
        error "signoff sim did not run (status $status); see [file join $out $label.log]"
    }
    if {[regexp {Schematic of ([^;]*);} $tail -> leaves]} {
        set leaves [lsort [lmap leaf [split $leaves ,] {string trim $leaf}]]
        set source "the schematics of [join $leaves {, }] and the extractions of the other leaves"
    } else {
        set source [string trim $tail]
    }
    if {$source ni $sources} {
        lappend sources $source
    }
    return $output
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc at {level temperature} {
    return [format "%.2f V, %g C" $level $temperature]
}

set status [catch {
    file delete -force $out
    file mkdir $out
    set corners [dict keys $crossings]

    # Trim every crossing once, at 27 C and 1.8 V
    progress "trimming [join $corners {, }] at $trim_temperature C and $trim_level V"
    simulate trim [list trim --corner [join $corners ,] --at vdd=$trim_level --at temp=$trim_temperature -j 2]
    foreach corner $corners {
        set logs [glob -nocomplain [file join $out trim spec trim ${corner}_temp_* command.log]]
        if {[llength $logs] != 1} {
            error "the trim at $corner left [llength $logs] logs"
        }
        if {[catch {crossings::trim_figures [read_file [lindex $logs 0]]} figures]} {
            error "$corner: $figures (log [lindex $logs 0])"
        }
        dict set trimmed $corner $figures
        progress [format "%s: fcode %d, qcode %d, fc %.1f Hz" $corner [dict get $figures fcode] [dict get $figures qcode] [dict get $figures fc_hz]]
    }

    # Hold each crossing's codes over the supply and temperature range
    foreach corner $corners {
        set fcode [dict get $trimmed $corner fcode]
        set qcode [dict get $trimmed $corner qcode]
        set output [simulate held_$corner [list ac --corner $corner --at vdd=[join $levels ,] --at temp=[join $temperatures ,] --at fcode=$fcode --at qcode=$qcode -j 2]]
        set points [crossings::held_points $output $corner $fcode $qcode]
        foreach level $levels {
            foreach temperature $temperatures {
                crossings::point $points $level $temperature
            }
        }
        if {[llength $points] != [llength $levels] * [llength $temperatures]} {
            error "$corner: [llength $points] ac points, expected [expr {[llength $levels] * [llength $temperatures]}]"
        }

        # Check the held runs against the trim's own runs at 1.8 V
        # Both read the channel's fixture by the same pole-pair fit, so they must agree to the
        # five digits of signoff sim's summary lines, about 0.002%.
        lassign [dict get $trimmed $corner q] q_cold q_room q_hot
        foreach {temperature name q} [list 0 fc_0c_hz $q_cold $trim_temperature fc_hz $q_room 70 fc_70c_hz $q_hot] {
            set point [crossings::point $points $trim_level $temperature]
            crossings::agree "$corner: fc at [at $trim_level $temperature]" [dict get $point fc_hz] [dict get $trimmed $corner $name] 0.05
            crossings::agree "$corner: Q at [at $trim_level $temperature]" [dict get $point q] $q 0.05
        }
        dict set held $corner $points
        progress "$corner: [llength $points] points at fcode $fcode, qcode $qcode, agreeing with the trim at $trim_level V"
    }
} message]
if {$status} {
    puts stderr "crossings failed: $message"
    puts stderr "crossings: $record was left as it was"
    exit 1
}

# Judge each crossing
set lines {}
set summary {}
set misses {}
foreach corner [dict keys $crossings] {
    lassign [dict get $crossings $corner] process passives
    set figures [dict get $trimmed $corner]
    set points [dict get $held $corner]
    set fc [dict get $figures fc_hz]
    set worst [crossings::drift $fc $points]
    lassign [crossings::q_span $points] low high
    set verdicts [crossings::rows $fc [dict get $low q] [dict get $high q] [dict get $worst change]]

    lappend lines "$process, res and cap $passives (corner $corner): fcode [dict get $figures fcode], qcode [dict get $figures qcode], trimmed at $trim_temperature C and $trim_level V to [format %.1f $fc] Hz"
    lappend lines [format "  %-6s %6s %9s %9s %8s" vdd_v temp_c fc_hz change_% q]
    foreach level $levels {
        foreach temperature $temperatures {
            set point [crossings::point $points $level $temperature]
            # Print a change that rounds to zero without a sign
            set change [format %+.2f [expr {100.0 * ([dict get $point fc_hz] - $fc) / $fc}]]
            if {abs($change) < 0.005} {
                set change 0.00
            }
            lappend lines [format "  %-6.2f %6g %9.1f %9s %8.4f" $level $temperature [dict get $point fc_hz] $change [dict get $point q]]
        }
    }
    lappend lines [format "  Drift in service %+.2f%% at %s. Q from %.4f (%s) to %.4f (%s)." [dict get $worst change] \
        [at [dict get $worst vdd] [dict get $worst temp]] [dict get $low q] [at [dict get $low vdd] [dict get $low temp]] \
        [dict get $high q] [at [dict get $high vdd] [dict get $high temp]]]
    lappend lines ""

    if {[dict get $verdicts fc_trimmed] eq "missed" || [dict get $verdicts q_trimmed] eq "missed" || [dict get $verdicts drift] eq "missed"} {
        lappend misses $corner
    }
    set code_note ""
    if {[dict get $figures fcode] in {0 31}} {
        set code_note ", fc code at the end of its range"
    }
    lappend summary [format "%-4s %-7s %5d %5d %8.1f %+8.2f %-15s %6.4f %6.4f  %-6s %-6s %-6s %s%s" \
        $process $passives [dict get $figures fcode] [dict get $figures qcode] $fc [dict get $worst change] \
        [format "%.2f V, %g C" [dict get $worst vdd] [dict get $worst temp]] [dict get $low q] [dict get $high q] \
        [dict get $verdicts fc_trimmed] [dict get $verdicts q_trimmed] [dict get $verdicts drift] [dict get $verdicts drift_stretch] $code_note]
}
set wall [expr {[clock seconds] - $started}]

# Write the record
set handle [open $record w]
puts $handle "Crossings trimmed once and held in service, generated by tools/crossings.tcl (make crossings)"
puts $handle "Run on [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC in [expr {$wall / 60}] min [expr {$wall % 60}] s, on [join $sources {; }]"
puts $handle "Each crossing is trimmed once by the production trim at $trim_temperature C and $trim_level V, then measured by the ac bench at the held codes at [join $levels {, }] V and [join $temperatures {, }] C."
puts $handle "The drift in service is the largest change of fc from the trimmed fc over every point."
foreach command $commands {
    puts $handle "Command: $command"
}
puts $handle ""
puts $handle [format "%-4s %-7s %5s %5s %8s %8s %-15s %6s %6s  %-6s %-6s %-6s %s" \
    proc res_cap fcode qcode fc_hz drift_% worst_point q_min q_max fc Q drift 5%]
foreach line $summary {
    puts $handle $line
}
puts $handle ""
puts $handle [format "Rows: fc is the trimmed fc within %g to %g Hz, Q is every point within %g to %g, drift is the drift in service under %g%%, and %g%% is the stretch." \
    $crossings::fc_low $crossings::fc_high $crossings::q_low $crossings::q_high $crossings::drift_max $crossings::stretch_max]
puts $handle ""
foreach line $lines {
    puts $handle $line
}
if {[llength $misses]} {
    puts $handle "Crossings that miss a binding row: [join $misses {, }]"
} else {
    puts $handle "Every crossing meets the binding rows (fc, Q and drift)."
}
close $handle

foreach line $summary {
    puts $line
}
progress "wrote $record"
if {[llength $misses]} {
    puts stderr "crossings: [join $misses {, }] miss a binding row"
    exit 1
}
