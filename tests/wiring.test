# Core wiring check

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [makeDirectory wiring_work]
set case [file join $root tests cases wiring_core.spice]

# Run the check on the case with extra lines before its .ends, and return its exit status and output.
proc check {name extra {path ""}} {
    global root work case
    if {$path eq ""} {
        set handle [open $case r]
        set text [read $handle]
        close $handle
        set path [file join $work $name.spice]
        set handle [open $path w]
        puts -nonewline $handle [string map [list ".ends" "[join $extra \n]\n.ends"] $text]
        close $handle
    }
    set status 0
    if {[catch {exec tclsh [file join $root tools wiring.tcl] $path} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

# Return the figure in fF that follows a line's start in the output.
proc figure {output start} {
    foreach line [split $output \n] {
        if {[string match "$start*" $line] && [regexp {(-?[0-9.]+) fF} $line -> value]} {
            return $value
        }
    }
    return ""
}

test good_case {the case passes with its known sums} -body {
    lassign [check good {}] status output
    list $status [figure $output "in to out, x, c1, c2, level_out, sink_out:"] \
        [figure $output "in, level_in, sink_in to"] [figure $output "bias_in to bias_out:"] \
        [figure $output "c1 to c2:"]
} -result {0 0.300 1.200 3.000 20.0}

test shield_summed {a second capacitor between in and out adds to the first and fails the shield} -body {
    lassign [check shield {{Cw90 out in 2.1e-16}}] status output
    list $status [figure $output "in to out:"] [string match "*FAIL the input couples*" $output]
} -result {1 0.410 1}

test shield_just_inside {the input's shield passes just under its limit} -body {
    lassign [check inside {{Cw90 in c1 1.9e-16}}] status output
    list $status [figure $output "in to out, x, c1, c2, level_out, sink_out:"]
} -result {0 0.490}

test sides_doubled {twice the coupling between the levels fails, written in either order} -body {
    lassign [check forward {{Cw91 sink_in sink_out 8.1e-16}}] forward_status forward
    lassign [check reverse {{Cw91 sink_out sink_in 8.1e-16}}] reverse_status reverse
    list $forward_status [figure $forward "in, level_in, sink_in to"] \
        $reverse_status [figure $reverse "in, level_in, sink_in to"] \
        [string match "*FAIL the input level couples*" $reverse]
} -result {1 2.010 1 2.010 1}

test bias_not_judged {the bias lines' coupling is printed but not judged} -body {
    lassign [check bias {{Cw92 bias_out bias_in 5e-15}}] status output
    list $status [figure $output "bias_in to bias_out:"]
} -result {0 8.000}

test loop_node_over {a loop node over 100 fF fails} -body {
    lassign [check loop {{Cw93 db vss 9.1e-14}}] status output
    list $status [string match "*FAIL db carries 101.0 fF*" $output]
} -result {1 1}

test capacitors_unequal {c1 and c2 that differ by over 1% of C1 fail, either way round} -body {
    lassign [check high_c1 {{Cw94 c1 vss 1e-13}}] c1_status c1_output
    lassign [check high_c2 {{Cw94 c2 vss 1e-13}}] c2_status c2_output
    list $c1_status [string match "*+99.9 fF, +1.07%*" $c1_output] $c2_status [string match "*-100.1 fF, -1.07%*" $c2_output]
} -result {1 1 1 1}

test cascode_net_printed {a cascode's net is printed with its couplings summed} -body {
    lassign [check cascode {{Cw96 db kb3 2e-15} {Cw97 kb3 db 5e-16}}] status output
    regexp -line {^kb3 +(\S+)  (.*)$} $output -> total largest
    list $status $total $largest
} -result {0 12.5 {vss 10.0, db 2.5}}

test cascode_net_missing {a cascode's net that the extraction lacks fails} -body {
    set handle [open $case r]
    set text [read $handle]
    close $handle
    set path [file join $work no_ke2.spice]
    set handle [open $path w]
    puts -nonewline $handle [regsub -all -line {^Cw\d+ ke2 .*\n} $text ""]
    close $handle
    lassign [check no_ke2 {} $path] status output
    list $status [string match "*FAIL ke2 is not in the netlist*" $output]
} -result {1 1}

test missing_file {a missing netlist fails} -body {
    lassign [check missing {} [file join $work nowhere.spice]] status output
    list $status [string match "*FAIL*is missing*" $output]
} -result {1 1}

test garbled_value {a capacitor whose value cannot be read fails} -body {
    lassign [check garbled {{Cw95 in out 0.2f}}] status output
    list $status [string match "*FAIL cannot read the value*" $output]
} -result {1 1}

test no_capacitors {a netlist without wiring capacitors fails} -body {
    set path [file join $work empty.spice]
    set handle [open $path w]
    puts $handle ".subckt core vdd vss in ifc iq out\n.ends"
    close $handle
    lassign [check empty {} $path] status output
    list $status [string match "*FAIL the netlist holds no wiring capacitors*" $output]
} -result {1 1}

test net_missing {a net that the extraction lacks fails} -body {
    set handle [open $case r]
    set text [read $handle]
    close $handle
    set path [file join $work no_ifc.spice]
    set handle [open $path w]
    puts -nonewline $handle [regsub -all -line {^Cw\d+ ifc .*\n} $text ""]
    close $handle
    lassign [check no_ifc {} $path] status output
    list $status [string match "*FAIL ifc is not in the netlist*" $output]
} -result {1 1}

cleanupTests
