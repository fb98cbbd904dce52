# Behavioural model fit and run

source [file join [file dirname [info script]] response.tcl]

namespace eval model {
    namespace export fit_biquad fit_pole parameters simulate
    variable sources [file normalize [file join [file dirname [info script]] .. model]]
    variable names {FC_HZ Q GAIN_INPUT GAIN_CORE GAIN_OUTPUT POLE_INPUT_HZ POLE_LOAD_HZ BIAS_A}
}

# Fit a biquad to a block's response as the channel is read: the natural frequency and pole Q of its
# dominant pole pair, and the gain at 1 Hz.
proc model::fit_biquad {rows} {
    set pair [response::pole_pair $rows]
    set gain [response::at $rows [response::magnitudes $rows] 1.0]
    return [dict create fc_hz [dict get $pair fc_hz] q [dict get $pair q] gain $gain]
}

# Fit one real pole to a block's response, giving the phase lag that the block has at a reference frequency, and the DC gain.
# The reference is the core's natural frequency, so the pole stands in for the block where the channel's corner is read.
# A block with a local loop peaks well above that, and its 45 degree point would put the pole far too low.
proc model::fit_pole {rows reference} {
    set phases [response::phases $rows]
    set lag [expr {[response::at $rows $phases 1.0] - [response::at $rows $phases $reference]}]
    if {$lag <= 0.0 || $lag >= 90.0} {
        error "the block lags [format %.3g $lag] degrees at $reference Hz, which no real pole gives"
    }
    set pole [expr {$reference / tan($lag * acos(-1) / 180.0)}]
    set gain [response::at $rows [response::magnitudes $rows] 1.0]
    return [dict create pole_hz $pole gain $gain]
}

# Collect the model's parameters from the three block fits and the bias current.
proc model::parameters {core input output bias} {
    if {![string is double -strict $bias] || [string match -nocase *nan* $bias] || [string match -nocase *inf* $bias] || $bias <= 0.0} {
        error "the bias current '$bias' is not a positive number"
    }
    return [dict create \
        FC_HZ [dict get $core fc_hz] \
        Q [dict get $core q] \
        GAIN_INPUT [dict get $input gain] \
        GAIN_CORE [dict get $core gain] \
        GAIN_OUTPUT [dict get $output gain] \
        POLE_INPUT_HZ [dict get $input pole_hz] \
        POLE_LOAD_HZ [dict get $output pole_hz] \
        BIAS_A $bias]
}

# Compile the model's response bench with the parameters, run it in Icarus and return its response table.
proc model::simulate {parameters folder} {
    variable sources
    variable names
    file mkdir $folder
    set overrides {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "the model parameter $name is missing"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "the model parameter $name = $value is not a number"
        }
        lappend overrides -Presponse_bench.$name=[format %.9e $value]
    }
    set binary [file join $folder response.vvp]
    set table [file join $folder model.table]
    file delete -force $table
    exec iverilog -g2012 -o $binary {*}$overrides \
        [file join $sources gibcanal_model.sv] [file join $sources response_bench.sv] 2>@1
    set log [exec vvp -n $binary +table=$table 2>@1]
    if {![string match "*frequencies written*" $log]} {
        error "the model's response bench failed: $log"
    }
    return [response::read_table $table]
}
