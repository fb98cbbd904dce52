# Responses with known answers

# Write a table of an ideal lowpass biquad, gain * w0^2 / (s^2 + s w0/Q + w0^2), in ngspice's wrdata form.
# A feedthrough k adds k (f / 1 MHz) in phase, which rises with frequency as a capacitive path does.
# An all-pass frequency fa puts the biquad behind (1 - s/wa)/(1 + s/wa), which lags 2 atan(f/fa) with no
# change of magnitude, and a pole frequency fp behind 1/(1 + s/wp).
proc write_biquad {path corner quality {gain 1.0} {feedthrough 0.0} {allpass ""} {pole ""}} {
    set w0 [expr {2.0 * acos(-1) * $corner}]
    set handle [open $path w]
    puts $handle "# biquad, fc $corner Hz, Q $quality, gain $gain, all-pass at '$allpass' Hz, pole at '$pole' Hz"
    puts $handle " frequency       i(vmeasure)     i(vmeasure)"
    for {set step 0} {$step <= 500} {incr step} {
        set frequency [expr {pow(10.0, $step / 100.0)}]
        set w [expr {2.0 * acos(-1) * $frequency}]
        # H = gain w0^2 / ((w0^2 - w^2) + j w w0 / Q)
        set real_part [expr {$w0 * $w0 - $w * $w}]
        set imaginary_part [expr {$w * $w0 / $quality}]
        set scale [expr {$gain * $w0 * $w0 / ($real_part * $real_part + $imaginary_part * $imaginary_part)}]
        set h_real [expr {$scale * $real_part}]
        set h_imaginary [expr {-$scale * $imaginary_part}]
        if {$allpass ne ""} {
            # Turn by the all-pass's lag
            set lag [expr {2.0 * atan($frequency / $allpass)}]
            set turned [expr {$h_real * cos($lag) + $h_imaginary * sin($lag)}]
            set h_imaginary [expr {$h_imaginary * cos($lag) - $h_real * sin($lag)}]
            set h_real $turned
        }
        if {$pole ne ""} {
            # Divide by 1 + j f/fp
            set x [expr {$frequency / $pole}]
            set divisor [expr {1.0 + $x * $x}]
            set divided [expr {($h_real + $h_imaginary * $x) / $divisor}]
            set h_imaginary [expr {($h_imaginary - $h_real * $x) / $divisor}]
            set h_real $divided
        }
        set leak [expr {$feedthrough * $frequency / 1e6}]
        puts $handle [format " %.8e %.8e %.8e" $frequency [expr {$h_real + $leak}] $h_imaginary]
    }
    close $handle
}

# Write a loop gain a0 / ((1 + s/p1)(1 + s/p2)), whose phase margin follows from its poles.
proc write_loop {path a0 p1 p2} {
    write_two_pole_loop $path $a0 $p1 $p2 1.0
}

# Write a loop gain a0 / ((first + s/p1)(1 + s/p2)), with first 1 for a left-half-plane pole p1 and -1 for a right-half-plane one.
proc write_two_pole_loop {path a0 p1 p2 first} {
    set handle [open $path w]
    puts $handle " frequency       loop_gain       loop_gain"
    for {set step 0} {$step <= 800} {incr step} {
        set frequency [expr {pow(10.0, $step / 100.0)}]
        # Multiply the two pole factors as complex numbers and invert.
        set a [expr {$frequency / $p1}]
        set b [expr {$frequency / $p2}]
        set real_part [expr {$first - $a * $b}]
        set imaginary_part [expr {$a + $first * $b}]
        set scale [expr {$a0 / ($real_part * $real_part + $imaginary_part * $imaginary_part)}]
        puts $handle [format " %.8e %.8e %.8e" $frequency [expr {$scale * $real_part}] [expr {-$scale * $imaginary_part}]]
    }
    close $handle
}

# Find the unity crossing of a two-pole loop by bisection on |T| = 1.
proc unity_crossing {a0 p1 p2} {
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + pow($middle / $p1, 2)) * (1 + pow($middle / $p2, 2)))}]
        if {$magnitude > 1.0} { set low $middle } else { set high $middle }
    }
    return $low
}

# Phase margin of write_loop's loop.
proc loop_margin {a0 p1 p2} {
    set crossing [unity_crossing $a0 $p1 $p2]
    return [expr {180.0 - (atan($crossing / $p1) + atan($crossing / $p2)) * 180.0 / acos(-1)}]
}

# Write a block of DC gain `gain` behind one real pole, or behind a second-order pair of natural frequency `pole` and quality `quality`.
proc write_pole {path pole {gain 1.0} {quality ""}} {
    set handle [open $path w]
    puts $handle " frequency       i(vmeasure)     i(vmeasure)"
    for {set step 0} {$step <= 700} {incr step} {
        set frequency [expr {pow(10.0, $step / 100.0)}]
        set x [expr {$frequency / $pole}]
        if {$quality eq ""} {
            # H = gain / (1 + j x)
            set real_part 1.0
            set imaginary_part $x
        } else {
            # H = gain / (1 - x^2 + j x / Q)
            set real_part [expr {1.0 - $x * $x}]
            set imaginary_part [expr {$x / $quality}]
        }
        set scale [expr {$gain / ($real_part * $real_part + $imaginary_part * $imaginary_part)}]
        puts $handle [format " %.8e %.8e %.8e" $frequency [expr {$scale * $real_part}] [expr {-$scale * $imaginary_part}]]
    }
    close $handle
}

# Write the loop gain a0 / ((s/p1 - 1)(1 + s/p2)), an integrator loop whose opened form has one right-half-plane pole.
proc write_integrator_loop {path a0 p1 p2} {
    write_two_pole_loop $path $a0 $p1 $p2 -1.0
}

# Return the known margin of that loop, 180 degrees less its phase lag at the unity crossing.
proc integrator_loop_margin {a0 p1 p2} {
    set crossing [unity_crossing $a0 $p1 $p2]
    return [expr {(atan($crossing / $p1) - atan($crossing / $p2)) * 180.0 / acos(-1)}]
}

# Find where the phase has lagged its value at 1 Hz by the given angle. The benches read fc from the fitted
# pole pair, and the tests use this reading to show what a phase rule would give in its place.
proc lag_frequency {rows lag} {
    set phases [response::phases $rows]
    set reference [response::at $rows $phases 1.0]
    set previous_frequency {}
    foreach row $rows phase $phases {
        set frequency [lindex $row 0]
        set behind [expr {$reference - $phase}]
        if {$frequency > 1.0 && $previous_frequency ne "" && $previous_behind < $lag && $behind >= $lag} {
            set share [expr {($lag - $previous_behind) / ($behind - $previous_behind)}]
            return [expr {$previous_frequency * pow($frequency / $previous_frequency, $share)}]
        }
        set previous_frequency $frequency
        set previous_behind $behind
    }
    error "the phase never lags its 1 Hz value by $lag degrees"
}
