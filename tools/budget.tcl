# fc error budget
#
# Usage: tclsh tools/budget.tcl CORES [SAMPLES]
# Runs the block decks of benches/budget and the channel's benches through signoff sim at tt,
# ss_cold and ff_hot, all at 27 C, the trim temperature, and writes build/budget/budget.txt.
# Exits non-zero when a run fails or a figure that the budget needs is missing.

lassign $argv cores samples
if {$samples eq ""} {
    set samples 20
}
if {![string is integer -strict $cores] || $cores < 1 || ![string is integer -strict $samples] || $samples < 2} {
    puts stderr "usage: tclsh tools/budget.tcl CORES \[SAMPLES\]"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl budget.tcl]

set corners {tt ss_cold ff_hot}
# SAMPLES is 20 in make budget, as in the sign-off's mismatch rows; fewer only try the runner out
set target 4000.0
set specification 0.05
# The trim search's own error, which the plan (Budgets, Post-trim fc) allows
set search_error 0.005
set blocks benches/budget/budget.toml
set channel signoff/gibcanal.toml
set out build/budget
set started [clock seconds]

proc progress {text} {
    global started
    puts [format "budget %4d s: %s" [expr {[clock seconds] - $started}] $text]
    flush stdout
}

proc percent {value} {
    return [format %+.2f [expr {100.0 * $value}]]
}

proc band {low high} {
    return "[percent $low] to [percent $high]"
}

# Run benches through signoff sim into build/budget/LABEL, and fail if signoff says that any run failed.
# signoff sim also exits 1 when a row of the specification misses at a corner that the row does not
# name, so its status alone does not tell a failed run.
proc simulate {label config benches corners args} {
    global cores out
    set folder [file join $out $label]
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] --at temp=27 -j $cores --out $folder {*}$args]
    progress "$label: [join $command]"
    set status [catch {exec {*}$command 2>@1} output]
    set handle [open $folder.log w]
    puts $handle $output
    close $handle
    set groups 0
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\S+) temp=\S+( mismatch)?: (.*)$} $line -> bench corner mismatch figures] && $bench in $benches} {
            incr groups
            if {![regexp {^[A-Za-z_]\w*=} $figures] || [string match "*runs failed*" $figures] || [string match "*; see *" $figures]} {
                error "$label: $bench at $corner failed: $figures (log $folder.log)"
            }
        }
    }
    if {$groups == 0 || ![regexp -line {^Not a sign-off\.} $output]} {
        error "$label: signoff sim did not run (status $status); see $folder.log"
    }
    progress "$label: $groups groups of runs done"
    return [file join $folder spec]
}

proc figures {folders log name} {
    set values {}
    foreach folder $folders {
        lappend values [budget::figure [file join $folder $log] $name]
    }
    return $values
}

proc table_fcs {folders table} {
    set values {}
    foreach folder $folders {
        budget::read_log [file join $folder run.log]
        lappend values [budget::table_fc [file join $folder $table]]
    }
    return $values
}

set status [catch {
    file delete -force $out
    file mkdir $out
    progress "CORES $cores, $samples mismatch samples, corners [join $corners {, }], 27 C"

    # The decks must hold the very devices of the leaves
    foreach {deck netlist instance} {
        benches/budget/cap.sp build/netlist/core.spice XC1A
        benches/budget/res.sp build/netlist/ref.spice XRX
        benches/budget/res.sp build/netlist/ref.spice XRH
        benches/budget/slope.sp build/netlist/core.spice XMA1
    } {
        budget::same_device $deck $netlist $instance
    }
    progress "the decks hold the core's MIM unit and translinear device and the reference's resistor string as the netlists do"

    # Block decks, one corner a call, since the device decks hold the leaves' fixed operating levels
    set measured [dict create]
    foreach corner $corners {
        set spec [simulate blocks_$corner $blocks {budget_cap budget_res budget_slope budget_ref budget_trim} [list $corner]]
        foreach {bench name key} {
            budget_cap c_unit_ff c_ff
            budget_res r_mohm r_mohm
            budget_slope n n
            budget_ref iref_na iref_na
            budget_trim ifc_na ifc_na
            budget_trim ifc_code0_na ifc_code0_na
            budget_trim ifc_code31_na ifc_code31_na
        } {
            dict set measured $corner $key [figures [budget::run_folders $spec $bench $corner 0] run.log $name]
        }
    }

    # Mismatch of the reference and the trim array, and of the drawn core in its own bench
    set spec [simulate blocks_mismatch $blocks {budget_ref budget_trim} $corners --samples $samples]
    foreach corner $corners {
        dict set measured $corner ref_spread [budget::spread [figures [budget::run_folders $spec budget_ref $corner $samples] run.log iref_na]]
        dict set measured $corner trim_spread [budget::spread [figures [budget::run_folders $spec budget_trim $corner $samples] run.log ifc_na]]
    }
    set spec [simulate core signoff/core.toml core $corners --samples $samples]
    foreach corner $corners {
        dict set measured $corner core_fc_hz [table_fcs [budget::run_folders $spec core $corner 0] core.table]
        dict set measured $corner core_spread [budget::spread [table_fcs [budget::run_folders $spec core $corner $samples] core.table]]
    }

    # The channel: the code sweep, and fc at the nominal codes with and without mismatch
    set spec [simulate trimsweep $channel trimsweep $corners --samples 0]
    foreach corner $corners {
        set folder [lindex [budget::run_folders $spec trimsweep $corner 0] 0]
        budget::read_log [file join $folder run.log]
        set fcs {}
        for {set code 0} {$code < 32} {incr code} {
            lappend fcs [budget::table_fc [file join $folder sweep$code.table]]
        }
        dict set measured $corner sweep $fcs
    }
    set spec [simulate ac $channel ac $corners --samples $samples]
    foreach corner $corners {
        dict set measured $corner ac_fc_hz [table_fcs [budget::run_folders $spec ac $corner 0] ac.table]
        set fcs [table_fcs [budget::run_folders $spec ac $corner $samples] ac.table]
        dict set measured $corner ac_spread [budget::spread $fcs]
    }

    # The trim at 27 C: under mismatch where doc/records holds no long record of the corner
    set recorded {}
    set sampled {}
    foreach corner $corners {
        set records [lsort -dictionary [glob -nocomplain [file join doc records trim_${corner}_*.txt]]]
        if {[llength $records]} {
            dict set measured $corner record [budget::read_record [lindex $records end]]
            lappend recorded $corner
        } else {
            lappend sampled $corner
        }
    }
    if {[llength $recorded]} {
        set spec [simulate trim_recorded $channel trim $recorded --samples 0]
        foreach corner $recorded {
            set folder [lindex [budget::run_folders $spec trim $corner 0] 0]
            foreach name {fc_hz fcode qcode} {
                dict set measured $corner trim_$name [budget::figure [file join $folder command.log] $name]
            }
        }
    }
    if {[llength $sampled]} {
        set spec [simulate trim_sampled $channel trim $sampled --samples $samples]
        foreach corner $sampled {
            set folder [lindex [budget::run_folders $spec trim $corner 0] 0]
            foreach name {fc_hz fcode qcode} {
                dict set measured $corner trim_$name [budget::figure [file join $folder command.log] $name]
            }
            dict set measured $corner trim_samples [figures [budget::run_folders $spec trim $corner $samples] command.log fc_hz]
        }
    }
    progress "every run is read"

    # --- The rows and their sums ---
    set tt [dict get $measured tt]
    set rows [dict create]
    set results [dict create]
    foreach corner $corners {
        set values [dict get $measured $corner]
        dict set values fc_tt_hz [dict get $tt ac_fc_hz]
        dict set values mismatch [budget::mismatch [list [dict get $values core_spread] [dict get $values trim_spread] [dict get $values ref_spread]]]
        set before [budget::require [budget::pretrim_rows $tt $values $target] [budget::pretrim_names]]
        set after [budget::require [budget::posttrim_rows [budget::largest_step [dict get $values sweep]] $search_error] [budget::posttrim_names]]
        dict set rows $corner [concat $before $after]
        set blocks_only {}
        foreach item $before {
            if {[dict get $item name] in {c resistor reference trim slope}} {
                lappend blocks_only $item
            }
        }
        dict set results $corner [dict create \
            before [budget::sums $before] \
            after [budget::sums $after] \
            blocks [dict get [budget::sums $blocks_only] shift] \
            range [budget::code_range [dict get $values sweep] 13] \
            array_range [budget::array_range [dict get $values ifc_code0_na] [dict get $values ifc_na] [dict get $values ifc_code31_na]] \
            mismatch [dict get $values mismatch]]
    }
    budget::write_rows [file join $out rows.txt] $rows
} message]
if {$status} {
    progress "FAILED: $message"
    exit 1
}

# --- The table ---
set finished [clock seconds]
set minutes [expr {($finished - $started) / 60.0}]
set label_width 48
set column_width 17
proc line {label values {source ""}} {
    global label_width column_width
    set text [format "%-*s" $label_width $label]
    foreach value $values {
        append text [format " %*s" $column_width $value]
    }
    if {$source ne ""} {
        append text "   $source"
    }
    return [string trimright $text]
}
proc each {script} {
    global corners
    upvar 1 corner corner
    set values {}
    foreach name $corners {
        set corner $name
        lappend values [uplevel 1 $script]
    }
    return $values
}
proc item_of {corner name} {
    global rows
    foreach item [dict get $rows $corner] {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    error "the budget at $corner has no row $name"
}
proc row_of {corner name} {
    return [dict get [item_of $corner $name] value]
}
proc source_of {name} {
    return [dict get [item_of tt $name] source]
}

set lines {}
lappend lines "fc error budget of gibcanal at 27 C, the trim temperature"
if {$samples == 20} {
    lappend lines "Command: make budget CORES=$cores (tclsh tools/budget.tcl $cores)"
} else {
    lappend lines "Command: tclsh tools/budget.tcl $cores $samples, with $samples mismatch samples in place of make budget's 20"
}
lappend lines "Run on [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [format %.1f $minutes] minutes on $cores cores; runs in build/budget"
lappend lines ""
lappend lines "Rows are changes of fc in percent against tt at the nominal codes (fcode 13, qcode 3); w0 = (Ifc/Iref) ln(K)/(n R C)."
lappend lines "A shift is a corner's own change, counted anywhere between tt and the corner; a spread (+-) goes either way."
lappend lines "Rows multiply as factors of fc: the worst case takes every row's factor on one side, the root-sum-square (RSS)"
lappend lines "the root of the sum of the squares of their logarithms."
lappend lines ""
lappend lines [line "" $corners "from"]
lappend lines "Pre-trim fc"
foreach {name label} {
    c "  C, one 24 um x 24 um cap_mim_m3_1 unit"
    resistor "  Resistor, the reference's string"
    reference "  Reference apart from R (VR, output mirror)"
    trim "  Trim array, Ifc at code 13"
    slope "  Slope factor, nfet_01v8_lvt 8/4 at 8 nA"
    centring "  Centring: fc at tt against 4 kHz"
} {
    set source [source_of $name]
    lappend lines [line $label [each "percent \[row_of \$corner $name\]"] $source]
}
lappend lines [line "  Mismatch, 3 sigma over mean" [each {format "+-%.2f" [expr {100.0 * [row_of $corner mismatch]}]}] "root-sum-square of the three below, $samples samples each"]
lappend lines [line "    core, fc at its nominal currents" [each {format "+-%.2f" [expr {300.0 * [dict get $measured $corner core_spread]}]}] "core bench (signoff/core.toml), extracted core with its MIM units"]
lappend lines [line "    trim array, Ifc at code 13" [each {format "+-%.2f" [expr {300.0 * [dict get $measured $corner trim_spread]}]}] "budget_trim"]
lappend lines [line "    reference, Iref" [each {format "+-%.2f" [expr {300.0 * [dict get $measured $corner ref_spread]}]}] "budget_ref, resistors included"]
lappend lines [line "  Worst case" [each {band [dict get $results $corner before wc_low] [dict get $results $corner before wc_high]}]]
lappend lines [line "  Root-sum-square" [each {band [dict get $results $corner before rss_low] [dict get $results $corner before rss_high]}]]
lappend lines [line "  Code range at the corner" [each {band {*}[dict get $results $corner range]}] "trimsweep: fc(13)/fc(highest) - 1 to fc(13)/fc(lowest) - 1"]
# Whether a band lies inside a range, and by how much it reaches past it
proc verdict {low high range} {
    lassign $range range_low range_high
    if {[budget::inside $low $high $range_low $range_high]} {
        return inside
    }
    set short [expr {max($range_low - $low, $high - $range_high)}]
    return "OUTSIDE by [format %.2f [expr {100.0 * $short}]]%"
}
lappend lines [line "  Check: worst case inside the code range" [each {
    verdict [dict get $results $corner before wc_low] [dict get $results $corner before wc_high] [dict get $results $corner range]
}]]
lappend lines [line "  RSS inside the code range" [each {
    verdict [dict get $results $corner before rss_low] [dict get $results $corner before rss_high] [dict get $results $corner range]
}]]
lappend lines [line "  Range of the trim array's Ifc" [each {band {*}[dict get $results $corner array_range]}] "budget_trim: Ifc(13)/Ifc(31) - 1 to Ifc(13)/Ifc(0) - 1"]
lappend lines [line "  Worst case inside the trim array's range" [each {
    verdict [dict get $results $corner before wc_low] [dict get $results $corner before wc_high] [dict get $results $corner array_range]
}] "the rows and the range both at w0's own sensitivity"]
lappend lines ""
lappend lines "Post-trim fc"
lappend lines [line "  Trim step, half the largest" [each {format "+-%.2f" [expr {100.0 * [row_of $corner step]}]}] "trimsweep at the corner, no mismatch"]
lappend lines [line "  The search's own error" [each {format "+-%.2f" [expr {100.0 * [row_of $corner search]}]}] "allowance of the plan (Budgets, Post-trim fc)"]
lappend lines [line "  Worst case" [each {band [dict get $results $corner after wc_low] [dict get $results $corner after wc_high]}]]
lappend lines [line "  Root-sum-square" [each {band [dict get $results $corner after rss_low] [dict get $results $corner after rss_high]}]]
lappend lines [line "  Specification" [each {band -$specification $specification}] "fc after trim, 3.8 to 4.2 kHz"]
lappend lines [line "  Check: worst case within 5%" [each {
    set result [dict get $results $corner after]
    expr {max(-[dict get $result wc_low], [dict get $result wc_high]) < $specification ? "within" : "OVER"}
}]]
lappend lines ""
lappend lines "Measured on the channel"
lappend lines [line "  fc at the nominal codes (Hz)" [each {format %.1f [dict get $measured $corner ac_fc_hz]}] "ac"]
lappend lines [line "  Change against tt, measured" [each {percent [expr {[dict get $measured $corner ac_fc_hz] / [dict get $tt ac_fc_hz] - 1.0}]}] "ac"]
lappend lines [line "  Change against tt, the block rows" [each {percent [dict get $results $corner blocks]}] "product of C, resistor, reference, trim array and slope factor"]
lappend lines [line "  Core alone, change against tt" [each {
    percent [expr {[dict get $measured $corner core_fc_hz] / [dict get $tt core_fc_hz] - 1.0}]
}] "core bench at its nominal currents, against the C and slope rows"]
lappend lines [line "  Channel's response to the block rows" [each {
    set blocks [dict get $results $corner blocks]
    if {$corner eq "tt"} {
        format "none at tt"
    } else {
        format %.3f [expr {log([dict get $measured $corner ac_fc_hz] / [dict get $tt ac_fc_hz]) / log(1.0 + $blocks)}]
    }
}] "log of the measured change over log of the block rows' change"]
lappend lines [line "  Untrimmed spread, sigma over mean" [each {format %.2f [expr {100.0 * [dict get $measured $corner ac_spread]}]}] "ac, $samples samples; the plan's aim is 3% or less"]
lappend lines [line "  Untrimmed spread, 3 sigma over mean" [each {format "+-%.2f" [expr {300.0 * [dict get $measured $corner ac_spread]}]}] "ac, $samples samples, against the mismatch row"]
lappend lines [line "  fc after trim (Hz, fcode, qcode)" [each {
    format "%.1f (%d, %d)" [dict get $measured $corner trim_fc_hz] [expr {int([dict get $measured $corner trim_fcode])}] [expr {int([dict get $measured $corner trim_qcode])}]
}] "trim, no mismatch"]
lappend lines [line "  Error after trim" [each {percent [expr {[dict get $measured $corner trim_fc_hz] / $target - 1.0}]}] "trim, against 4 kHz"]
# Return the trimmed fc under mismatch at a corner: every sample of the trim run, or the record's lowest and highest
proc trimmed_fcs {corner} {
    global measured
    set values [dict get $measured $corner]
    if {[dict exists $values trim_samples]} {
        return [dict get $values trim_samples]
    }
    return [list [dict get $values record low] [dict get $values record high]]
}
lappend lines [line "  Trimmed fc under mismatch (Hz)" [each {
    set fcs [trimmed_fcs $corner]
    format "%.1f to %.1f" [tcl::mathfunc::min {*}$fcs] [tcl::mathfunc::max {*}$fcs]
}]]
lappend lines [line "  Largest error after trim under mismatch" [each {
    set fcs [trimmed_fcs $corner]
    set worst 0.0
    foreach fc $fcs {
        if {abs($fc / $target - 1.0) > abs($worst)} {
            set worst [expr {$fc / $target - 1.0}]
        }
    }
    percent $worst
}]]
lappend lines [line "  Inside the post-trim worst case" [each {
    set fcs [trimmed_fcs $corner]
    set result [dict get $results $corner after]
    expr {[budget::inside [expr {[tcl::mathfunc::min {*}$fcs] / $target - 1.0}] [expr {[tcl::mathfunc::max {*}$fcs] / $target - 1.0}] \
        [dict get $result wc_low] [dict get $result wc_high]] ? "inside" : "OUTSIDE"}
}]]
lappend lines [line "  Samples under mismatch, from" [each {
    set values [dict get $measured $corner]
    if {[dict exists $values trim_samples]} {
        format "%d, trim" [llength [dict get $values trim_samples]]
    } else {
        format "%d, record" [dict get $values record samples]
    }
}] "the trim bench at 27 C, or the record named below"]
foreach corner $corners {
    if {[dict exists $measured $corner record]} {
        set record [dict get $measured $corner record]
        lappend lines "  The record at $corner is [dict get $record path], run on [dict get $record date], [dict get $record inside] of [dict get $record samples] samples inside 3.8 to 4.2 kHz."
    }
}
lappend lines ""
lappend lines "The mismatch row covers the core (with its MIM units, in its own bench on the extraction), the trim array and the"
lappend lines "reference (with its resistors). It leaves out the input and output mirrors, which set the poles outside the"
lappend lines "integrator loop. The channel's own spread under mismatch is the measured row beneath it."

set handle [open [file join $out budget.txt] w]
puts $handle [join $lines \n]
close $handle
puts ""
puts [join $lines \n]
puts ""
progress "wrote [file join $out budget.txt] and [file join $out rows.txt]"
