# Datasheet writer

# Usage: tclsh tools/datasheet.tcl run CORES    make every run that the datasheet quotes, then write it
#        tclsh tools/datasheet.tcl write        write doc/datasheet.md from the runs already in build/

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl budget.tcl]
cd $root
lassign $argv mode cores
if {$mode ni {run write}} {
    puts stderr "usage: tclsh tools/datasheet.tcl run CORES | write"
    exit 2
}
if {$cores eq ""} {
    set cores 6
}

set corners {tt ss_cold ff_hot}
set corner_titles {tt "tt, 1.8 V, 27 C" ss_cold "ss, 1.62 V, 0 C" ff_hot "ff, 1.98 V, 70 C"}
set schematic_benches {ac trim thd thd1k startup power noise stab overload model supply}
set schematic_folder build/datasheet/schematic

# Runs
proc shell {args} {
    puts "running: [join $args]"
    set status [catch {exec {*}$args >@stdout 2>@1} message]
    if {$status && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "could not run [join $args]: $message"
    }
    return [expr {$status == 0}]
}

proc make_runs {} {
    global cores schematic_benches schematic_folder
    # A configuration that ends OPEN or FAIL still leaves its report, which the datasheet quotes with its verdict.
    foreach config {outmirror core gibcanal} {
        shell signoff run signoff/$config.toml
    }
    file delete -force $schematic_folder
    shell signoff sim signoff/gibcanal.toml {*}$schematic_benches --corner tt --schematic --samples 0 -j $cores --out $schematic_folder
    if {![shell make -s curves CORES=$cores]} {
        error "make curves failed"
    }
    if {![shell make -s budget CORES=$cores]} {
        error "make budget failed"
    }
}

# Readers
proc read_file {path} {
    if {![file exists $path]} {
        error "$path is missing; run 'make datasheet' to make it"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc run_date {path} {
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
}

# Read a sign-off values.csv into a dict of row -> corner -> list of values.
proc read_values {path} {
    set rows {}
    set first 1
    foreach line [split [string trim [read_file $path]] \n] {
        if {$first} {
            set first 0
            continue
        }
        lassign [csv::split $line] row where value
        if {![string is double -strict $value]} {
            error "$path: row $row at '$where' has no number ($value)"
        }
        set corner [string trimright [lindex $where 0] ,]
        dict lappend rows $row/$corner $value
    }
    return $rows
}

proc verdict {report} {
    set text [read_file $report]
    if {![regexp {"verdict":\s*"([^"]+)"} $text -> verdict]} {
        error "$report holds no verdict"
    }
    return $verdict
}

# Collect every 'name = number' line of a log.
proc log_values {path} {
    set found {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name number]} {
            dict set found $name $number
        }
    }
    return $found
}

# Format one row at one corner: a single value, or the range of several.
proc cell {values row corner format {scale 1.0}} {
    if {![dict exists $values $row/$corner]} {
        return ""
    }
    set numbers {}
    foreach value [dict get $values $row/$corner] {
        lappend numbers [expr {$value * $scale}]
    }
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    if {[format $format $low] eq [format $format $high]} {
        return [format $format $low]
    }
    return "[format $format $low] to [format $format $high]"
}

# Rows of the results table: label, row, format, unit, scale, limit, bench
set result_rows {
    {"fc at the nominal codes" function_fc %.0f Hz 1 "3.6 to 4.4 kHz at tt" ac}
    {"Passband gain at 100 Hz" function_gain %+.2f dB 1 "-1 to +1 dB" ac}
    {"fc after trim, 27 C" fc_trimmed %.0f Hz 1 "3.8 to 4.2 kHz" trim}
    {"fc after trim, 20 mismatch samples" fc_trimmed_mismatch %.0f Hz 1 "3.8 to 4.2 kHz (project row)" trim}
    {"Q after trim, 0, 27 and 70 C" q_trimmed %.3f "" 1 "0.6 to 0.85" trim}
    {"fc drift from 0 to 70 C" drift %.1f % 1 "12% (stretch 5%)" trim}
    {"Largest fc step" trim_step %.2f % 1 "4%" trimsweep}
    {"Smallest fc step" trim_monotonic %.2f % 1 "0% or more" trimsweep}
    {"Largest fc step, 20 mismatch samples" trim_step_mismatch %.2f % 1 "4%" trimsweep}
    {"Smallest fc step, 20 mismatch samples" trim_monotonic_mismatch %.2f % 1 "0% or more" trimsweep}
    {"Untrimmed fc spread, 20 samples (sigma/mean)" fc_spread %.1f % 100 "reported" trimsweep}
    {"THD, 200 Hz at half the core's DC current" thd %.2f % 1 "2%" thd}
    {"THD, 1 kHz at 90% of the core's DC current" thd1k %.2f % 1 "2% (project row)" thd1k}
    {"Tail VDS of translinear group 1" tail1_headroom %.0f mV 1 "200 mV (project row)" ac}
    {"Tail VDS of translinear group 3" tail3_headroom %.0f mV 1 "200 mV (project row)" ac}
    {"Least VDS of the translinear devices MA to MF" group_vds %.0f mV 1 "150 mV (project row)" ac}
    {"Passband gain, 20 mismatch samples" gain_mismatch %+.2f dB 1 "-1 to +1 dB at tt (project row)" ac}
    {"Largest gain from 40 to 100 kHz" stopband %.1f dB 1 "stretch -40 dB" ac}
    {"Gain at 100 kHz against the passband" gain_100k %.1f dB 1 "-45 dB (project row)" ac}
    {"iin above vdd under a 1.5 I_B push" iin_overload %.0f mV 1 "300 mV (project row)" overload}
    {"Recovery after the push" overload_recovery %.2f ms 1 "0.5 ms (project row)" overload}
    {"Reference at 90% after a 100 us ramp" startup %.3f ms 1 "2 ms" startup}
    {"Reference loop gain" ref_loop %.3f "" 1 "below 1 (project row)" startup}
    {"Worst phase margin of the core's and the input mirror's loops" stability %.1f deg 1 "45 deg" stab}
    {"fc slope against the supply, nominal codes" fc_supply_slope %+.2f %/V 1 "-1.5 to +1.5 %/V (project row)" supply}
    {"Q slope against the supply, nominal codes" q_supply_slope %+.2f %/V 1 "-1.5 to +1.5 %/V (project row)" supply}
    {"Supply power, idle" power %.1f nW 1 "400 nW at tt (stretch 250 nW)" power}
    {"Output noise, 100 Hz to 8 kHz" noise %.1f "pA rms" 1 "reported" noise}
    {"Dynamic range, 90% tone over the noise" dynamic_range %.1f dB 1 "45 dB (project row)" noise}
    {"Model fc against the transistors" model_fc %.2f % 1 "3%" model}
    {"Model gain against the transistors" model_gain %.2f dB 1 "0.5 dB" model}
}

proc with_unit {text unit} {
    if {$text eq "" || $unit eq ""} {
        return $text
    }
    if {$unit eq "%"} {
        return "$text%"
    }
    return "$text $unit"
}

# Find the model bench's log at a corner in a run folder.
proc model_log {folder corner} {
    set logs [lsort [glob -nocomplain [file join $folder model ${corner}* command.log]]]
    foreach log $logs {
        if {![string match *sample* $log]} {
            return $log
        }
    }
    error "no model run at $corner in $folder"
}

proc write_datasheet {} {
    global corners corner_titles result_rows schematic_folder

    set extracted_csv build/signoff/gibcanal/spec/values.csv
    set schematic_csv $schematic_folder/spec/values.csv
    set extracted [read_values $extracted_csv]
    set schematic [read_values $schematic_csv]
    set channel_verdict [verdict build/signoff/gibcanal/report.json]
    set channel_date [run_date build/signoff/gibcanal/report.json]
    set schematic_date [run_date $schematic_csv]
    set leaves {}
    foreach leaf {core outmirror} {
        dict set leaves $leaf values [read_values build/signoff/$leaf/spec/values.csv]
        dict set leaves $leaf verdict [verdict build/signoff/$leaf/report.json]
    }

    set out {}
    lappend out "# gibcanal datasheet" ""
    lappend out "gibcanal is one channel of the analog filter bank in a cochlear-implant sound processor. It is a current-mode, second-order log-domain lowpass on SKY130 (sky130A), trimmed to a cut-off of 4 kHz and a Q of 0.707. A 5-bit fc code and a 3-bit Q code on static pins take out the spread of R, C and the slope factor. The channel takes a zero-mean signal current at iin, adds its own bias I_B of about 8 nA, filters the sum in a gate-domain biquad on two MIM capacitors, and returns the filtered signal current at iout, where it can drive the next section's iin." ""
    lappend out "The natural frequency is w0 = Ifc/(n UT C) and Q = Ifc/IQ. The benches read fc and Q in the same terms, as the natural frequency and pole Q of the dominant pole pair fitted to the magnitude of iout over the input current from fc/100 to 1.5 fc. The reference gives Iref = UT ln(K)/R on res_xhigh_po, so UT drops out of w0 and the trim removes R, C and n at 27 C." ""

    lappend out "## Ports" ""
    lappend out "| Port | Direction | Function |" "|---|---|---|"
    lappend out "| vdd, vss | supply | 1.62 to 1.98 V |"
    lappend out "| iin | input | Signal current, zero mean, up to the bias I_B in amplitude. A local loop holds the node near 0.45 V and clamps it inside the supply under overload. |"
    lappend out "| iout | output | Filtered signal current, to the next section's iin. |"
    lappend out "| fc4..fc0 | input | fc code, static CMOS levels. Ifc = Iu (26 + fcode), nominal 13. |"
    lappend out "| q2..q0 | input | Q code, static CMOS levels. IQ = (17 + qcode)/14 Ifc, nominal 3. |" ""

    lappend out "## Operating conditions" ""
    lappend out "| Condition | Range |" "|---|---|"
    lappend out "| Supply | 1.62 to 1.98 V |"
    lappend out "| Temperature | 0 to 70 C |"
    lappend out "| Trim | at 27 C, by the production search of \`make trim\` |"
    lappend out "| Source at iin | 1 GOhm and 0.5 pF in the benches |"
    lappend out "| Load at iout | the next section's input mirror, on its own supply |"
    lappend out "| Supply power | 400 nW at most at tt, 1.8 V, 27 C |" ""

    lappend out "## Results" ""
    lappend out "The extracted columns come from \`signoff run signoff/gibcanal.toml\` on $channel_date (verdict $channel_verdict). In that run the core and the output mirror are their Magic extractions and the reference, trim array and input mirror are schematics. The schematic column comes from \`signoff sim signoff/gibcanal.toml [join $::schematic_benches { }] --corner tt --schematic --samples 0\` on $schematic_date. Mismatch rows run only in the sign-off run. The benches drive iin through 1 GOhm and 0.5 pF, feed the supply through 10 Ohm and the trim pins through 1 kOhm, and load iout with a second input mirror and reference on a supply of their own. The stab bench cuts the core's two forcing loops, its integrator loop, the followers' loops of its two levels and the input mirror's loop, each in a generated copy of its leaf, and reads each loop gain with a Tian probe. It does not probe the trim array's two regulation loops, the start-up boosters of its reference input and of its Q mirror, so the phase margin row does not cover them (see Open items)." ""
    set header "| Figure | Limit | tt, schematic |"
    set rule "|---|---|---|"
    foreach corner $corners {
        append header " [dict get $corner_titles $corner], extracted |"
        append rule "---|"
    }
    append header " Bench |"
    append rule "---|"
    lappend out $header $rule
    foreach spec $result_rows {
        lassign $spec label row format unit scale limit bench
        set line "| $label | $limit | [with_unit [cell $schematic $row tt $format $scale] $unit] |"
        foreach corner $corners {
            append line " [with_unit [cell $extracted $row $corner $format $scale] $unit] |"
        }
        append line " $bench |"
        lappend out $line
    }
    lappend out ""

    lappend out "## Model against the transistors" ""
    lappend out "The behavioural model (model/gibcanal_model.sv) is the input node's pole, the two log-domain integrators in their linear form and the load node's pole. The model bench fits it at each corner from block runs (the reference, trim array and input mirror for the bias currents and the input pole, the core alone for w0, Q and gain, the output mirror into the next section for the load pole), runs it in Icarus, and reads its fc and Q as the natural frequency and pole Q of its dominant pole pair, as the transistors' are read. The figures come from the same sign-off run." ""
    lappend out "| Corner | Channel fc | Model fc | Error | Channel Q | Model Q | Channel gain | Model gain | Error |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set log [log_values [model_log build/signoff/gibcanal/spec $corner]]
        lappend out [format "| %s | %.0f Hz | %.0f Hz | %.2f%% | %.3f | %.3f | %+.2f dB | %+.2f dB | %.2f dB |" \
            [dict get $corner_titles $corner] [dict get $log channel_fc_hz] [dict get $log model_fc_hz] [dict get $log fc_err_pct] \
            [dict get $log channel_q] [dict get $log model_q] [dict get $log channel_gain_db] [dict get $log model_gain_db] [dict get $log gain_err_db]]
    }
    lappend out ""
    set log [log_values [model_log build/signoff/gibcanal/spec tt]]
    lappend out "At tt the fit gives a natural frequency of [format %.0f [dict get $log fc_hz]] Hz and Q [format %.3f [dict get $log q]] for the core alone, an input pole of [format %.0f [expr {[dict get $log pole_input_hz] / 1e3}]] kHz and a load pole of [format %.0f [expr {[dict get $log pole_load_hz] / 1e3}]] kHz. Each pole is the real pole that gives its block's phase lag at the core's natural frequency, since the input mirror's local loop peaks near 40 kHz." ""

    lappend out "## Drawn leaves" ""
    lappend out "| Leaf | Row | Limit | [join [lmap corner $corners {dict get $corner_titles $corner}] { | }] | Area | Verdict |"
    lappend out "|---|---|---|---|---|---|---|---|"
    set core_values [dict get $leaves core values]
    set mirror_values [dict get $leaves outmirror values]
    lappend out "| core | Q alone at its nominal currents | 0.6 to 0.85 | [join [lmap corner $corners {cell $core_values core_q $corner %.3f}] { | }] | [format %.0f [lindex [dict get $extracted core_area/the] 0]] um2 | [dict get $leaves core verdict] |"
    lappend out "| core | Least VDS of MA to MF at its nominal currents | 150 mV (project row) | [join [lmap corner $corners {with_unit [cell $core_values group_vds $corner %.0f] mV}] { | }] | | |"
    lappend out "| core | Least VDS of MA to MF at 0.15 and 2.2 of its Ifc and IQ | 118 mV (project row) | [join [lmap corner $corners {with_unit [cell $core_values span_group_vds $corner %.0f] mV}] { | }] | | |"
    lappend out "| core | Q at 0.15 and 2.2 of its Ifc and IQ | 0.6 to 0.85 (project row) | [join [lmap corner $corners {cell $core_values span_q $corner %.3f}] { | }] | | |"
    lappend out "| core | Gain at 0.15 and 2.2 of its Ifc and IQ | -1 to +1 dB (project row) | [join [lmap corner $corners {with_unit [cell $core_values span_gain $corner %+.2f] dB}] { | }] | | |"
    lappend out "| outmirror | Gain at 100 Hz | -0.5 to +0.5 dB | [join [lmap corner $corners {with_unit [cell $mirror_values outmirror_gain $corner %+.2f] dB}] { | }] | [format %.0f [lindex [dict get $extracted outmirror_area/the] 0]] um2 | [dict get $leaves outmirror verdict] |"
    lappend out ""
    lappend out "The core's row comes from \`signoff run signoff/core.toml\` on [run_date build/signoff/core/report.json] and the output mirror's from \`signoff run signoff/outmirror.toml\` on [run_date build/signoff/outmirror/report.json]. Each runs Magic's DRC, the kit's KLayout deck, LVS and the extraction before the row. The guide Drawn leaves (doc/layout.rst) describes the layouts." ""
    lappend out "!\[core layout\](core_layout.png)" ""

    # Curves, each with the run that made it
    lappend out "## Curves" ""
    lappend out "\`make curves\` makes the runs below and draws each plot with gnuplot. Each plot names its command, date and netlist." ""
    foreach block [curve_blocks build/curves/runs.txt] {
        lassign $block title pictures lines
        lappend out "### $title" ""
        foreach picture $pictures {
            lappend out "!\[$title\]([file tail $picture])" ""
        }
        foreach line $lines {
            lappend out "- $line"
        }
        lappend out ""
    }
    lappend out "### THD against modulation and a two-tone spectrum, model" ""
    lappend out "!\[THD against modulation\](thd_model.png)" "" "!\[two-tone spectrum\](twotone_model.png)" ""
    lappend out "These come from \`make model-record CORNER=tt\` ([record_date doc/records/model_tt.txt]), which fits the model at tt through the model bench and runs it in Icarus. The model carries the large-signal form of the input and load nodes alone, and the core's integrators in their linear form, so it reads about half of the transistors' THD at 1 kHz and 90% (0.42 to 0.55 of it over the three corners) and a fifth at 200 Hz and 50%. The transistors' two points come from the thd and thd1k benches in the same record. The records at ss_cold and ff_hot are in doc/records." ""

    # Budget and records
    lappend out "## fc error budget" ""
    lappend out "\`make budget\` ([run_date build/budget/budget.txt]) gives each source of fc error at each corner from a block run, and sums them worst case and root-sum-square against the specification's 5% and the channel's measured spreads." ""
    lappend out "```" {*}[split [string trimright [read_file build/budget/budget.txt]] \n] "```" ""

    # Code range at the four cases
    lappend out "## Code range" ""
    lappend out "The mismatch trims on the silicon view at 27 C (\`make record BENCH=trim TEMP=27 VIEW=silicon\`), from their records in doc/records, one record a case. A case without a record is left out. The design notes (The code range pinned at the crossings) say what the range covers." ""
    lappend out "| Case | fc codes | Samples on code 0 or 31 | Trimmed fc | Inside 3.8 to 4.2 kHz | Run |" "|---|---|---|---|---|---|"
    foreach {corner caption} {
        ss_cold "ss, 1.62 V, res and cap high"
        ff_hot "ff, 1.98 V, res and cap low"
        ss_passives_low "ss, res and cap low"
        ff_passives_high "ff, res and cap high"
    } {
        set paths [glob -nocomplain doc/records/trim_${corner}_*_silicon.txt]
        if {[llength $paths] == 0} {
            continue
        }
        if {[llength $paths] > 1} {
            error "doc/records holds [llength $paths] silicon trim records at $corner, not one"
        }
        set record [budget::read_record [lindex $paths 0]]
        lassign [lmap key {lowest_code highest_code pinned low high inside samples date} {dict get $record $key}] \
            lowest highest pinned low high inside samples date
        lappend out "| $caption | $lowest to $highest | $pinned | [format %.0f $low] to [format %.0f $high] Hz | $inside of $samples | $date |"
    }
    lappend out ""

    lappend out "## Output noise by block" ""
    lappend out "The split of the output noise by block, from the record doc/records/noise_split_tt.txt ([record_date doc/records/noise_split_tt.txt]), made by \`make noise-split\` on the schematics." ""
    lappend out "```" {*}[split [string trimright [read_file doc/records/noise_split_tt.txt]] \n] "```" ""

    lappend out "## Supply and crossings" ""
    foreach {record caption} {
        doc/records/supply_tt.txt "fc and Q against supply at tt, with the codes trimmed at 1.8 V"
        doc/records/crossings.txt "The trim at the crossings of process, supply and temperature that the corners leave out"
    } {
        lappend out "$caption, from the record $record ([record_date $record])." ""
        lappend out "```" {*}[split [string trimright [read_file $record]] \n] "```" ""
    }
    if {[file exists doc/supply_tt.png]} {
        lappend out "!\[fc and Q against supply\](supply_tt.png)" ""
    }

    lappend out "## Open items" ""
    lappend out "These stand in signoff/pending, and the sign-off run prints them." ""
    lappend out "| Item | Reason |" "|---|---|"
    foreach line [split [read_file signoff/pending] \n] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason] && ![string match #* $key]} {
            lappend out "| $key | $reason |"
        }
    }
    lappend out ""

    lappend out "## About this datasheet" ""
    lappend out "tools/datasheet.tcl writes this file (\`make datasheet\`), and it is committed with its generator. Change the generator or rerun it, never this file. It quotes the sign-off runs in build/signoff, the schematic runs in $schematic_folder, the curves in build/curves, the budget in build/budget and the records in doc/records, each named where it is used."
    return $out
}

# Split the curves' run list into blocks of title, pictures and lines.
proc curve_blocks {path} {
    set blocks {}
    set title ""
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        if {[regexp {^(\S.*) \(((?:doc/\S+\.png(?:, )?)+)\)$} $line -> heading pictures]} {
            if {$title ne ""} {
                lappend blocks [list $title $current_pictures $lines]
            }
            set title $heading
            set current_pictures [split [string map {", " " "} $pictures]]
            set lines {}
        } elseif {$title ne "" && [string trim $line] ne ""} {
            lappend lines [string map {` '} [string trim $line]]
        }
    }
    if {$title eq ""} {
        error "$path lists no curves"
    }
    lappend blocks [list $title $current_pictures $lines]
    return $blocks
}

# Read the date from a record's second line, which every record gives.
proc record_date {path} {
    set text [read_file $path]
    if {[regexp {(20\d\d-\d\d-\d\d(?: \d\d:\d\d(?: UTC)?)?)} $text date]} {
        return $date
    }
    error "$path gives no date"
}

if {$mode eq "run"} {
    make_runs
}
puts "writing doc/datasheet.md"
set lines [write_datasheet]
set handle [open doc/datasheet.md w]
puts $handle [join $lines \n]
close $handle
puts "wrote doc/datasheet.md"
