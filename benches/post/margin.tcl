# Phase margins of the probed loops

source [file join [file dirname [info script]] .. .. tcl response.tcl]

set worst {}
foreach loop $argv {
    set rows [response::read_table [file join $env(SIGNOFF_DIR) loop_$loop.table]]
    lassign [response::phase_margin $rows] margin crossing
    puts "pm_${loop}_deg = [format %.4g $margin]"
    puts "unity_${loop}_hz = [format %.4g $crossing]"
    if {$worst eq "" || $margin < $worst} {
        set worst $margin
    }
}
puts "pm_deg = [format %.4g $worst]"
