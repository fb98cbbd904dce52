* gibcanal idle supply power
.include ../spice/gibcanal.spice
.include ../build/power/channel_metered.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

* A second channel from the same leaves on a supply of its own, with an ammeter in each leaf's supply
.csparam mismatch_on = {MC_MM_SWITCH}
Vcopy copy_supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Rcopy_supply copy_supply copy_vdd 10
Vmeter_ref copy_vdd copy_vdd_ref 0
Vmeter_trim copy_vdd copy_vdd_trim 0
Vmeter_inmirror copy_vdd copy_vdd_inmirror 0
Vmeter_core copy_vdd copy_vdd_core 0
Vmeter_outmirror copy_vdd copy_vdd_outmirror 0
xcopy copy_vdd 0 copy_iin copy_iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0
+ copy_vdd_ref copy_vdd_trim copy_vdd_inmirror copy_vdd_core copy_vdd_outmirror gibcanal_metered

* The copy's source returns to the held node, and its next section sits on a supply of its own
Rcopy_source copy_iin hold 1G
Ccopy_source copy_iin hold 0.5p
Vcopy_load copy_load_supply 0 {vdd}
Vcopy_measure copy_iout copy_load_in 0
xcopy_loadref copy_load_supply 0 copy_load_iref copy_load_ibin copy_load_ibout ref
xcopy_load copy_load_supply 0 copy_load_in copy_load_ibin copy_load_out inmirror
Xcopy_loadupper copy_load_out copy_load_out copy_load_middle 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopy_loadlower copy_load_middle copy_load_middle 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopy_loadtrim copy_load_iref copy_load_iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopy_loadmirror copy_load_ibout copy_load_ibout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* Restore the copy's res_xhigh_po temperature coefficients, as the fixture does for the channel
alter @b.xcopy.xref.xrx.x0.brbody[tc1] = tc1x
alter @b.xcopy.xref.xrx.x0.brbody[tc2] = 2.7e-6
alter @b.xcopy_loadref.xrx.x0.brbody[tc1] = tc1x
alter @b.xcopy_loadref.xrx.x0.brbody[tc2] = 2.7e-6

* Check the channel's, the copy's and both next sections' references, and both cores, at the
* operating point that the transient starts from, which it takes again the same way
set references = ( xdut.xref xloadref xcopy.xref xcopy_loadref )
set reference_supplies = ( vdd load_supply copy_vdd copy_load_supply )
set reference_outputs = ( xdut.iref xdut.ibin xdut.ibout load_iref load_ibin load_ibout xcopy.iref xcopy.ibin xcopy.ibout copy_load_iref copy_load_ibin copy_load_ibout )
set cores = ( xdut.xcore xcopy.xcore )
set core_supplies = ( vdd copy_vdd_core )
alias take_analysis op
set analysis_depth = 0
.include include/analysis.ctl

* Average the supplies over the last millisecond of an idle transient
save i(vdd) i(vload) i(vmeter_ref) i(vmeter_trim) i(vmeter_inmirror) i(vmeter_core) i(vmeter_outmirror)
tran 10u 4m
meas tran channel_a avg i(vdd) from=3m to=4m
meas tran load_a avg i(vload) from=3m to=4m
meas tran ref_a avg i(vmeter_ref) from=3m to=4m
meas tran trim_a avg i(vmeter_trim) from=3m to=4m
meas tran inmirror_a avg i(vmeter_inmirror) from=3m to=4m
meas tran core_a avg i(vmeter_core) from=3m to=4m
meas tran outmirror_a avg i(vmeter_outmirror) from=3m to=4m
let p_nw = -channel_a * supply_level * 1e9
let channel_na = -channel_a * 1e9
let load_na = -load_a * 1e9
print p_nw channel_na load_na

* Print each leaf's supply current in the copy, and their sum beside the channel's own
let ref_na = ref_a * 1e9
let trim_na = trim_a * 1e9
let inmirror_na = inmirror_a * 1e9
let core_na = core_a * 1e9
let outmirror_na = outmirror_a * 1e9
let leaves_na = ref_na + trim_na + inmirror_na + core_na + outmirror_na
let leaves_error_pct = 100 * (leaves_na / channel_na - 1)
print ref_na trim_na inmirror_na core_na outmirror_na leaves_na leaves_error_pct

* Fail on a copy that does not draw what the channel draws
* The copy draws mismatch of its own, so the two agree only in a run without mismatch samples.
if mismatch_on > 0
  echo "Error: the power breakdown needs a run without mismatch, since its copy of the channel draws its own"
end
if abs(leaves_error_pct) > 0.01
  echo "Error: the leaves of the copy draw $&leaves_na nA against the channel's $&channel_na nA"
end
.endc
.end
