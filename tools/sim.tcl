# One bench at one corner
#
# Usage: tclsh tools/sim.tcl CONFIG BENCH CORNER TEMP
# CORNER is a corner of the configuration, or tt, ss or ff for the corner of that process.
# The run leaves mismatch samples out.

lassign $argv config bench corner temperature
if {$temperature eq ""} {
    puts stderr "usage: tclsh tools/sim.tcl CONFIG BENCH CORNER TEMP"
    exit 2
}
set corner [dict get [dict create tt tt ss ss_cold ff ff_hot ss_cold ss_cold ff_hot ff_hot] $corner]

# Run the bench through signoff's designing command
puts "running $bench at $corner, $temperature C"
catch {exec signoff sim $config $bench --corner $corner --at temp=$temperature --samples 0 2>@1} output
set lines [split $output \n]

# Tag each figure with the netlist that made it
# A run that keeps some leaves as schematics and extracts the drawn ones is tagged extracted.
set source unknown
set drawn {core outmirror}
foreach line $lines {
    if {[regexp {^Not a sign-off\. Schematic of ([^;]*);} $line -> leaves]} {
        set leaves [split [string map {" " ""} $leaves] ,]
        set extracted {}
        foreach leaf $drawn {
            if {$leaf ni $leaves} {
                lappend extracted $leaf
            }
        }
        if {[llength $extracted]} {
            set source extracted
            puts "extracted: [join $extracted {, }]; schematics: [join $leaves {, }]"
        } else {
            set source schematic
        }
    } elseif {[regexp {^Not a sign-off\. (Configured|Extracted) netlists} $line]} {
        set source extracted
    }
}
set folder ""
foreach line $lines {
    regexp {runs in (\S+)$} $line -> folder
}
# Print the trim's search steps, and leave its figures to the tagged list below
if {$bench eq "trim" && $folder ne ""} {
    foreach log [glob -nocomplain [file join $folder trim * command.log]] {
        set handle [open $log r]
        foreach line [split [string trimright [read $handle]] \n] {
            if {![regexp {^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$} $line]} {
                puts $line
            }
        }
        close $handle
    }
}
# Judge only whether the simulation ran, since the rows are the sign-off's to judge
set status 1
foreach line $lines {
    if {[regexp "^$bench \[^:\]*: (.*)$" $line -> figures]} {
        if {[string match "*failed*" $figures] || [string match "*none*" $figures] || [string match "*rror*" $figures]} {
            puts $line
            set status 1
            break
        }
        set status 0
        foreach figure [regexp -all -inline {[A-Za-z_]\w*=[^,\s]+} $figures] {
            lassign [split $figure =] name value
            puts [format "%-18s %-24s (%s)" $name $value $source]
        }
    }
}
if {$status} {
    puts "the run failed:"
    puts $output
}
exit $status
