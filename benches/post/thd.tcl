# THD from ngspice's Fourier analysis

set log [file join $env(SIGNOFF_DIR) run.log]
set handle [open $log r]
set text [read $handle]
close $handle
if {![regexp {Fourier analysis for i\(vmeasure\):\s*No\. Harmonics: (\d+), THD: (\S+) %} $text -> harmonics thd]} {
    error "$log holds no Fourier analysis of i(vmeasure)"
}
if {![string is double -strict $thd] || $harmonics < 9} {
    error "$log gives THD '$thd' over $harmonics harmonics"
}
puts "thd_pct = $thd"
