v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Log-domain biquad core} 0 -1400 0 0 0.5 0.5 {}
T {Gate-domain log-domain lowpass on nfet_01v8_lvt translinear groups in weak inversion.
w0 = Ifc / (n UT C) and Q = Ifc / IQ. Sinks I_B + i_out at out.
The input diode and output reader are regular-VT nfet_01v8, so the states c1 and c2 sit
one regular VGS up and each group's tail keeps about 0.2 V for a 90% modulated tone.
The cascodes take their gates from vk, a quiet level stacked on the IQ diode, so that
no cascode gate carries the input signal.} 0 -1360 0 0 0.25 0.25 {}
C {iopin.sym} 40 -1140 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1100 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1060 0 0 {name=p3 lab=in}
C {ipin.sym} 40 -1020 0 0 {name=p4 lab=ifc}
C {ipin.sym} 40 -980 0 0 {name=p5 lab=iq}
C {opin.sym} 40 -940 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MIN
L=12
W=1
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
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MIN W=1 L=12
input diode, regular VT and W/L 1/12
lift the states for tail headroom} 90 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MOUT
L=12
W=1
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
C {lab_pin.sym} 420 -730 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 -700 0 0 {name=l6 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 -670 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MOUT W=1 L=12
output reader, matches MIN} 490 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -900 0 0 {name=MOC
L=2
W=4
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
C {lab_pin.sym} 420 -930 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -900 0 0 {name=l10 sig_type=std_logic lab=vk}
C {lab_pin.sym} 420 -870 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 -900 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MOC W=4 L=2
output cascode on vk, holds x near in} 490 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -900 0 0 {name=MK
L=10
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
C {lab_pin.sym} 820 -930 0 1 {name=l13 sig_type=std_logic lab=vk}
C {lab_pin.sym} 780 -900 0 0 {name=l14 sig_type=std_logic lab=vk}
C {lab_pin.sym} 820 -870 0 1 {name=l15 sig_type=std_logic lab=nq}
C {lab_pin.sym} 820 -900 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MK W=1 L=10
cascode bias diode, stacks vk
one lvt VGS above nq at IQ / 4} 890 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MKA
L=1
W=0.5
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
C {lab_pin.sym} 20 -430 0 1 {name=l17 sig_type=std_logic lab=pa}
C {lab_pin.sym} -20 -400 0 0 {name=l18 sig_type=std_logic lab=vk}
C {lab_pin.sym} 20 -370 0 1 {name=l19 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MKA W=0.5 L=1
cascode of MA, drain level with db} 90 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MA1
L=4
W=8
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
C {lab_pin.sym} 20 -230 0 1 {name=l21 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l23 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MA1 W=8 L=4
translinear unit, reads in
two units as MB keep the gain exact
and the input node light} 90 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MA2
L=4
W=8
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
C {lab_pin.sym} 420 -230 0 1 {name=l25 sig_type=std_logic lab=da}
C {lab_pin.sym} 380 -200 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -170 0 1 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MA2 W=8 L=4
unit of MA} 490 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MB1
L=4
W=8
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
C {lab_pin.sym} 1220 -230 0 1 {name=l29 sig_type=std_logic lab=db}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1220 -170 0 1 {name=l31 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MB1 W=8 L=4
translinear unit, forced to Ifc by MT1
two units, since MA loads the input} 1290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MB2
L=4
W=8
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
C {lab_pin.sym} 1620 -230 0 1 {name=l33 sig_type=std_logic lab=db}
C {lab_pin.sym} 1580 -200 0 0 {name=l34 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1620 -170 0 1 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1620 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MB2 W=8 L=4
unit of MB} 1690 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -400 0 0 {name=MKC
L=1
W=0.5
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
C {lab_pin.sym} 2420 -430 0 1 {name=l37 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2380 -400 0 0 {name=l38 sig_type=std_logic lab=vk}
C {lab_pin.sym} 2420 -370 0 1 {name=l39 sig_type=std_logic lab=dc}
C {lab_pin.sym} 2420 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MKC W=0.5 L=1
cascode of MC} 2490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -200 0 0 {name=MC1
L=4
W=8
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
C {lab_pin.sym} 2420 -230 0 1 {name=l41 sig_type=std_logic lab=dc}
C {lab_pin.sym} 2380 -200 0 0 {name=l42 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2420 -170 0 1 {name=l43 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2420 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MC1 W=8 L=4
translinear unit, reads c2} 2490 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -200 0 0 {name=MC2
L=4
W=8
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
C {lab_pin.sym} 2820 -230 0 1 {name=l45 sig_type=std_logic lab=dc}
C {lab_pin.sym} 2780 -200 0 0 {name=l46 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2820 -170 0 1 {name=l47 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2820 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MC2 W=8 L=4
unit of MC} 2890 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT1
L=1
W=4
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
C {lab_pin.sym} 420 -30 0 1 {name=l49 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 0 0 0 {name=l50 sig_type=std_logic lab=db}
C {lab_pin.sym} 420 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MT1 W=4 L=1
tail of group 1, regular VT so that
db sits level with the cascoded drains} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MKE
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
C {lab_pin.sym} 20 270 0 1 {name=l53 sig_type=std_logic lab=pe}
C {lab_pin.sym} -20 300 0 0 {name=l54 sig_type=std_logic lab=vk}
C {lab_pin.sym} 20 330 0 1 {name=l55 sig_type=std_logic lab=de}
C {lab_pin.sym} 20 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MKE W=1 L=1
cascode of ME, twice MKA for 12 nA} 90 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=ME1
L=4
W=8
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
C {lab_pin.sym} 20 470 0 1 {name=l57 sig_type=std_logic lab=de}
C {lab_pin.sym} -20 500 0 0 {name=l58 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 530 0 1 {name=l59 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {ME1 W=8 L=4
translinear unit, reads c1
three units of 32 um2 for 0.5% of fc each} 90 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=ME2
L=4
W=8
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
C {lab_pin.sym} 420 470 0 1 {name=l61 sig_type=std_logic lab=de}
C {lab_pin.sym} 380 500 0 0 {name=l62 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 530 0 1 {name=l63 sig_type=std_logic lab=s3}
C {lab_pin.sym} 420 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {ME2 W=8 L=4
unit of ME} 490 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=ME3
L=4
W=8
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
C {lab_pin.sym} 820 470 0 1 {name=l65 sig_type=std_logic lab=de}
C {lab_pin.sym} 780 500 0 0 {name=l66 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 530 0 1 {name=l67 sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 500 0 1 {name=l68 sig_type=std_logic lab=vss}
T {ME3 W=8 L=4
unit of ME} 890 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MF1
L=4
W=8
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
C {lab_pin.sym} 1220 470 0 1 {name=l69 sig_type=std_logic lab=df}
C {lab_pin.sym} 1180 500 0 0 {name=l70 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 530 0 1 {name=l71 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {MF1 W=8 L=4
translinear unit, forced to Ifc by MT3} 1290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 500 0 0 {name=MF2
L=4
W=8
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
C {lab_pin.sym} 1620 470 0 1 {name=l73 sig_type=std_logic lab=df}
C {lab_pin.sym} 1580 500 0 0 {name=l74 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1620 530 0 1 {name=l75 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1620 500 0 1 {name=l76 sig_type=std_logic lab=vss}
T {MF2 W=8 L=4
unit of MF} 1690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=MF3
L=4
W=8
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
C {lab_pin.sym} 2020 470 0 1 {name=l77 sig_type=std_logic lab=df}
C {lab_pin.sym} 1980 500 0 0 {name=l78 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2020 530 0 1 {name=l79 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2020 500 0 1 {name=l80 sig_type=std_logic lab=vss}
T {MF3 W=8 L=4
unit of MF} 2090 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MT3
L=1
W=4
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
C {lab_pin.sym} 1220 670 0 1 {name=l81 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1180 700 0 0 {name=l82 sig_type=std_logic lab=df}
C {lab_pin.sym} 1220 730 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l84 sig_type=std_logic lab=vss}
T {MT3 W=4 L=1
tail of group 3, as MT1} 1290 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1700 0 0 {name=PFC1
L=16
W=4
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
C {lab_pin.sym} 2620 -1730 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -1700 0 0 {name=l86 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 2620 -1670 0 1 {name=l87 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 2620 -1700 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {PFC1 W=4 L=16
Ifc diode, the trim array sinks Ifc here
outside the loop, four units of 64 um2 for matching
units stay 4 um wide, since the kit bin for 7 um and wider
moves the current 10% a volt of drain voltage} 2690 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1700 0 0 {name=PFC2
L=16
W=4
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
C {lab_pin.sym} 3020 -1730 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -1700 0 0 {name=l90 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3020 -1670 0 1 {name=l91 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3020 -1700 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {PFC2 W=4 L=16
unit 2 of 4} 3090 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1700 0 0 {name=PFC3
L=16
W=4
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
C {lab_pin.sym} 3420 -1730 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -1700 0 0 {name=l94 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3420 -1670 0 1 {name=l95 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3420 -1700 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {PFC3 W=4 L=16
unit 3 of 4} 3490 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1700 0 0 {name=PFC4
L=16
W=4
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
C {lab_pin.sym} 3820 -1730 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -1700 0 0 {name=l98 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3820 -1670 0 1 {name=l99 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3820 -1700 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {PFC4 W=4 L=16
unit 4 of 4} 3890 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1500 0 0 {name=PB1
L=16
W=4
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
C {lab_pin.sym} 2620 -1530 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -1500 0 0 {name=l102 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 2620 -1470 0 1 {name=l103 sig_type=std_logic lab=db}
C {lab_pin.sym} 2620 -1500 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {PB1 W=4 L=16
sources Ifc into db, four units as PFC} 2690 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1500 0 0 {name=PB2
L=16
W=4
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
C {lab_pin.sym} 3020 -1530 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -1500 0 0 {name=l106 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3020 -1470 0 1 {name=l107 sig_type=std_logic lab=db}
C {lab_pin.sym} 3020 -1500 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {PB2 W=4 L=16
unit 2 of 4} 3090 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1500 0 0 {name=PB3
L=16
W=4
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
C {lab_pin.sym} 3420 -1530 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -1500 0 0 {name=l110 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3420 -1470 0 1 {name=l111 sig_type=std_logic lab=db}
C {lab_pin.sym} 3420 -1500 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {PB3 W=4 L=16
unit 3 of 4} 3490 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1500 0 0 {name=PB4
L=16
W=4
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
C {lab_pin.sym} 3820 -1530 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -1500 0 0 {name=l114 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3820 -1470 0 1 {name=l115 sig_type=std_logic lab=db}
C {lab_pin.sym} 3820 -1500 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {PB4 W=4 L=16
unit 4 of 4} 3890 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1300 0 0 {name=PF1
L=16
W=4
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
C {lab_pin.sym} 2620 -1330 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -1300 0 0 {name=l118 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 2620 -1270 0 1 {name=l119 sig_type=std_logic lab=df}
C {lab_pin.sym} 2620 -1300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {PF1 W=4 L=16
sources Ifc into df, four units as PFC} 2690 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1300 0 0 {name=PF2
L=16
W=4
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
C {lab_pin.sym} 3020 -1330 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -1300 0 0 {name=l122 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3020 -1270 0 1 {name=l123 sig_type=std_logic lab=df}
C {lab_pin.sym} 3020 -1300 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {PF2 W=4 L=16
unit 2 of 4} 3090 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1300 0 0 {name=PF3
L=16
W=4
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
C {lab_pin.sym} 3420 -1330 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -1300 0 0 {name=l126 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3420 -1270 0 1 {name=l127 sig_type=std_logic lab=df}
C {lab_pin.sym} 3420 -1300 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {PF3 W=4 L=16
unit 3 of 4} 3490 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1300 0 0 {name=PF4
L=16
W=4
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
C {lab_pin.sym} 3820 -1330 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -1300 0 0 {name=l130 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3820 -1270 0 1 {name=l131 sig_type=std_logic lab=df}
C {lab_pin.sym} 3820 -1300 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {PF4 W=4 L=16
unit 4 of 4} 3890 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -1500 0 0 {name=PA
L=4
W=2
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
C {lab_pin.sym} 4220 -1530 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -1500 0 0 {name=l134 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4220 -1470 0 1 {name=l135 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4220 -1500 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {PA W=2 L=4
diode for the MA current P
small, since P only sets the gain} 4290 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -1300 0 0 {name=PA2
L=4
W=2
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
C {lab_pin.sym} 4220 -1330 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -1300 0 0 {name=l138 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4220 -1270 0 1 {name=l139 sig_type=std_logic lab=c1}
C {lab_pin.sym} 4220 -1300 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {PA2 W=2 L=4
sources P into c1} 4290 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1100 0 0 {name=PC
L=12
W=4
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
C {lab_pin.sym} 2620 -1130 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -1100 0 0 {name=l142 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2620 -1070 0 1 {name=l143 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2620 -1100 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {PC W=4 L=12
diode for the MC current R, inside the loop
48 um2 keeps the pc pole above 20 fc} 2690 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1100 0 0 {name=PC2
L=12
W=4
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
C {lab_pin.sym} 3020 -1130 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -1100 0 0 {name=l146 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3020 -1070 0 1 {name=l147 sig_type=std_logic lab=nr}
C {lab_pin.sym} 3020 -1100 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {PC2 W=4 L=12
passes R to the nfet mirror} 3090 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1100 0 0 {name=PE
L=12
W=4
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
C {lab_pin.sym} 3420 -1130 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -1100 0 0 {name=l150 sig_type=std_logic lab=pe}
C {lab_pin.sym} 3420 -1070 0 1 {name=l151 sig_type=std_logic lab=pe}
C {lab_pin.sym} 3420 -1100 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {PE W=4 L=12
diode for the ME current, as PC} 3490 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1100 0 0 {name=PE2
L=12
W=4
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
C {lab_pin.sym} 3820 -1130 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -1100 0 0 {name=l154 sig_type=std_logic lab=pe}
C {lab_pin.sym} 3820 -1070 0 1 {name=l155 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3820 -1100 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {PE2 W=4 L=12
sources the ME current into c2} 3890 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -800 0 0 {name=PQA
L=16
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
C {lab_pin.sym} 2620 -830 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -800 0 0 {name=l158 sig_type=std_logic lab=iq}
C {lab_pin.sym} 2620 -770 0 1 {name=l159 sig_type=std_logic lab=iq}
C {lab_pin.sym} 2620 -800 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {PQA W=8 L=16
IQ diode unit 1 of 4, the trim array sinks IQ here
outside the loop, sized for matching} 2690 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=PQB
L=16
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
C {lab_pin.sym} 3020 -830 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -800 0 0 {name=l162 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3020 -770 0 1 {name=l163 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3020 -800 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {PQB W=8 L=16
IQ diode unit 2 of 4} 3090 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -800 0 0 {name=PQC
L=16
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
C {lab_pin.sym} 3420 -830 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -800 0 0 {name=l166 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3420 -770 0 1 {name=l167 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3420 -800 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {PQC W=8 L=16
IQ diode unit 3 of 4} 3490 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -800 0 0 {name=PQD
L=16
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
C {lab_pin.sym} 3820 -830 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -800 0 0 {name=l170 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3820 -770 0 1 {name=l171 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3820 -800 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {PQD W=8 L=16
IQ diode unit 4 of 4} 3890 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -800 0 0 {name=PQ2
L=16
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
C {lab_pin.sym} 4220 -830 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -800 0 0 {name=l174 sig_type=std_logic lab=iq}
C {lab_pin.sym} 4220 -770 0 1 {name=l175 sig_type=std_logic lab=vk}
C {lab_pin.sym} 4220 -800 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {PQ2 W=8 L=16
passes IQ / 4 into the vk stack} 4290 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=NR
L=12
W=4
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
C {lab_pin.sym} 2620 -430 0 1 {name=l177 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2580 -400 0 0 {name=l178 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2620 -370 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -400 0 1 {name=l180 sig_type=std_logic lab=vss}
T {NR W=4 L=12
diode for R, inside the loop, as PC} 2690 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -400 0 0 {name=NR2
L=12
W=4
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
C {lab_pin.sym} 3020 -430 0 1 {name=l181 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2980 -400 0 0 {name=l182 sig_type=std_logic lab=nr}
C {lab_pin.sym} 3020 -370 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -400 0 1 {name=l184 sig_type=std_logic lab=vss}
T {NR2 W=4 L=12
sinks R from c1} 3090 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -400 0 0 {name=NQ
L=16
W=4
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
C {lab_pin.sym} 3420 -430 0 1 {name=l185 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3380 -400 0 0 {name=l186 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3420 -370 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -400 0 1 {name=l188 sig_type=std_logic lab=vss}
T {NQ W=4 L=16
diode for IQ / 4, quiet, sized for matching} 3490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=NQ2A
L=16
W=4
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
C {lab_pin.sym} 2620 -180 0 1 {name=l189 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2580 -150 0 0 {name=l190 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2620 -120 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -150 0 1 {name=l192 sig_type=std_logic lab=vss}
T {NQ2A W=4 L=16
sinks IQ / 4 from c2, unit 1 of 4} 2690 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=NQ2B
L=16
W=4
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
C {lab_pin.sym} 3020 -180 0 1 {name=l193 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2980 -150 0 0 {name=l194 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3020 -120 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -150 0 1 {name=l196 sig_type=std_logic lab=vss}
T {NQ2B W=4 L=16
unit 2 of 4} 3090 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -150 0 0 {name=NQ2C
L=16
W=4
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
C {lab_pin.sym} 3420 -180 0 1 {name=l197 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3380 -150 0 0 {name=l198 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3420 -120 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -150 0 1 {name=l200 sig_type=std_logic lab=vss}
T {NQ2C W=4 L=16
unit 3 of 4} 3490 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -150 0 0 {name=NQ2D
L=16
W=4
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
C {lab_pin.sym} 3820 -180 0 1 {name=l201 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3780 -150 0 0 {name=l202 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3820 -120 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 -150 0 1 {name=l204 sig_type=std_logic lab=vss}
T {NQ2D W=4 L=16
unit 4 of 4} 3890 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1A model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l205 sig_type=std_logic lab=c1}
C {lab_pin.sym} 0 1030 0 1 {name=l206 sig_type=std_logic lab=vss}
T {C1A 24 x 24 um
unit of C1, eight units give 9.3 pF} 70 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C2A model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l207 sig_type=std_logic lab=c2}
C {lab_pin.sym} 0 1230 0 1 {name=l208 sig_type=std_logic lab=vss}
T {C2A 24 x 24 um
unit of C2, matches C1} 70 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C1B model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l209 sig_type=std_logic lab=c1}
C {lab_pin.sym} 200 1030 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C2B model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l211 sig_type=std_logic lab=c2}
C {lab_pin.sym} 200 1230 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C1C model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l213 sig_type=std_logic lab=c1}
C {lab_pin.sym} 400 1030 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C2C model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l215 sig_type=std_logic lab=c2}
C {lab_pin.sym} 400 1230 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C1D model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l217 sig_type=std_logic lab=c1}
C {lab_pin.sym} 600 1030 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C2D model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l219 sig_type=std_logic lab=c2}
C {lab_pin.sym} 600 1230 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C1E model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l221 sig_type=std_logic lab=c1}
C {lab_pin.sym} 800 1030 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C2E model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l223 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 1230 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=C1F model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l225 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1000 1030 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C2F model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l227 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1000 1230 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C1G model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l229 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1200 1030 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C2G model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l231 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1200 1230 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C1H model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 1 {name=l233 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1400 1030 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C2H model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=l235 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1400 1230 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CDB model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l237 sig_type=std_logic lab=db}
C {lab_pin.sym} 1800 1030 0 1 {name=l238 sig_type=std_logic lab=vss}
T {CDB 12 x 12 um
compensates the MT1 loop to 60 degrees} 1870 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=CDF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l239 sig_type=std_logic lab=df}
C {lab_pin.sym} 1800 1230 0 1 {name=l240 sig_type=std_logic lab=vss}
T {CDF 12 x 12 um
compensates the MT3 loop as CDB} 1870 1180 0 0 0.2 0.2 {}
