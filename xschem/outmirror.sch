v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output mirror} 0 -1400 0 0 0.5 0.5 {}
T {in is a pfet diode that supplies the core output sink, I_B + i_out.
MPO copies it to out and MNO removes I_B, so out carries i_out alone.
MKO lowers the drain of MNO toward the VDS of MNB.} 0 -1340 0 0 0.25 0.25 {}
C {iopin.sym} 40 -1140 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1100 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1060 0 0 {name=p3 lab=in}
C {ipin.sym} 40 -1020 0 0 {name=p4 lab=ib}
C {opin.sym} 40 -980 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPD
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MPD W=8 L=1
output diode, small so the pole of in
stays near 0.6 MHz} 90 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MPO
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -700 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 -670 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MPO W=8 L=1
copy to out, matches MPD} 690 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNB
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MNB W=2 L=8
I_B diode, long for matching} 90 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNO
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=sink}
C {lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 -370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MNO W=2 L=8
removes I_B at out, matches MNB} 690 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MKO
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MKO W=1 L=1
cascode of MNO, gate on in, so sink sits
nearer the VDS of MNB} 1290 -420 0 0 0.2 0.2 {}
