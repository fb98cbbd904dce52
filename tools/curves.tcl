# Datasheet curves

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl spice.tcl]
source [file join $root tcl response.tcl]

set cores [expr {[llength $argv] ? [lindex $argv 0] : 6}]
set config signoff/gibcanal.toml
set corners {tt ss_cold ff_hot}
set temperatures {0 10 20 27 30 40 50 60 70}
set out build/curves
set drawn {core outmirror}

proc progress {message} {
    puts "curves: $message"
    flush stdout
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Write a data file of rows under a header, and refuse an empty one.
proc write_data {name header rows} {
    global out
    if {![llength $rows]} {
        error "$name would come out empty"
    }
    set lines [list "# $header"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    write_text [file join $out $name] "[join $lines \n]\n"
    progress "wrote [file join $out $name] ([llength $rows] rows)"
}

# Read each corner's process, supply and temperature from the limits file.
proc read_corners {} {
    set text [read_text signoff/gibcanal.limits.toml]
    set corners {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split $block {[}] 0]
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key = \"?(\[^\"\]+)\"?$" $block -> value($key)]} {
                error "a corner of the limits file has no $key"
            }
        }
        dict set corners $value(name) [dict create process $value(process) vdd $value(vdd) temp $value(temp)]
    }
    return $corners
}

# Name a corner for a plot's key, with or without its temperature.
proc corner_title {corner {with_temperature 1}} {
    global corner_table
    set parts {}
    if {[dict get $corner_table $corner process] ne $corner} {
        lappend parts [dict get $corner_table $corner process]
    }
    lappend parts "[dict get $corner_table $corner vdd] V"
    if {$with_temperature} {
        lappend parts "[dict get $corner_table $corner temp] C"
    }
    return "$corner ([join $parts {, }])"
}

# Run benches through signoff sim, and check that every point printed its figures.
# signoff sim exits 1 when a row misses, which is no failure of the curves.
proc simulate {name points arguments} {
    global config cores out drawn
    set folder [file join $out runs $name]
    set command [list signoff sim $config {*}$arguments --samples 0 -j $cores --out $folder]
    progress "running $name: [join $command]"
    set started [clock seconds]
    set status [catch {exec {*}$command 2>@1} output]
    set code [expr {$status ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1) : 0}]
    file mkdir [file join $out logs]
    write_text [file join $out logs $name.txt] $output
    if {$code != 0 && $code != 1} {
        error "signoff sim failed on $name (exit $code); see [file join $out logs $name.txt]"
    }

    # Count the points that printed figures
    set printed 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) ([a-z_]+)[^:]*: (.*)$} $line -> bench corner figures] && $bench in $arguments} {
            foreach figure [split $figures ,] {
                if {![regexp {^\s*\w+=([^=\s]+)$} $figure -> values]} {
                    error "$name: $line"
                }
                foreach value [split [string map {.. \x01} $values] \x01] {
                    if {![string is double -strict $value]} {
                        error "$name: $line"
                    }
                }
            }
            incr printed
        }
    }
    if {$printed != $points} {
        error "$name printed figures for $printed points, expected $points; see [file join $out logs $name.txt]"
    }

    # Name the netlists that the run simulated
    if {![regexp -line {^Not a sign-off\. Schematic of ([^;]*);} $output -> leaves]} {
        error "$name does not say which netlists it simulated"
    }
    set leaves [split [string map {" " ""} $leaves] ,]
    set extracted {}
    foreach leaf $drawn {
        if {$leaf ni $leaves} {
            lappend extracted $leaf
        }
    }
    if {[llength $extracted]} {
        set kind "extracted [join $extracted { and }], schematic [join $leaves {, }]"
    } else {
        set kind "schematic"
    }
    set seconds [expr {[clock seconds] - $started}]
    progress "$name ran in $seconds s on the $kind netlists"
    return [dict create name $name folder [file join $folder spec] command [join $command] \
        date [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] kind $kind seconds $seconds]
}

# Shorten a command for a plot, leaving out the cores and the output folder.
proc short_command {run} {
    regsub { -j \S+ --out \S+$} [dict get $run command] {} command
    return $command
}

proc day {run} {
    return [lindex [dict get $run date] 0]
}

# Rerun a copy of a deck as signoff sim wrote it, with lines added after the line that matches a pattern.
proc rerun {run bench corner name pattern added} {
    global out
    set source [file join [dict get $run folder] $bench $corner]
    set folder [file join $out reruns $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $source cells.spice] $folder
    file copy [file join [file dirname [dict get $run folder]] spice .spiceinit] $folder

    set lines {}
    set found 0
    foreach line [split [read_text [file join $source run.sp]] \n] {
        lappend lines $line
        if {[regexp $pattern $line]} {
            lappend lines {*}$added
            incr found
        }
    }
    if {$found != 1} {
        error "the $bench deck at $corner has $found lines matching '$pattern', expected one"
    }
    write_text [file join $folder run.sp] [join $lines \n]

    progress "rerunning the $bench deck at $corner in $folder"
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    return [list $folder [spice::run [file join $folder run.sp] [file join $folder run.log]]]
}

# Read an ngspice wrdata table of real vectors under its header.
proc read_columns {path columns} {
    if {![file exists $path] || [file size $path] == 0} {
        error "$path is missing or empty"
    }
    set rows {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "$path: expected $columns columns, got '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] rows, too few for a curve"
    }
    return $rows
}

# Draw one curve with its gnuplot script into doc.
proc draw {name variables} {
    global out
    set arguments [list -e "data='$out'" -e "output='doc/$name.png'"]
    dict for {key value} $variables {
        if {[string first ' $value] >= 0} {
            error "the label $key holds a quote"
        }
        lappend arguments -e "$key='$value'"
    }
    exec gnuplot {*}$arguments tools/plots/$name.gp 2>@1
    if {![file exists doc/$name.png] || [file size doc/$name.png] == 0} {
        error "gnuplot drew no doc/$name.png"
    }
    progress "drew doc/$name.png ([file size doc/$name.png] bytes)"
}

proc format_run {run} {
    return [list "  Run folder: [dict get $run folder]" "  Command: [dict get $run command]" \
        "  Date: [dict get $run date] UTC" "  Netlist: [dict get $run kind]"]
}

# Draw the response at the nominal codes, schematic and extracted.
proc response_curve {} {
    global corners
    set report [list "Response at the nominal codes (doc/response.png, doc/response_phase.png)"]
    foreach kind {schematic extracted} {
        set arguments [list ac --corner [join $corners ,]]
        if {$kind eq "schematic"} {
            lappend arguments --schematic
        }
        set run [simulate response_$kind 3 $arguments]
        dict set runs $kind $run
        set figures {}
        foreach corner $corners {
            set rows [response::read_table [file join [dict get $run folder] ac $corner ac.table]]
            set phases [response::phases $rows]
            set reference [response::at $rows $phases 1.0]
            set data {}
            foreach row $rows phase $phases {
                lassign $row frequency real imaginary
                lappend data [list $frequency [format %.5g [expr {20.0 * log10(hypot($real, $imaginary))}]] \
                    [format %.5g [expr {$phase - $reference}]]]
            }
            write_data response_${kind}_$corner.dat "frequency (Hz), gain (dB), phase against 1 Hz (deg)" $data
            set pair [response::pole_pair $rows]
            lappend figures [format "%s %.0f Hz, Q %.3f, gain at 100 Hz %+.2f dB" $corner [dict get $pair fc_hz] \
                [dict get $pair q] [response::gain_db $rows 100.0]]
        }
        lappend report {*}[format_run $run] "  fc: [join $figures {; }]"
    }

    set schematic [dict get $runs schematic]
    set extracted [dict get $runs extracted]
    set variables [dict create \
        run1 "Schematic (dashed): [short_command $schematic], [day $schematic]" \
        run2 "Extracted core and output mirror (solid): [short_command $extracted], [day $extracted]"]
    foreach corner $corners {
        dict set variables title_$corner [corner_title $corner]
    }
    draw response $variables
    draw response_phase $variables
    return $report
}

# Draw fc against the fc code from the code sweep.
proc code_curve {} {
    global corners
    set run [simulate fc_code 3 [list trimsweep --corner [join $corners ,]]]
    set variables [dict create run1 "Extracted core and output mirror: [short_command $run], [day $run]"]
    set ranges {}
    foreach corner $corners {
        set text [read_text [file join [dict get $run folder] trimsweep $corner post.log]]
        set data {}
        for {set code 0} {$code < 32} {incr code} {
            if {![regexp -line "^code $code: (\\S+) Hz$" $text -> fc]} {
                error "the code sweep at $corner gives no fc for code $code"
            }
            lappend data [list $code $fc]
        }
        write_data fc_code_$corner.dat "fc code, fc (Hz)" $data
        dict set variables title_$corner [corner_title $corner]
        lappend ranges "$corner [lindex $data 0 1] to [lindex $data end 1] Hz"
    }
    draw fc_code $variables
    return [list "fc against the fc code at the nominal Q code (doc/fc_code.png)" {*}[format_run $run] \
        "  fc from code 0 to code 31: [join $ranges {; }]"]
}

# Run the trim at 27 C and return its run and its codes at each corner.
proc trim_codes {} {
    global corners
    set run [simulate trim 3 [list trim --corner [join $corners ,] --at temp=27]]
    set trimmed {}
    foreach corner $corners {
        set logs [glob -nocomplain [file join [dict get $run folder] trim ${corner}_temp_* command.log]]
        if {[llength $logs] != 1} {
            error "found [llength $logs] trim logs at $corner"
        }
        set text [read_text [lindex $logs 0]]
        foreach figure {fcode qcode fc_hz} {
            dict set trimmed $corner $figure [spice::value $text $figure]
        }
        progress "trim at $corner, 27 C: fcode [dict get $trimmed $corner fcode], qcode [dict get $trimmed $corner qcode], fc [dict get $trimmed $corner fc_hz] Hz"
    }
    return [list $run $trimmed]
}

# Draw the trimmed fc against temperature, at the codes that the trim chose at 27 C.
proc drift_curve {} {
    global corners temperatures
    lassign [trim_codes] trim trimmed
    set report [list "Trimmed fc against temperature (doc/drift.png)" {*}[format_run $trim]]
    set variables [dict create]
    set figures {}
    foreach corner $corners {
        set fcode [dict get $trimmed $corner fcode]
        set qcode [dict get $trimmed $corner qcode]
        set run [simulate drift_$corner [llength $temperatures] \
            [list ac --corner $corner --at fcode=$fcode --at qcode=$qcode --at temp=[join $temperatures ,]]]
        lappend report {*}[format_run $run]
        set points {}
        foreach folder [glob -nocomplain -type d [file join [dict get $run folder] ac ${corner}_*]] {
            if {![regexp {temp_([-0-9.]+)$} $folder -> temperature]} {
                error "$folder names no temperature"
            }

            # Check that the deck's last word on the codes is the trimmed pair
            set deck [read_text [file join $folder run.sp]]
            foreach {key wanted} [list fcode $fcode qcode $qcode] {
                set given [lindex [regexp -all -inline -line "^\\.param $key=(\\S+)$" $deck] end]
                if {$given eq "" || $given != $wanted} {
                    error "the deck in $folder sets $key to '$given', not $wanted"
                }
            }
            lappend points [list $temperature [dict get [response::pole_pair [response::read_table [file join $folder ac.table]]] fc_hz]]
        }
        set points [lsort -real -index 0 $points]
        if {[llength $points] != [llength $temperatures]} {
            error "the drift run at $corner left [llength $points] responses, expected [llength $temperatures]"
        }

        # Check that the codes took, since fc at 27 C must be the trim's own
        set middle [lindex $points [lsearch -exact -real -index 0 $points 27] 1]
        set wanted [dict get $trimmed $corner fc_hz]
        if {abs($middle - $wanted) > 0.002 * $wanted} {
            error [format "fc at 27 C reads %.1f Hz at %s, but the trim found %.1f Hz at fcode %d" $middle $corner $wanted $fcode]
        }

        set data {}
        set worst 0.0
        foreach point $points {
            lassign $point temperature fc
            set change [expr {100.0 * ($fc - $middle) / $middle}]
            set worst [expr {max($worst, abs($change))}]
            lappend data [list $temperature [format %.1f $fc] [format %.3f $change]]
        }
        # Fail on a point far off the curve, which a false operating point gives
        if {$worst > 50.0} {
            error [format "fc at %s moves %.1f%% from its 27 C value, so an operating point left the working state" $corner $worst]
        }
        write_data drift_$corner.dat "temperature (C), fc (Hz), change from 27 C (%)" $data
        dict set variables title_$corner [format "%s, fcode %d, qcode %d, %.0f Hz at 27 C, drift %.1f%%" \
            [corner_title $corner 0] $fcode $qcode $middle $worst]
        lappend figures [format "  %s, fcode %d, qcode %d: %.1f Hz at 0 C, %.1f Hz at 27 C, %.1f Hz at 70 C, largest change %.2f%%" \
            $corner $fcode $qcode [lindex $points 0 1] $middle [lindex $points end 1] $worst]
    }
    dict set variables run1 "Extracted core and output mirror, run on [day $trim]."
    dict set variables run2 "Codes: [short_command $trim]"
    dict set variables run3 "Curves: signoff sim signoff/gibcanal.toml ac --corner C --at fcode=F --at qcode=Q --at temp=[join $temperatures ,] --samples 0"
    draw drift $variables
    return [concat $report $figures]
}

# Draw the reference's start-up from copies of the bench's decks that write iref.
proc startup_curve {} {
    global corners out
    set run [simulate startup 3 [list startup --corner [join $corners ,]]]
    set variables [dict create]
    set marks {}
    set figures {}
    foreach corner $corners {
        set printed [spice::value [read_text [file join [dict get $run folder] startup $corner run.log]] t90_ms]
        lassign [rerun $run startup $corner startup_$corner {^let ratio = iref / \$working$} \
            [list "set wr_singlescale" "set wr_vecnames" "wrdata startup.table iref"]] folder text

        # Check that the copy repeats the bench
        set t90 [spice::value $text t90_ms]
        if {abs($t90 - $printed) > 1e-3 * $printed} {
            error "the copy of the start-up deck at $corner gives t90 $t90 ms, the bench $printed ms"
        }

        set final [expr {[spice::value $text iref_op] * 1e9}]
        set data {}
        foreach row [read_columns [file join $folder startup.table] 2] {
            lassign $row time current
            lappend data [list [format %.5g [expr {$time * 1e3}]] [format %.5g [expr {$current * 1e9}]]]
        }
        write_data startup_$corner.dat "time (ms), current out of iref (nA)" $data
        lappend marks [list [format %.5g $t90] [format %.5g [expr {0.9 * $final}]] [format %.5g $final]]
        dict set variables title_$corner [format "%s, 90%% at %.3f ms" [corner_title $corner] $t90]
        lappend figures [format "  %s: final %.2f nA, 90%% (%.2f nA) at %.3f ms" $corner $final [expr {0.9 * $final}] $t90]
    }
    write_data startup_marks.dat "t90 (ms), 90% of the final value (nA), final value (nA), a row for each of [join $corners {, }]" $marks
    dict set variables run1 "Extracted core and output mirror: [short_command $run], [day $run]"
    dict set variables run2 "Each deck copied from its run folder with a wrdata of iref added, and rerun in [file join $out reruns]"
    draw startup $variables
    return [list "Start-up of the reference (doc/startup.png)" {*}[format_run $run] \
        "  Each corner's deck was copied from the run folder with 'wrdata startup.table iref' added, and rerun by ngspice in [file join $out reruns startup_CORNER]. Its t90 equals the bench's." \
        {*}$figures]
}

# Draw the output noise at tt and work out the dynamic range.
proc noise_curve {} {
    global out
    set run [simulate noise 1 [list noise --corner tt]]
    set printed [spice::value [read_text [file join [dict get $run folder] noise tt run.log]] out_pa_rms]
    lassign [rerun $run noise tt noise_tt {^let out_pa_rms = onoise_total } \
        [list "let core_dc_na = abs(@m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8\[id\]) * 1e9" "print core_dc_na" \
            "set curves_plot = \$curplot" "setplot previous" "set wr_singlescale" "set wr_vecnames" \
            "wrdata noise.table onoise_spectrum" "setplot \$curves_plot"]] folder text

    # Check that the copy repeats the bench
    set total [spice::value $text out_pa_rms]
    if {abs($total - $printed) > 1e-3 * $printed} {
        error "the copy of the noise deck gives $total pA rms, the bench $printed pA rms"
    }

    set data {}
    set power 0.0
    set previous {}
    foreach row [read_columns [file join $folder noise.table] 2] {
        lassign $row frequency density
        lappend data [list [format %.5g $frequency] [format %.5g [expr {$density * 1e15}]]]
        if {$previous ne ""} {
            lassign $previous lower below
            set power [expr {$power + 0.5 * ($below ** 2 + $density ** 2) * ($frequency - $lower)}]
        }
        set previous $row
    }
    write_data noise_tt.dat "frequency (Hz), output noise current density (fA/sqrt(Hz))" $data

    # Check the written spectrum against the bench's total
    set integrated [expr {sqrt($power) * 1e12}]
    if {abs($integrated - $total) > 0.05 * $total} {
        error [format "the written spectrum integrates to %.2f pA rms, the bench reads %.2f pA rms" $integrated $total]
    }

    # Take the full scale as a tone of 90% of the core's DC current, in rms
    set core_dc [spice::value $text core_dc_na]
    set full_scale [expr {0.9 * $core_dc / sqrt(2.0)}]
    set range [expr {20.0 * log10($full_scale * 1e3 / $total)}]
    set summary [format "Noise %.1f pA rms (100 Hz to 8 kHz), full scale %.2f nA rms (90%% of %.2f nA), dynamic range %.1f dB" \
        $total $full_scale $core_dc $range]
    progress $summary
    draw noise [dict create run1 "Extracted core and output mirror, tt: [short_command $run], [day $run]" \
        run2 "Deck copied from its run folder with a wrdata of onoise_spectrum added, and rerun in [file join $out reruns noise_tt]" \
        summary $summary]
    return [list "Output noise at tt (doc/noise.png)" {*}[format_run $run] \
        "  The deck was copied from the run folder with 'wrdata noise.table onoise_spectrum' and a print of the DC current into the core added, and rerun by ngspice in [file join $out reruns noise_tt]. Its total equals the bench's." \
        [format "  Output noise %.2f pA rms from 100 Hz to 8 kHz (the written spectrum integrates to %.2f pA rms)" $total $integrated] \
        [format "  DC current into the core %.2f nA, full scale %.3f nA rms, dynamic range %.1f dB" $core_dc $full_scale $range] \
        "  The full scale is a tone of 90% of the DC current that enters the core, in rms. It is taken at the output unchanged, since the channel's passband gain at tt is within 0.2 dB of unity."]
}

proc curves {} {
    global out cores corner_table
    set begun [clock seconds]
    file mkdir $out doc
    file delete -force [file join $out runs] [file join $out reruns]
    set corner_table [read_corners]

    set report {}
    foreach curve {response_curve code_curve drift_curve startup_curve noise_curve} {
        lappend report {*}[$curve] ""
    }

    set minutes [expr {([clock seconds] - $begun) / 60.0}]
    lappend report [format "The runs took %.1f minutes with signoff sim -j %s." $minutes $cores]
    set header [list "Datasheet curves, made by tools/curves.tcl on [clock format $begun -format {%Y-%m-%d %H:%M} -gmt 1] UTC" ""]
    write_text [file join $out runs.txt] "[join [concat $header $report] \n]\n"
    progress [format "wrote %s in %.1f minutes" [file join $out runs.txt] $minutes]
}

if {[catch curves message]} {
    puts stderr "curves failed: $message"
    exit 1
}
