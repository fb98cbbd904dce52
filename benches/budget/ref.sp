* Reference current at its operating point, for the mismatch of the fc budget
* The outputs source into kit nfet diodes, as the trim array's and the input mirror's receive them.
.param vdd=1.8 xhigh_tc1=-2.47e-3
.csparam tc1x = {xhigh_tc1}

* Sheet resistances of the corner, for the working-state check
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam sheet_high = {sw_sky130_fd_pr__res_high_po_rs}

Vdd vdd 0 {vdd}
xref vdd 0 iref ibin ibout ref
Viref iref loadref 0
Vibin ibin loadbin 0
Vibout ibout loadout 0
Xloadref loadref loadref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xloadbin loadbin loadbin 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xloadout loadout loadout 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
* Take the operating point at a checked start-up transient, as the channel's fixture does
alias take_analysis op
set analysis_depth = 0
set references = ( xref )
set reference_supplies = ( vdd )
set reference_outputs = ( iref ibin ibout )
* Say that the deck holds no core, for the cores' working-state check
set no_cores

* Restore the res_xhigh_po temperature coefficient, which ngspice drops, as every bench does
alter @b.xref.xrx.x0.brbody[tc1] = tc1x
alter @b.xref.xrx.x0.brbody[tc2] = 2.7e-6
let xhigh_tc1 = tc1x
print xhigh_tc1

.include ../include/analysis.ctl
let iref_na = i(viref) * 1e9
let vr_mv = v(xref.nres) * 1e3
print iref_na vr_mv
.endc
.end
