* A deck that holds the netlist's translinear device with its continuation line
XMA1 da   in s1 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 mult=1 m=1
.end
