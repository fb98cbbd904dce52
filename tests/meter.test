# Metered copy of the channel top

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [makeDirectory meter_work]
set pair [file join $root tests cases loop_pair.spice]
set refused [file join $root tests cases metered_tops.spice]

proc meter {top cell} {
    global root work
    exec tclsh [file join $root tools meter_supplies.tcl] $top $cell vdd $work/metered.spice
    set handle [open $work/metered.spice r]
    set text [read $handle]
    close $handle
    return $text
}

# Return the lines of a netlist that are not blank or comments
proc body_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [join [regexp -all -inline {\S+} $line] " "]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

test pair_ports {each leaf takes its supply from a port named after its cell, after the top's ports} -body {
    set text [meter $pair pair]
    list [regexp {(?n)^\.subckt pair_metered vdd vss out vdd_leaf vdd_other$} $text] \
        [regexp {(?n)^xleaf vdd_leaf vss out inner leaf$} $text] \
        [regexp {(?n)^xother vdd_other vss inner out other$} $text] \
        [regexp {(?n)^\.ends pair_metered$} $text]
} -result {1 1 1 1}

test channel_copy {the channel's copy differs from the top only in each leaf's supply net} -body {
    set handle [open [file join $root spice gibcanal.spice] r]
    set original [body_lines [read $handle]]
    close $handle
    set copy [body_lines [meter [file join $root spice gibcanal.spice] gibcanal]]
    set differences {}
    foreach old $original new $copy {
        if {$old ne $new} {
            set old_words [split $old]
            set new_words [split $new]
            if {[lindex $old_words 0] eq ".subckt" && [lrange $old_words 2 end] eq [lrange $new_words 2 [llength $old_words]-1]} {
                lappend differences "[lindex $new_words 1]: [lrange $new_words [llength $old_words] end]"
            } elseif {[lreplace $old_words 1 1] eq [lreplace $new_words 1 1]} {
                lappend differences "[lindex $new_words 0]:[lindex $new_words 1]"
            } else {
                lappend differences "other: $new"
            }
        }
    }
    set differences
} -result {{gibcanal_metered: vdd_ref vdd_trim vdd_inmirror vdd_core vdd_outmirror} xref:vdd_ref xtrim:vdd_trim xin:vdd_inmirror xcore:vdd_core xout:vdd_outmirror .ends:gibcanal_metered}

test device_on_supply {a device on the supply outside any leaf fails, since no ammeter would count it} -body {
    meter $refused decoupled
} -returnCodes error -match glob -result {*Cdecouple of decoupled connects to vdd outside any leaf*}

test two_instances {two instances of one cell fail, since their ports would share a name} -body {
    meter $refused doubled
} -returnCodes error -match glob -result {*doubled holds two instances of leaf*}

test no_leaf_on_supply {a top whose leaves take no supply from its port fails} -body {
    meter $refused unpowered
} -returnCodes error -match glob -result {*no instance of unpowered connects to vdd*}

test missing_top {a top file that is missing fails} -body {
    meter [file join $work nowhere.spice] gibcanal
} -returnCodes error -match glob -result {*nowhere.spice is missing*}

test missing_cell {a cell that the file does not hold fails} -body {
    meter $pair nothing
} -returnCodes error -match glob -result {*holds no complete .subckt nothing*}

cleanupTests
