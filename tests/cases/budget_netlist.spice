.subckt core c1 vss
XMA1 da in s1 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1
+ mult=1 m=1
XC1A c1 vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
.ends
