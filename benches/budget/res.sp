* The reference's resistor string
* The lines of XRX and XRH are the ones that build/netlist/ref.spice holds: the res_xhigh_po body
* from nres to nmid and the res_high_po section from nmid to vss.
* The string carries the reference's operating level, 64.7 mV at tt (vr_mv of the reference's block bench).
.param xhigh_tc1=-2.47e-3
.csparam tc1x = {xhigh_tc1}

Vres nres 0 dc 64.7m
Vss vss 0 dc 0
XRX nmid nres vss sky130_fd_pr__res_xhigh_po_0p35 L=882 mult=1 m=1
XRH vss nmid vss sky130_fd_pr__res_high_po_0p35 L=9776 mult=1 m=1

.control
* Restore the res_xhigh_po temperature coefficient, which ngspice drops, as every bench does
alter @b.xrx.x0.brbody[tc1] = tc1x
alter @b.xrx.x0.brbody[tc2] = 2.7e-6
let xhigh_tc1 = tc1x
print xhigh_tc1

op
let string_na = -i(vres) * 1e9
let r_mohm = v(nres) / string_na * 1e3
let rx_mohm = (v(nres) - v(nmid)) / string_na * 1e3
let rh_mohm = v(nmid) / string_na * 1e3
print string_na r_mohm rx_mohm rh_mohm
.endc
.end
