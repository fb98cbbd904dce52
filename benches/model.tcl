# Behavioural model against the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl response.tcl]
source [file join $root tcl model.tcl]

# Write a deck around the corner's header and the cells, run it and return its log.
proc simulate {name body} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set handle [open $deck w]
    puts $handle "* model fit, $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".param vdd=$env(SIGNOFF_VDD) xhigh_tc1=$env(SIGNOFF_XHIGH_TC1)"
    puts $handle ".options method=gear"
    puts $handle $body
    puts $handle ".end"
    close $handle
    puts "running $name"
    return [spice::run $deck [file join $env(SIGNOFF_DIR) $name.log]]
}

proc table {name} {
    global env
    return [response::read_table [file join $env(SIGNOFF_DIR) $name.table]]
}

proc check_environment {} {
    global env
    foreach name {HEADER NETLIST DIR VDD XHIGH_TC1} {
        if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set"
        }
    }
}

# Channel at the nominal codes, as the ac bench runs it
proc channel {} {
    global root
    global env
    set log [simulate channel [string map [list ROOT $root VDD $env(SIGNOFF_VDD) TC1 $env(SIGNOFF_XHIGH_TC1)] {
.include ROOT/spice/gibcanal.spice
.include ROOT/benches/include/channel.sp
* Restate the corner after the fixture's defaults, since the last .param wins
.param vdd=VDD xhigh_tc1=TC1 fcode=13 qcode=3
xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal
.control
* Print the levels of the core's pins for the block runs
let level_ifc = v(xdut.ifc)
let level_iq = v(xdut.iq)
let level_in = v(xdut.core_in)
let level_out = v(xdut.core_out)
let level_ibout = v(xdut.ibout)
print level_ifc level_iq level_in level_out level_ibout
set wr_singlescale
set wr_vecnames
* Take the AC analysis at a checked operating point
alias take_analysis ac dec 100 1 100k
set analysis_depth = 1
.include ROOT/benches/include/analysis.ctl
wrdata channel.table i(vmeasure)
.endc
}]]
    set levels {}
    foreach name {ifc iq in out ibout} {
        dict set levels $name [spice::value $log level_$name]
    }
    return $levels
}

# Reference, trim array and input mirror, with the core's pins held at their channel levels
proc bias {levels} {
    set body {
Vdd supply 0 {vdd}
Rsupply supply vdd 10
xref vdd 0 iref ibin ibout ref
xtrim vdd 0 iref fc4 fc3 fc2 fc1 fc0 q2 q1 q0 ifc iq trim
xin vdd 0 iin ibin core_in inmirror

* Nominal codes, fcode 13 and qcode 3, through 1 kOhm
Vhigh pin_high 0 {vdd}
Rfc4 0 fc4 1k
Rfc3 pin_high fc3 1k
Rfc2 pin_high fc2 1k
Rfc1 0 fc1 1k
Rfc0 pin_high fc0 1k
Rq2 0 q2 1k
Rq1 pin_high q1 1k
Rq0 pin_high q0 1k

* Core and output mirror pins held at their channel levels behind ammeters
Vifc_level ifc_level 0 LEVEL_IFC
Vifc ifc_level ifc 0
Viq_level iq_level 0 LEVEL_IQ
Viq iq_level iq 0
Vcore_level core_level 0 LEVEL_IN
Vcore core_in core_level 0
Vibout_level ibout_level 0 LEVEL_IBOUT
Vibout ibout ibout_level 0

* Signal source with 1 GOhm and 0.5 pF, returned to a node held at iin's operating voltage
Isignal hold iin dc 0 ac 1
Rsource iin hold 1G
Csource iin hold 0.5p
Vhold hold 0 dc 0.9

.csparam tc1x = {xhigh_tc1}
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam sheet_high = {sw_sky130_fd_pr__res_high_po_rs}
.control
* Take each operating point at a checked start-up transient, as the channel's fixture does
option keepopinfo
set references = ( xref )
set reference_supplies = ( vdd )
set reference_outputs = ( iref ibin ibout )
* Say that the deck holds no core, for the cores' working-state check
set no_cores
alias take_analysis op
set analysis_depth = 0
alter @b.xref.xrx.x0.brbody[tc1] = tc1x
alter @b.xref.xrx.x0.brbody[tc2] = 2.7e-6
.include ROOT/benches/include/analysis.ctl
let iin_level = v(iin)
alter vhold dc = iin_level
.include ROOT/benches/include/analysis.ctl
let bias_ifc_a = i(vifc)
let bias_iq_a = i(viq)
let bias_in_a = i(vcore)
let bias_ibout_a = i(vibout)
let bias_ibin_a = @m.xref.xmibina.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmibinb.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmibinc.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmibind.msky130_fd_pr__pfet_01v8[id]
print bias_ifc_a bias_iq_a bias_in_a bias_ibout_a bias_ibin_a
set wr_singlescale
set wr_vecnames
alias take_analysis ac dec 50 1 10meg
set analysis_depth = 1
.include ROOT/benches/include/analysis.ctl
wrdata input.table i(vcore)
.endc
}
    global root
    set body [string map [list ROOT $root LEVEL_IFC [dict get $levels ifc] LEVEL_IQ [dict get $levels iq] \
        LEVEL_IN [dict get $levels in] LEVEL_IBOUT [dict get $levels ibout]] $body]
    set log [simulate bias $body]
    set currents {}
    foreach name {ifc iq in ibout ibin} {
        set value [expr {abs([spice::value $log bias_${name}_a])}]
        if {$value < 1e-9} {
            error "the $name current is [format %.3g $value] A, so the bias is off"
        }
        dict set currents $name $value
    }
    return $currents
}

# Core alone, fed by the bias currents and loaded by an output mirror
proc core {currents} {
    global root
    set body {
* Input mirror's drain and the wire, about 15 fF, and the bias currents of the blocks' runs
.param input_current=CURRENT_IN input_capacitance=15f ifc_current=CURRENT_IFC iq_current=CURRENT_IQ ibout_current=CURRENT_IBOUT
.include ROOT/benches/include/core_fixture.sp

.control
.include ROOT/benches/include/core_op.ctl
let core_out_a = -i(vmeasure)
print core_out_a
set wr_singlescale
set wr_vecnames
ac dec 100 1 100k
wrdata core.table i(vmeasure)
.endc
}
    set body [string map [list ROOT $root CURRENT_IN [dict get $currents in] CURRENT_IFC [dict get $currents ifc] \
        CURRENT_IQ [dict get $currents iq] CURRENT_IBOUT [dict get $currents ibout]] $body]
    set log [simulate core $body]
    set out [spice::value $log core_out_a]
    if {abs($out - [dict get $currents in]) > 0.3 * [dict get $currents in]} {
        error "the core sinks [format %.3g $out] A for [format %.3g [dict get $currents in]] A in, so it is not in its working state"
    }
    return $out
}

# Output mirror alone, fed by the core's output and loaded by the next section's input mirror
proc output {currents core_out} {
    set body {
Vdd vdd 0 {vdd}
xdut vdd 0 in ib out outmirror

* Core output's cascode drain and the wire, about 15 fF, beside 1 GOhm
Iin in 0 dc CURRENT_OUT ac 1
Rin in in_hold 1G
Cin in in_hold 15f
Vin_hold in_hold 0 dc 0.9

* Reference's I_B through 1 GOhm and 0.5 pF
Iib 0 ib dc CURRENT_IBOUT
Rib ib ib_hold 1G
Cib ib ib_hold 0.5p
Vib_hold ib_hold 0 dc 0.5

* Next section's input mirror on a supply of its own, behind a 0 V ammeter
Vload load_supply 0 {vdd}
Vmeasure out load_in 0
xload load_supply 0 load_in load_ib load_out inmirror
Iload_ib 0 load_ib dc CURRENT_IBIN
Xloadupper load_out load_out load_middle 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadlower load_middle load_middle 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let level_in = v(in)
let level_ib = v(ib)
alter vin_hold dc = level_in
alter vib_hold dc = level_ib
op
set wr_singlescale
set wr_vecnames
ac dec 50 1 10meg
wrdata output.table i(vmeasure)
.endc
}
    set body [string map [list CURRENT_OUT $core_out CURRENT_IBOUT [dict get $currents ibout] \
        CURRENT_IBIN [dict get $currents ibin]] $body]
    simulate output $body
}

proc main {} {
    global env
    check_environment

    puts "running the channel at the nominal codes"
    set levels [channel]
    puts "running the blocks at the channel's levels"
    set currents [bias $levels]
    set core_out [core $currents]
    output $currents $core_out

    puts "fitting the model"
    set core_fit [model::fit_biquad [table core]]
    set input_fit [model::fit_pole [table input] [dict get $core_fit fc_hz]]
    set output_fit [model::fit_pole [table output] [dict get $core_fit fc_hz]]
    set parameters [model::parameters $core_fit $input_fit $output_fit [dict get $currents in]]
    dict for {name value} $parameters {
        puts "[string tolower $name] = [format %.6g $value]"
    }

    puts "running the model in Icarus"
    set model_rows [model::simulate $parameters [file join $env(SIGNOFF_DIR) model]]
    set model_pair [response::pole_pair $model_rows]
    set model_fc [dict get $model_pair fc_hz]
    set model_gain [response::gain_db $model_rows 100.0]

    set channel_rows [table channel]
    set channel_pair [response::pole_pair $channel_rows]
    set channel_fc [dict get $channel_pair fc_hz]
    set channel_gain [response::gain_db $channel_rows 100.0]

    puts "model_fc_hz = [format %.6g $model_fc]"
    puts "channel_fc_hz = [format %.6g $channel_fc]"
    puts "model_q = [format %.5g [dict get $model_pair q]]"
    puts "channel_q = [format %.5g [dict get $channel_pair q]]"
    puts "model_gain_db = [format %.4g $model_gain]"
    puts "channel_gain_db = [format %.4g $channel_gain]"
    puts "fc_err_pct = [format %.4g [expr {100.0 * abs($model_fc - $channel_fc) / $channel_fc}]]"
    puts "gain_err_db = [format %.4g [expr {abs($model_gain - $channel_gain)}]]"
}

if {[catch main message]} {
    puts stderr "model failed: $message"
    exit 1
}
