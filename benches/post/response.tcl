# Figures of an AC response table

source [file join [file dirname [info script]] .. .. tcl response.tcl]

set table [file join $env(SIGNOFF_DIR) [lindex $argv 0]]
puts "reading $table"
set rows [response::read_table $table]
set pair [response::pole_pair $rows]
puts "fc_hz = [format %.6g [dict get $pair fc_hz]]"
puts "q = [format %.6g [dict get $pair q]]"
puts "gain_db = [format %.6g [response::gain_db $rows 100.0]]"
puts "stopband_db = [format %.4g [response::peak_db $rows 40e3 100e3 100.0]]"
puts "gain_100k_db = [format %.4g [response::relative_gain_db $rows 100e3 100.0]]"
