# Figures of the supply sweep

source [file join [file dirname [info script]] .. .. tcl supply.tcl]

set reference_level 1.8
set levels $argv
puts "reading the responses at [join $levels {, }] V in $env(SIGNOFF_DIR)"
set points [supply::responses $env(SIGNOFF_DIR) $levels]
foreach point $points {
    lassign $point level fc q
    set tag [string map {. v} $level]
    puts "fc_${tag}_hz = [format %.6g $fc]"
    puts "q_${tag} = [format %.6g $q]"
}

# Take the least-squares slope over the levels, against the value at 1.8 V
lassign [supply::slopes $points $reference_level] fc_slope q_slope
puts "fc_slope_pct_v = [format %.4g $fc_slope]"
puts "q_slope_pct_v = [format %.4g $q_slope]"
