* A deck whose MIM unit is not the core's
Vtop c1 0 dc 0.5 ac 1
XC1A c1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=24 MF=1 m=1
.end
