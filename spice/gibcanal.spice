* gibcanal channel

.subckt gibcanal vdd vss iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0
xref vdd vss iref ibin ibout ref
xtrim vdd vss iref fc4 fc3 fc2 fc1 fc0 q2 q1 q0 ifc iq trim
xin vdd vss iin ibin core_in inmirror
xcore vdd vss core_in ifc iq core_out core
xout vdd vss core_out ibout iout outmirror
.ends gibcanal
