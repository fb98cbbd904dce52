* gibcanal channel

.subckt gibcanal vdd vss iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0
xref vdd vss iref ibin ibout ref
xtrim vdd vss iref fc4 fc3 fc2 fc1 fc0 q2 q1 q0 ifc iq trim
xin vdd vss iin ibin core_in inmirror
xcore vdd vss core_in ifc iq core_out core
xout vdd vss core_out ibout iout outmirror

* Wire loads between the leaves, 2 fF plus 0.1 fF per um of the expected route
Cwire_iref iref vss 22f
Cwire_ibin ibin vss 17f
Cwire_ibout ibout vss 27f
Cwire_ifc ifc vss 12f
Cwire_iq iq vss 12f
Cwire_core_in core_in vss 5f
Cwire_core_out core_out vss 5f
.ends gibcanal
