# Mismatch sensitivity of fc and Q
#
# Usage: tclsh tools/sensitivity.tcl FOLDER
# Run from the project's root after make netlist. It writes its deck and tables into FOLDER.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl response.tcl]

set folder [file normalize [lindex $argv 0]]
if {$folder eq ""} {
    puts stderr "usage: tclsh tools/sensitivity.tcl FOLDER"
    exit 2
}
set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined]
set leaves {ref xref trim xtrim inmirror xin core xcore outmirror xout}
set step_mv 1.0

# Read the kit's VT mismatch coefficient of a model, in mV um
proc pelgrom {kit model} {
    set handle [open [file join $kit continuous models_global.spice] r]
    set text [read $handle]
    close $handle
    if {![regexp "sw_mm_vth0_sky130_fd_pr__${model}\\s*=\\s*(\\S+)" $text -> volts]} {
        error "the kit gives no VT mismatch for $model"
    }
    return [expr {$volts * 1e3}]
}

# List every MOSFET of the channel with its size
proc devices {root leaves} {
    set found {}
    foreach {leaf instance} $leaves {
        set path [file join $root build netlist $leaf.spice]
        if {![file exists $path]} {
            error "$path is missing; run make netlist first"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {[regexp -nocase {^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet_01v8(?:_lvt)?)\s} $line -> name model]
                && [regexp {\yW=([0-9.]+)} $line -> width] && [regexp {\yL=([0-9.]+)} $line -> length]} {
                lappend found [list $leaf [string tolower $instance.$name] $model $width $length]
            }
        }
    }
    return $found
}

set devices [devices $root $leaves]
puts "sensitivity: [llength $devices] devices, VT stepped by $step_mv mV each at tt"
file mkdir $folder

# Write one deck that steps each device's VT in turn
set deck [file join $folder sensitivity.sp]
set handle [open $deck w]
puts $handle "* fc and Q sensitivity to each device's VT"
puts $handle ".lib [file join $kit sky130.lib.spice] tt"
foreach {leaf instance} $leaves {
    puts $handle ".include [file join $root build netlist $leaf.spice]"
}
puts $handle ".include [file join $root spice gibcanal.spice]"
puts $handle ".include [file join $root benches include channel.sp]"
puts $handle "xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal"
puts $handle ".control"
puts $handle "set wr_singlescale"
puts $handle "set wr_vecnames"
puts $handle "ac dec 100 1 100k"
puts $handle "wrdata base.table i(vmeasure)"
set index 0
foreach device $devices {
    lassign $device leaf path model
    set vector "@m.xdut.$path.msky130_fd_pr__$model\[delvto\]"
    puts $handle "let shift = $vector"
    puts $handle "set shift_value = \$&shift"
    puts $handle "alter $vector = \$shift_value + [expr {$step_mv * 1e-3}]"
    puts $handle "ac dec 100 1 100k"
    puts $handle "wrdata device$index.table i(vmeasure)"
    puts $handle "alter $vector = \$shift_value"
    incr index
}
puts $handle ".endc"
puts $handle ".end"
close $handle

# Run it with the project's start-up file
file copy -force [file join $root spice spiceinit] [file join $folder .spiceinit]
puts "sensitivity: running [llength $devices] AC runs in one ngspice"
spice::run $deck [file join $folder sensitivity.log]

# Read fc and Q of one table
proc figures {path} {
    set rows [response::read_table $path]
    set corner [response::corner_frequency $rows 90.0]
    return [list $corner [response::q_factor $rows $corner]]
}

lassign [figures [file join $folder base.table]] fc0 q0
puts [format "nominal: fc %.1f Hz, Q %.4f" $fc0 $q0]

# Weigh each step by the device's own VT sigma
set rows {}
set index 0
foreach device $devices {
    lassign $device leaf path model width length
    lassign [figures [file join $folder device$index.table]] fc q
    set sigma [expr {[pelgrom $kit $model] / sqrt($width * $length)}]
    set fc_slope [expr {100.0 * ($fc - $fc0) / $fc0 / $step_mv}]
    set q_slope [expr {100.0 * ($q - $q0) / $q0 / $step_mv}]
    lappend rows [list $leaf $path $model $width $length $sigma $fc_slope [expr {abs($fc_slope) * $sigma}] [expr {abs($q_slope) * $sigma}]]
    incr index
}

# Print the devices by their share of the fc spread
puts [format "%-34s %-14s %6s %6s %9s %10s %9s %9s" device model W L sigma_mv dfc_pct_mv fc_pct q_pct]
foreach row [lsort -real -decreasing -index 7 $rows] {
    lassign $row leaf path model width length sigma slope fc_share q_share
    if {$fc_share < 0.05 && $q_share < 0.05} continue
    puts [format "%-34s %-14s %6s %6s %9.3f %10.3f %9.2f %9.2f" $path $model $width $length $sigma $slope $fc_share $q_share]
}

# Sum the shares in quadrature, by leaf and in all
puts [format "%-12s %9s %9s" leaf fc_pct q_pct]
foreach {leaf instance} [concat $leaves all all] {
    set fc_sum 0.0
    set q_sum 0.0
    foreach row $rows {
        if {$leaf eq "all" || [lindex $row 0] eq $leaf} {
            set fc_sum [expr {$fc_sum + [lindex $row 7] ** 2}]
            set q_sum [expr {$q_sum + [lindex $row 8] ** 2}]
        }
    }
    puts [format "%-12s %9.2f %9.2f" $leaf [expr {sqrt($fc_sum)}] [expr {sqrt($q_sum)}]]
}
puts "fc_spread_pct = [format %.3f [expr {sqrt($fc_sum)}]]"
puts "q_spread_pct = [format %.3f [expr {sqrt($q_sum)}]]"
