# Loop-probe netlist copies
#
# Usage: tclsh tools/cut_wires.tcl LEAF.spice CELL TOP.spice TOPCELL INSTANCE OUTPUT.spice DEVICE:TERMINAL ...
#            [+ LEAF.spice CELL INSTANCE DEVICE:TERMINAL ...] ...
#
# Writes CELL_probed, a copy of CELL in which each named device terminal is moved off its net NET onto
# a new net NET_cut, with NET and NET_cut brought out as ports, and TOPCELL_probed, a copy of TOPCELL
# whose INSTANCE uses CELL_probed and passes those ports up. A loop probe then goes between NET and NET_cut.
# Each group after a + cuts one more leaf, instantiated in the same top as INSTANCE, and the top brings
# its ports out after those of the groups before it. With TOP given as -, only the leaf's copy is written.

proc read_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    # Join continuation lines.
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# Return the lines of one subcircuit, from .subckt to .ends.
proc subcircuit {lines name} {
    set inside 0
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {[string equal -nocase [lindex $words 0] .ends]} {
                return $found
            }
        }
    }
    error "no complete .subckt $name"
}

# Cut one leaf, and return its renamed copy and the nets that it brings out.
proc cut_leaf {leaf cell cuts} {
    set body [subcircuit [read_lines $leaf] $cell]
    set added {}

    # Move each cut terminal onto its own net
    foreach cut $cuts {
        lassign [split $cut :] device terminal
        set hit 0
        set changed {}
        foreach line $body {
            set words [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $words 0] $device]} {
                set net [lindex $words [expr {$terminal + 1}]]
                puts "cut $net at $device terminal $terminal of $cell"
                lset words [expr {$terminal + 1}] ${net}_cut
                # Bring a net out once, however many of its terminals move to the probe
                if {$net ni $added} {
                    lappend added $net ${net}_cut
                }
                set line [join $words " "]
                set hit 1
            }
            lappend changed $line
        }
        if {!$hit} {
            error "$cell has no device $device"
        }
        set body $changed
    }

    # Rename the leaf and bring the cut nets out
    set header [regexp -all -inline {\S+} [lindex $body 0]]
    set parameters [lsearch -all -inline -glob [lrange $header 2 end] *=*]
    set ports [lsearch -all -inline -not -glob [lrange $header 2 end] *=*]
    set leaf_text [list [join [concat .subckt ${cell}_probed $ports $added $parameters] " "]]
    foreach line [lrange $body 1 end-1] {
        lappend leaf_text $line
    }
    lappend leaf_text ".ends ${cell}_probed"
    return [list $leaf_text $added]
}

# Split the arguments into the first group and the groups after each +
lassign $argv leaf cell top topcell instance output
set rest [lrange $argv 6 end]
set groups {}
set cuts {}
while {[llength $rest]} {
    set rest [lassign $rest word]
    if {$word ne "+"} {
        lappend cuts $word
        continue
    }
    lappend groups [list $leaf $cell $instance $cuts]
    set rest [lassign $rest leaf cell instance]
    set cuts {}
}
lappend groups [list $leaf $cell $instance $cuts]
set usage "usage: tclsh tools/cut_wires.tcl LEAF.spice CELL TOP.spice TOPCELL INSTANCE OUTPUT.spice DEVICE:TERMINAL ... \[+ LEAF.spice CELL INSTANCE DEVICE:TERMINAL ...\] ..."
foreach group $groups {
    if {$output eq "" || [lindex $group 2] eq "" || ![llength [lindex $group 3]]} {
        puts stderr $usage
        exit 2
    }
}
if {$top eq "-" && [llength $groups] > 1} {
    error "a second leaf needs a top to hold both"
}

# Cut every leaf
set leaf_texts {}
set cells {}
set renamed {}
foreach group $groups {
    lassign $group leaf cell instance cuts
    lassign [cut_leaf $leaf $cell $cuts] leaf_text added
    lappend leaf_texts [join $leaf_text \n]
    lappend cells $cell
    lappend renamed $instance $cell $added
}

# Copy the top with each probed leaf in place of its instance
set top_text {}
if {$top ne "-"} {
    set top_body [subcircuit [read_lines $top] $topcell]
    set top_header [regexp -all -inline {\S+} [lindex $top_body 0]]
    set top_ports [lrange $top_header 2 end]

    # Check that no net brought out repeats a port of the top or of another leaf
    foreach {instance cell added} $renamed {
        foreach net $added {
            if {[lsearch -exact $top_ports $net] >= 0} {
                error "net $net of $cell is already a port of $topcell"
            }
            lappend top_ports $net
        }
    }
    set top_text [list [join [concat .subckt ${topcell}_probed $top_ports] " "]]

    # Swap each instance over to its probed leaf
    set found {}
    foreach line [lrange $top_body 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        foreach {instance cell added} $renamed {
            if {[string equal -nocase [lindex $words 0] $instance]} {
                set line [join [concat [lrange $words 0 end-1] $added ${cell}_probed] " "]
                lappend found $instance
            }
        }
        lappend top_text $line
    }
    foreach {instance cell added} $renamed {
        if {[lsearch -exact $found $instance] < 0} {
            error "$topcell has no instance $instance"
        }
    }
    lappend top_text ".ends ${topcell}_probed"
}

# Write the copies
set handle [open $output w]
if {$top eq "-"} {
    puts $handle "* Loop-probe copy of $cell, generated by tools/cut_wires.tcl"
} else {
    puts $handle "* Loop-probe copies of [join $cells {, }] and $topcell, generated by tools/cut_wires.tcl"
}
puts $handle [join $leaf_texts \n\n]
if {[llength $top_text]} {
    puts $handle ""
    puts $handle [join $top_text \n]
}
close $handle
puts "wrote $output"
