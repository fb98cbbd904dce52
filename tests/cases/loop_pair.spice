* Two leaves and their top for the wire-cutting tool
.subckt leaf vdd vss a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
.ends

.subckt other vdd vss in out
XN1 out gate in vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XN2 gate in vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
.ends

.subckt pair vdd vss out
xleaf vdd vss out inner leaf
xother vdd vss inner out other
.ends
