# Core wiring check

# Usage: tclsh tools/wiring.tcl NETLIST
# Reads the core's flat extraction (build/extracted/core.spice), prints the
# wiring capacitance of each named net with its largest couplings, the nets
# between the pfet units and their cascodes among them, and checks the
# layout's budgets. Each node inside the integrator loop and the input
# stay under 100 fF. The coupling from c1 to c2 and the difference between
# their wiring each stay under 1% of C1. The input couples to the nets that
# it is shielded from by under 0.5 fF in all, and the signal nets of the
# input level couple to those of the output side by under 2 fF in all.

set loop_nodes {pa pe da dc de s1 s3 db df}
set other_nodes {in level_in sink_in bias_in level_out sink_out bias_out vk nv nq x out ifc iq c1 c2}
set cascode_nodes {kfc1 kfc2 kb1 kb2 kb3 kb4 kf1 kf2 kf3 kf4 kv ke ke2}
set node_limit_ff 100.0
set capacitor_limit_pct 1.0

# The input's shielded nets, and the two sides of the levels
set shielded_nets {out x c1 c2 level_out sink_out}
set shield_limit_ff 0.5
set input_side {in level_in sink_in}
set output_side {out x level_out sink_out}
set side_limit_ff 2.0

# The kit's 24 um unit at tt, eight to a capacitor
set capacitor_ff [expr {8 * 1166.0}]

if {$argc != 1} {
    puts stderr "usage: tclsh tools/wiring.tcl NETLIST"
    exit 2
}
set path [lindex $argv 0]
if {![file exists $path]} {
    puts "FAIL $path is missing, so the wiring cannot be checked"
    exit 1
}

# Sum each net's capacitors, and each pair's in both orders
puts "reading $path"
set handle [open $path]
set count 0
foreach line [split [read $handle] \n] {
    if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
        continue
    }
    if {![string is double -strict $value]} {
        puts "FAIL cannot read the value of: $line"
        exit 1
    }
    set femtofarads [expr {$value * 1e15}]
    foreach {net other} [list $first $second $second $first] {
        if {![info exists total($net)]} {
            set total($net) 0.0
        }
        if {![info exists coupling($net,$other)]} {
            set coupling($net,$other) 0.0
        }
        set total($net) [expr {$total($net) + $femtofarads}]
        set coupling($net,$other) [expr {$coupling($net,$other) + $femtofarads}]
    }
    incr count
}
close $handle
puts "$count wiring capacitors"
if {$count == 0} {
    puts "FAIL the netlist holds no wiring capacitors"
    exit 1
}

# Return the coupling summed over every pair of two lists of nets.
proc coupled {nets others} {
    global coupling
    set sum 0.0
    foreach net $nets {
        foreach other $others {
            if {[info exists coupling($net,$other)]} {
                set sum [expr {$sum + $coupling($net,$other)}]
            }
        }
    }
    return $sum
}

# Print each net with its three largest couplings
set failures 0
puts [format "%-9s %9s  %s" net fF "largest couplings, fF"]
foreach net [concat $loop_nodes $other_nodes $cascode_nodes] {
    if {![info exists total($net)]} {
        puts "FAIL $net is not in the netlist"
        incr failures
        continue
    }
    set pairs {}
    foreach key [array names coupling $net,*] {
        lappend pairs [list [lindex [split $key ,] 1] $coupling($key)]
    }
    set largest {}
    foreach pair [lrange [lsort -real -decreasing -index 1 $pairs] 0 2] {
        lappend largest [format "%s %.1f" {*}$pair]
    }
    puts [format "%-9s %9.1f  %s" $net $total($net) [join $largest ", "]]
}

# Judge the loop nodes and the input
foreach net [concat $loop_nodes in] {
    if {[info exists total($net)] && $total($net) > $node_limit_ff} {
        puts [format "FAIL %s carries %.1f fF of wiring, over %.0f fF" $net $total($net) $node_limit_ff]
        incr failures
    }
}

# Judge the input's shield and the coupling between the levels
foreach net $shielded_nets {
    puts [format "in to %s: %.3f fF" $net [coupled in [list $net]]]
}
set shield_ff [coupled in $shielded_nets]
puts [format "in to %s: %.3f fF in all" [join $shielded_nets ", "] $shield_ff]
if {$shield_ff > $shield_limit_ff} {
    puts [format "FAIL the input couples to the nets it is shielded from by %.3f fF, over %.1f fF" $shield_ff $shield_limit_ff]
    incr failures
}
set side_ff [coupled $input_side $output_side]
puts [format "%s to %s: %.3f fF in all" [join $input_side ", "] [join $output_side ", "] $side_ff]
if {$side_ff > $side_limit_ff} {
    puts [format "FAIL the input level couples to the output side by %.3f fF, over %.1f fF" $side_ff $side_limit_ff]
    incr failures
}
puts [format "bias_in to bias_out: %.3f fF" [coupled bias_in bias_out]]

# Judge the two capacitors against each other
if {[info exists total(c1)] && [info exists total(c2)]} {
    set between [coupled c1 c2]
    set coupling_pct [expr {100.0 * $between / $capacitor_ff}]
    set difference_pct [expr {100.0 * ($total(c1) - $total(c2)) / $capacitor_ff}]
    puts [format "c1 to c2: %.1f fF, %.2f%% of C1" $between $coupling_pct]
    puts [format "c1 wiring less c2 wiring: %+.1f fF, %+.2f%% of C1" [expr {$total(c1) - $total(c2)}] $difference_pct]
    if {$coupling_pct > $capacitor_limit_pct} {
        puts "FAIL c1 and c2 couple by more than $capacitor_limit_pct% of C1"
        incr failures
    }
    if {abs($difference_pct) > $capacitor_limit_pct} {
        puts "FAIL the wiring of c1 and c2 differs by more than $capacitor_limit_pct% of C1"
        incr failures
    }
}

if {$failures > 0} {
    puts "wiring check FAILED"
    exit 1
}
puts "wiring check passed"
