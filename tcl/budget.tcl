# fc error budget

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] response.tcl]

# Rows are fractions of fc: a shift is the signed change that a corner makes against tt, and a
# spread is the half-width of a band about it. Since w0 = (Ifc/Iref) ln(K)/(n R C) is a product,
# rows combine as factors of fc, and the sums are taken over their logarithms.
namespace eval budget {
    namespace export read_text read_log figure table_fc run_folders read_record read_rows write_rows \
        row shift_of_denominator shift_of_numerator mean sigma spread require sums code_range \
        array_range largest_step inside same_device pretrim_rows posttrim_rows pretrim_names \
        posttrim_names mismatch
    variable kinds {shift spread}
}

# --- Readers of ngspice output ---

# Read a whole file that must be there and hold something, named in errors as what it is.
proc budget::read_text {path what} {
    if {![file exists $path]} {
        error "the $what $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "the $what $path is empty"
    }
    return $text
}

# Read one run's log, and fail on any sign that ngspice went wrong.
proc budget::read_log {path} {
    set text [read_text $path log]
    spice::check $text "in $path"
    return $text
}

# Read one figure printed as 'name = number' in a log, which must print it and print a finite number.
proc budget::figure {path name} {
    set text [read_log $path]
    set found [spice::values $text]
    set key [string tolower $name]
    if {![dict exists $found $key]} {
        error "$path prints no value for $name"
    }
    set numbers [dict get $found $key]
    foreach number $numbers {
        if {![string is double -strict $number] || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
            error "$path prints $name = $number, which is not a number"
        }
    }
    if {[llength [lsort -unique -real $numbers]] > 1} {
        error "$path prints $name [llength $numbers] times with different values"
    }
    return [expr {double([lindex $numbers 0])}]
}

# fc of a wrdata response table, the natural frequency of its dominant pole pair, as every bench reads it.
proc budget::table_fc {path} {
    return [dict get [response::pole_pair [response::read_table $path]] fc_hz]
}

# The run folders of one bench at one corner and 27 C in signoff sim's output:
# the plain run when samples is 0, else every sample, which must all be there.
proc budget::run_folders {spec bench corner samples} {
    set base [file join $spec $bench ${corner}_temp_27.0]
    if {$samples == 0} {
        if {![file isdirectory $base]} {
            error "signoff sim left no run of $bench at $corner, 27 C ($base)"
        }
        return [list $base]
    }
    set folders {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder ${base}_sample_$sample
        if {![file isdirectory $folder]} {
            error "signoff sim left no sample $sample of $bench at $corner, 27 C ($folder)"
        }
        lappend folders $folder
    }
    if {[file isdirectory ${base}_sample_[expr {$samples + 1}]]} {
        error "signoff sim left more than $samples samples of $bench at $corner"
    }
    return $folders
}

# Read a trim record of tools/mismatch_record.tcl: samples, inside, low and high trimmed fc, the fc codes taken and pinned, and its date.
proc budget::read_record {path} {
    set text [read_text $path record]
    if {![regexp -line {^Run on (\S+ \S+ UTC), (\d+) samples at (\S+), 27 C} $text -> date samples corner]} {
        error "$path does not say when, at which corner and with how many samples at 27 C it ran"
    }
    if {![regexp -line {^Samples with trimmed fc from 3800 to 4200 Hz: (\d+) of (\d+)$} $text -> inside total] || $total != $samples} {
        error "$path does not say how many samples trimmed inside 3800 to 4200 Hz"
    }
    if {![regexp -line {^Trimmed fc from (\S+) to (\S+) Hz$} $text -> low high]
        || ![string is double -strict $low] || ![string is double -strict $high] || $low > $high} {
        error "$path gives no range of trimmed fc"
    }
    if {![regexp -line {^Samples with the fc code pinned at 0 or 31: (\d+)$} $text -> pinned]
        || ![regexp -line {^fc codes taken: (\d+) to (\d+)$} $text -> lowest_code highest_code]} {
        error "$path gives no fc codes"
    }
    return [dict create path $path date $date samples $samples corner $corner inside $inside low $low high $high \
        pinned $pinned lowest_code $lowest_code highest_code $highest_code]
}

# --- Rows ---

proc budget::row {name kind value source} {
    variable kinds
    if {$kind ni $kinds} {
        error "row $name: kind $kind is not one of $kinds"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "row $name has no value ('$value')"
    }
    if {$kind eq "spread" && $value < 0} {
        error "row $name is a spread and cannot be negative ($value)"
    }
    if {$value <= -1.0 || ($kind eq "spread" && $value >= 1.0)} {
        error "row $name moves fc by [format %.1f [expr {100.0 * $value}]]%, which no factor of fc can"
    }
    return [dict create name $name kind $kind value [expr {double($value)}] source $source]
}

# fc goes as 1/X for C, R and n: the change of fc at a corner is X_tt/X_corner - 1.
proc budget::shift_of_denominator {nominal corner} {
    if {!($nominal > 0) || !($corner > 0)} {
        error "a quantity under fc must be positive (tt $nominal, corner $corner)"
    }
    return [expr {double($nominal) / $corner - 1.0}]
}

# fc goes as X for Ifc and Iref: the change of fc at a corner is X_corner/X_tt - 1.
proc budget::shift_of_numerator {nominal corner} {
    if {!($nominal > 0) || !($corner > 0)} {
        error "a quantity over fc must be positive (tt $nominal, corner $corner)"
    }
    return [expr {double($corner) / $nominal - 1.0}]
}

proc budget::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The sample standard deviation.
proc budget::sigma {values} {
    if {[llength $values] < 2} {
        error "a standard deviation needs two values or more, got [llength $values]"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# sigma over mean of values that must differ, since equal samples show that no mismatch acted.
proc budget::spread {values} {
    set average [mean $values]
    if {!($average > 0)} {
        error "the mean of the samples is not positive ($average)"
    }
    if {[llength [lsort -unique -real $values]] < 2} {
        error "all [llength $values] samples are equal, so no mismatch acted"
    }
    return [expr {[sigma $values] / $average}]
}

# Fail unless every named row is there, once.
proc budget::require {rows names} {
    set have {}
    foreach item $rows {
        set name [dict get $item name]
        if {$name in $have} {
            error "row $name is given twice"
        }
        lappend have $name
    }
    set missing {}
    foreach name $names {
        if {$name ni $have} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "the budget has no row [join $missing {, }]"
    }
    return $rows
}

# Worst case and root-sum-square of rows.
# Each row gives fc a lower and an upper factor. A shift moves fc one way only, so it gives
# 1 + value on its own side and 1 on the other; a spread gives 1 - value and 1 + value. The worst
# case multiplies every row's factor on a side; the root-sum-square takes the root of the sum of
# the squares of their logarithms. A shift thus counts anywhere between tt and its corner.
# Returns fractions: wc_low, wc_high, rss_low, rss_high, and shift, the product of all shifts less 1.
proc budget::sums {rows} {
    if {[llength $rows] == 0} {
        error "the budget has no rows"
    }
    set low_log 0.0
    set high_log 0.0
    set low_squares 0.0
    set high_squares 0.0
    set shift_log 0.0
    foreach item $rows {
        set checked [row [dict get $item name] [dict get $item kind] [dict get $item value] [dict get $item source]]
        set value [dict get $checked value]
        if {[dict get $checked kind] eq "shift"} {
            set factor [expr {log(1.0 + $value)}]
            set shift_log [expr {$shift_log + $factor}]
            set down [expr {min(0.0, $factor)}]
            set up [expr {max(0.0, $factor)}]
        } else {
            set down [expr {log(1.0 - $value)}]
            set up [expr {log(1.0 + $value)}]
        }
        set low_log [expr {$low_log + $down}]
        set high_log [expr {$high_log + $up}]
        set low_squares [expr {$low_squares + $down * $down}]
        set high_squares [expr {$high_squares + $up * $up}]
    }
    return [dict create \
        wc_low [expr {exp($low_log) - 1.0}] \
        wc_high [expr {exp($high_log) - 1.0}] \
        rss_low [expr {exp(-sqrt($low_squares)) - 1.0}] \
        rss_high [expr {exp(sqrt($high_squares)) - 1.0}] \
        shift [expr {exp($shift_log) - 1.0}]]
}

# The pre-trim fc that the code range corrects, as fractions about the target: the trim reaches the
# target from a pre-trim fc f (at the nominal code) when f * fc(code)/fc(nominal) can equal it for some code.
proc budget::code_range {fcs nominal} {
    if {[llength $fcs] != 32} {
        error "a code sweep has 32 codes, got [llength $fcs]"
    }
    foreach fc $fcs {
        if {![string is double -strict $fc] || !($fc > 0)} {
            error "a code sweep holds a fc that is not a positive number ('$fc')"
        }
    }
    set middle [lindex $fcs $nominal]
    set lowest [tcl::mathfunc::min {*}$fcs]
    set highest [tcl::mathfunc::max {*}$fcs]
    return [list [expr {$middle / $highest - 1.0}] [expr {$middle / $lowest - 1.0}]]
}

# The pre-trim fc that the trim array's own range corrects, from its Ifc at codes 0, 13 and 31,
# as fractions about the target: the code range at w0's own sensitivity to Ifc.
proc budget::array_range {lowest nominal highest} {
    foreach value [list $lowest $nominal $highest] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "the trim array's Ifc must be a positive number ('$value')"
        }
    }
    if {!($lowest < $nominal && $nominal < $highest)} {
        error "the trim array's Ifc does not rise from code 0 ($lowest) through 13 ($nominal) to 31 ($highest)"
    }
    return [list [expr {double($nominal) / $highest - 1.0}] [expr {double($nominal) / $lowest - 1.0}]]
}

# The largest step between adjacent codes, as a fraction of the lower code's fc.
proc budget::largest_step {fcs} {
    if {[llength $fcs] != 32} {
        error "a code sweep has 32 codes, got [llength $fcs]"
    }
    set steps {}
    for {set code 1} {$code < 32} {incr code} {
        set below [lindex $fcs [expr {$code - 1}]]
        lappend steps [expr {([lindex $fcs $code] - $below) / $below}]
    }
    return [tcl::mathfunc::max {*}$steps]
}

proc budget::inside {low high range_low range_high} {
    return [expr {$low >= $range_low && $high <= $range_high}]
}

# Check that a deck holds the very instance line that a netlist holds, continuation lines joined.
proc budget::same_device {deck netlist instance} {
    set lines {}
    foreach path [list $deck $netlist] {
        if {![file exists $path]} {
            error "$path is missing"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        regsub -all {\n\+} $text " " text
        set found ""
        foreach line [split $text \n] {
            if {[string equal -nocase [lindex [regexp -inline {^\S+} $line] 0] $instance]} {
                set found [join [regexp -all -inline {\S+} $line] " "]
                break
            }
        }
        if {$found eq ""} {
            error "$path has no instance $instance"
        }
        lappend lines $found
    }
    if {[lindex $lines 0] ne [lindex $lines 1]} {
        error "$instance in $deck differs from $netlist:\n  [lindex $lines 0]\n  [lindex $lines 1]"
    }
    return 1
}

# --- The rows of a corner ---

# The rows before trim, from the measurements of tt and of the corner. Each measurement is a dict of:
#   c_ff     C of one MIM unit                      budget_cap
#   r_mohm   the reference's resistor string        budget_res
#   iref_na  the reference's output current          budget_ref
#   ifc_na   the trim array's Ifc at code 13         budget_trim, Iref fixed at 8 nA
#   n        slope factor of a translinear device    budget_slope
#   fc_tt_hz the channel's fc at the nominal codes at tt, against the target (ac bench)
#   mismatch 3 sigma over mean of fc under mismatch, the blocks' root-sum-square
proc budget::pretrim_rows {tt corner {target 4000.0}} {
    foreach key {c_ff r_mohm iref_na ifc_na n} {
        foreach {which values} [list tt $tt corner $corner] {
            if {![dict exists $values $key]} {
                error "no measurement $key at $which, so its row is missing"
            }
        }
    }
    foreach key {fc_tt_hz mismatch} {
        if {![dict exists $corner $key]} {
            error "no measurement $key at the corner, so its row is missing"
        }
    }
    set rows {}
    lappend rows [row c shift [shift_of_denominator [dict get $tt c_ff] [dict get $corner c_ff]] "budget_cap: C_tt/C - 1"]
    lappend rows [row resistor shift [shift_of_denominator [dict get $tt r_mohm] [dict get $corner r_mohm]] "budget_res: R_tt/R - 1"]
    # Iref goes as 1/R and as what else moves in the reference: its offset VR and its output mirror
    set iref [expr {1.0 + [shift_of_numerator [dict get $tt iref_na] [dict get $corner iref_na]]}]
    set resistor [expr {1.0 + [shift_of_denominator [dict get $tt r_mohm] [dict get $corner r_mohm]]}]
    lappend rows [row reference shift [expr {$iref / $resistor - 1.0}] "budget_ref with budget_res: (Iref R)/(Iref R)_tt - 1"]
    lappend rows [row trim shift [shift_of_numerator [dict get $tt ifc_na] [dict get $corner ifc_na]] "budget_trim: Ifc/Ifc_tt - 1 at Iref 8 nA"]
    lappend rows [row slope shift [shift_of_denominator [dict get $tt n] [dict get $corner n]] "budget_slope: n_tt/n - 1"]
    lappend rows [row centring shift [shift_of_numerator $target [dict get $corner fc_tt_hz]] "ac at tt: fc/4 kHz - 1"]
    lappend rows [row mismatch spread [dict get $corner mismatch] "3 sigma over mean of the core, trim array and reference"]
    return $rows
}

# The rows after trim: half the largest step of the code sweep, and the search's own error.
proc budget::posttrim_rows {step search} {
    return [list \
        [row step spread [expr {$step / 2.0}] "trimsweep: half the largest step"] \
        [row search spread $search "the search's own error, from the plan"]]
}

# The rows that a budget must hold before and after trim.
proc budget::pretrim_names {} {
    return {c resistor reference trim slope centring mismatch}
}

proc budget::posttrim_names {} {
    return {step search}
}

# 3 sigma over mean of fc from the blocks' spreads (sigma over mean each), which are independent.
proc budget::mismatch {spreads} {
    if {[llength $spreads] == 0} {
        error "no block's spread is given"
    }
    set sum 0.0
    foreach value $spreads {
        if {![string is double -strict $value] || !($value > 0)} {
            error "a block's spread must be a positive number, got '$value'"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {3.0 * sqrt($sum)}]
}

# --- Rows on file ---

# Read rows written as 'CORNER NAME KIND PERCENT SOURCE...', one a line, # for comments.
# Returns a dict of corner to its rows, in the order of the file.
proc budget::read_rows {path} {
    if {![file exists $path]} {
        error "the rows file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "$path line $number: expected corner, row, kind, percent and source, got '$line'"
        }
        lassign $words corner name kind percent
        if {![string is double -strict $percent]} {
            error "$path line $number: '$percent' is not a number"
        }
        if {[catch {row $name $kind [expr {$percent / 100.0}] [join [lrange $words 4 end]]} item]} {
            error "$path line $number: $item"
        }
        dict lappend result $corner $item
    }
    if {[dict size $result] == 0} {
        error "$path holds no rows"
    }
    return $result
}

proc budget::write_rows {path corners} {
    set handle [open $path w]
    puts $handle "# corner row kind percent source"
    dict for {corner rows} $corners {
        foreach item $rows {
            puts $handle [format "%-8s %-10s %-6s %+.4f %s" $corner [dict get $item name] [dict get $item kind] \
                [expr {100.0 * [dict get $item value]}] [dict get $item source]]
        }
    }
    close $handle
}
