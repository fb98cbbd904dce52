# MIM over-count of Magic's extraction

namespace eval silicon {}

proc silicon::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Return {top bottom size} for every cap_mim_m3_1 of the netlist whose plates lie on two nets.
# Dummies, with both plates on one net, carry no signal and are left out.
proc silicon::mim_units {text} {
    set units {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        lassign $words name top bottom
        if {![regexp {\yw=([0-9.]+)} $line -> width] || ![regexp {\yl=([0-9.]+)} $line -> length]} {
            error "$name gives no w and l"
        }
        if {$width != $length} {
            error "$name is $width by $length um, and only square units are measured"
        }
        if {$top ne $bottom} {
            lappend units [list $top $bottom $width]
        }
    }
    return $units
}

# Name a size for a file, 10.5 as 10p5.
proc silicon::size_name {size} {
    return [string map {. p} [format %g $size]]
}

# Return a Magic script that draws one kit unit of each size alone and extracts it.
proc silicon::unit_script {sizes folder} {
    set lines [list "drc off" "cd [list $folder]"]
    foreach size $sizes {
        set name unit[size_name $size]
        lappend lines "cellname create $name" "load $name"
        lappend lines "set cell \[magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size\]"
        lappend lines "box values 0 0 0 0" "getcell \$cell child 0 0 parent 0um 0um" "select top cell"
        lappend lines "extract all" "ext2spice lvs" "ext2spice cthresh 0" "ext2spice -o $name.spice"
    }
    lappend lines "quit -noprompt"
    return [join $lines \n]
}

# Read a lone unit's extraction and return the capacitance that Magic puts between its plates.
proc silicon::unit_overcount {text} {
    set plates {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            set plates [lsort [lrange $words 1 2]]
        }
    }
    if {![llength $plates]} {
        error "the unit's extraction holds no cap_mim_m3_1"
    }
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4 \
                && [lsort [lrange $words 1 2]] eq $plates} {
            lappend found [value [lindex $words 3]]
        }
    }
    if {[llength $found] != 1} {
        error "the unit's extraction holds [llength $found] capacitors between its plates, expected 1"
    }
    return [lindex $found 0]
}

# Read a SPICE value such as 51.08f or 5.3e-13.
proc silicon::value {word} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+?)([fpnua]?)$} $word -> number unit] && [string is double -strict $number]} {
        return [expr {$number * ($unit eq "" ? 1.0 : $scale([string tolower $unit]))}]
    }
    error "'$word' is not a capacitance"
}

# Take each unit's over-count off the largest wiring capacitor between its two nets.
# Return the corrected text and a dict of what was taken from each pair of nets.
proc silicon::correct {text units overcount} {
    set removed [dict create]
    foreach unit $units {
        lassign $unit top bottom size
        set pair [lsort [list $top $bottom]]
        set sum [expr {[dict exists $removed $pair] ? [dict get $removed $pair] : 0.0}]
        dict set removed $pair [expr {$sum + [dict get $overcount $size]}]
    }
    set lines [split $text \n]
    dict for {pair farads} $removed {
        set best -1
        set largest 0.0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set words [regexp -all -inline {\S+} [lindex $lines $i]]
            if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4 \
                    && [lsort [lrange $words 1 2]] eq $pair} {
                set value [value [lindex $words 3]]
                if {$value > $largest} {
                    set largest $value
                    set best $i
                }
            }
        }
        if {$best < 0} {
            error "no wiring capacitor joins [join $pair { and }], where [format %.1f [expr {$farads * 1e15}]] fF should come off"
        }
        if {$largest <= $farads} {
            error "the wiring between [join $pair { and }] is [format %.1f [expr {$largest * 1e15}]] fF, not more than the [format %.1f [expr {$farads * 1e15}]] fF to take off"
        }
        set words [regexp -all -inline {\S+} [lindex $lines $best]]
        lset words 3 [format %.6e [expr {$largest - $farads}]]
        lset lines $best [join $words " "]
    }
    return [list [join $lines \n] $removed]
}
