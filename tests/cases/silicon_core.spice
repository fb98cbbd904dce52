* core, extracted by Magic
.subckt core vdd vss in out
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X1 c1 vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X2 c1 vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X3 db vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X4 in c1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
Cw0 c1 in 2.7e-15
Cw1 vss c1 1.4e-13
Cw2 c1 vss 3.0e-15
Cw3 db vss 2.2e-14
.ends core
