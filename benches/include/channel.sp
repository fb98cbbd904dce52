* Channel fixture

* Gear integration, since trapezoidal rings on the trim array's cascode nodes
.options method=gear

* Sheet resistances of the corner, for the references' working-state check
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam sheet_high = {sw_sky130_fd_pr__res_high_po_rs}

* Defaults for a run by hand
.param vdd=1.8 xhigh_tc1=-2.47e-3 fcode=13 qcode=3
.csparam tc1x = {xhigh_tc1}
.csparam supply_level = {vdd}

* Channel supply through 10 Ohm
Vdd supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Rsupply supply vdd 10

* Trim pins through 1 kOhm
Vfc4 pin_fc4 0 {vdd*(floor(fcode/16) - 2*floor(fcode/32))}
Vfc3 pin_fc3 0 {vdd*(floor(fcode/8) - 2*floor(fcode/16))}
Vfc2 pin_fc2 0 {vdd*(floor(fcode/4) - 2*floor(fcode/8))}
Vfc1 pin_fc1 0 {vdd*(floor(fcode/2) - 2*floor(fcode/4))}
Vfc0 pin_fc0 0 {vdd*(fcode - 2*floor(fcode/2))}
Vq2 pin_q2 0 {vdd*(floor(qcode/4) - 2*floor(qcode/8))}
Vq1 pin_q1 0 {vdd*(floor(qcode/2) - 2*floor(qcode/4))}
Vq0 pin_q0 0 {vdd*(qcode - 2*floor(qcode/2))}
Rfc4 pin_fc4 fc4 1k
Rfc3 pin_fc3 fc3 1k
Rfc2 pin_fc2 fc2 1k
Rfc1 pin_fc1 fc1 1k
Rfc0 pin_fc0 fc0 1k
Rq2 pin_q2 q2 1k
Rq1 pin_q1 q1 1k
Rq0 pin_q0 q0 1k

* Temperature as a voltage, for the cores' working-state check
Btemperature temperature 0 v=temper

* Signal source with 1 GOhm and 0.5 pF, returned to a node held at iin's operating voltage
Isignal hold iin dc 0 ac 1 sin(0 0 200 0 0)
Rsource iin hold 1G
Csource iin hold 0.5p
Vhold hold 0 dc 0.9

* Next section on a supply of its own
Vload load_supply 0 {vdd}
Vmeasure iout load_in 0
xloadref load_supply 0 load_iref load_ibin load_ibout ref
xload load_supply 0 load_in load_ibin load_out inmirror
Xloadupper load_out load_out load_middle 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadlower load_middle load_middle 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadtrim load_iref load_iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadmirror load_ibout load_ibout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* Keep each AC analysis's operating point as a plot of its own, for the working-state check.
* Every analysis takes its operating point from a start-up transient (see analysis.ctl). A test
* case of the check sets newton_operating_point in a control block ahead of this file, to take
* ngspice's own Newton iteration instead.
option keepopinfo

* Restore the res_xhigh_po temperature coefficient, which ngspice drops
alter @b.xdut.xref.xrx.x0.brbody[tc1] = tc1x
alter @b.xdut.xref.xrx.x0.brbody[tc2] = 2.7e-6
alter @b.xloadref.xrx.x0.brbody[tc1] = tc1x
alter @b.xloadref.xrx.x0.brbody[tc2] = 2.7e-6
let xhigh_tc1 = tc1x
print xhigh_tc1

* Check the working state of the channel's reference and core, and the next section's reference
set references = ( xdut.xref xloadref )
set reference_supplies = ( vdd load_supply )
set reference_outputs = ( xdut.iref xdut.ibin xdut.ibout load_iref load_ibin load_ibout )
set cores = ( xdut.xcore )
set core_supplies = ( vdd )
alias take_analysis op
set analysis_depth = 0
.include analysis.ctl

* Hold the source's return at iin's operating voltage, so that no DC leaks away
let iin_level = v(iin)
alter vhold dc = iin_level
.endc
