* gibcanal reference start-up on a 100 us supply ramp
.include ../spice/gibcanal.spice
.include ../build/stab/ref_probed.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

* A second reference, on the steady supply, with its loop cut at the mirror gate for a Tian probe
xrefprobe load_supply 0 probe_iref probe_ibin probe_ibout pgate pgate_cut ref_probed
Xprobeiref probe_iref probe_iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprobeibin probe_ibin probe_ibin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprobeibout probe_ibout probe_ibout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe pgate_cut pgate dc 0 ac 0
Iprobe 0 pgate_cut dc 0 ac 0

.control
* Take the working current, the sum of the four output units, from the operating point, kept in a variable because the run starts a new plot
let iref_op = abs(@m.xdut.xref.xmirefa.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefc.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefd.msky130_fd_pr__pfet_01v8[id])
print iref_op
set working = $&iref_op

* Read the reference's positive loop gain at 1 Hz before any save narrows the vectors, as T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))
alter @b.xrefprobe.xrx.x0.brbody[tc1] = tc1x
alter @b.xrefprobe.xrx.x0.brbody[tc2] = 2.7e-6
alter isignal acmag = 0
alter vprobe acmag = 1
* Check the working state of all three references at each run's own operating point
set references = ( xdut.xref xloadref xrefprobe )
set reference_supplies = ( vdd load_supply load_supply )
set reference_outputs = ( xdut.iref xdut.ibin xdut.ibout load_iref load_ibin load_ibout probe_iref probe_ibin probe_ibout )
set reference_pgates = ( xdut.xref.pgate xloadref.pgate pgate )
alias take_analysis ac lin 1 1 1
set analysis_depth = 1
.include include/analysis.ctl
set first = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
.include include/analysis.ctl
let v1 = {$first}.v(pgate_cut)
let i1 = {$first}.i(vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v(pgate_cut) - v1 * i(vprobe)) + v1 + i(vprobe)))
let ref_loop_gain = -real(loop_gain)
print ref_loop_gain

* Ramp the channel supply from zero with every node at zero
alter @vdd[pwl] = [ 0 0 100u $&supply_level 1 $&supply_level ]
save @m.xdut.xref.xmirefa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmirefb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmirefc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmirefd.msky130_fd_pr__pfet_01v8[id]
tran 2u 4m 0 10u uic
let iref = abs(@m.xdut.xref.xmirefa.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefc.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefd.msky130_fd_pr__pfet_01v8[id])
let ratio = iref / $working

* Count from the last time iref is below 90% of its working value
meas tran t90 when ratio=0.9 cross=last
meas tran final_ratio avg ratio from=3.8m to=4m
let t90_ms = t90 * 1e3
let final_error_pct = abs(final_ratio - 1) * 100
print t90_ms
print final_error_pct

.endc
.end
