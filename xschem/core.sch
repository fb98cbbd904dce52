v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Log-domain biquad core} 0 -1400 0 0 0.5 0.5 {}
T {Gate-domain log-domain lowpass on nfet_01v8_lvt in weak inversion.
w0 = Ifc / (n UT C) and Q = Ifc / IQ. Sinks I_B + i_out at out.
Translinear drains that set a ratio sit near 0.33 V, because the lvt
devices carry 13% more current at 0.9 V than at 0.35 V.} 0 -1340 0 0 0.25 0.25 {}
C {iopin.sym} 40 -1140 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1100 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1060 0 0 {name=p3 lab=in}
C {ipin.sym} 40 -1020 0 0 {name=p4 lab=ifc}
C {ipin.sym} 40 -980 0 0 {name=p5 lab=iq}
C {opin.sym} 40 -940 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -900 0 0 {name=MIC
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -870 0 1 {name=l3 sig_type=std_logic lab=vl}
C {lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MIC W=2 L=4
upper input diode, sets the cascode gates} 90 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -700 0 0 {name=MIN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l5 sig_type=std_logic lab=vl}
C {lab_pin.sym} -20 -700 0 0 {name=l6 sig_type=std_logic lab=vl}
C {lab_pin.sym} 20 -670 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MIN W=2 L=4
lower input diode, unit of the translinear set} 90 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -900 0 0 {name=MOC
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -930 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -900 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -870 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 -900 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MOC W=2 L=4
reader cascode, holds x at the level of vl} 490 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -700 0 0 {name=MOUT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 -700 0 0 {name=l14 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 -670 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -700 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MOUT W=2 L=4
output reader, matches MIN} 490 -720 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 -400 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -370 0 1 {name=l19 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MKA W=0.5 L=1
cascode of MA, small to load in lightly} 90 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MA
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
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=vl}
C {lab_pin.sym} 20 -170 0 1 {name=l23 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MA W=8 L=4
translinear, reads vl, drain held at 0.33 V} 90 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MB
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
C {lab_pin.sym} 420 -230 0 1 {name=l25 sig_type=std_logic lab=db}
C {lab_pin.sym} 380 -200 0 0 {name=l26 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 -170 0 1 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MB W=8 L=4
translinear, forced to Ifc by MT1} 490 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=MKC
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
C {lab_pin.sym} 820 -430 0 1 {name=l29 sig_type=std_logic lab=pc}
C {lab_pin.sym} 780 -400 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 -370 0 1 {name=l31 sig_type=std_logic lab=dc}
C {lab_pin.sym} 820 -400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MKC W=0.5 L=1
cascode of MC, as MKA} 890 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MC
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
C {lab_pin.sym} 820 -230 0 1 {name=l33 sig_type=std_logic lab=dc}
C {lab_pin.sym} 780 -200 0 0 {name=l34 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 -170 0 1 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MC W=8 L=4
translinear, reads c2, drain held at 0.33 V} 890 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MT1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l37 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 0 0 0 {name=l38 sig_type=std_logic lab=db}
C {lab_pin.sym} 420 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MT1 W=4 L=1
tail of group 1, short for a fast loop} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MKE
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
C {lab_pin.sym} 1220 -430 0 1 {name=l41 sig_type=std_logic lab=pe}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 -370 0 1 {name=l43 sig_type=std_logic lab=de}
C {lab_pin.sym} 1220 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MKE W=1 L=1
cascode of ME, twice MKA for 12 nA} 1290 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=ME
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
C {lab_pin.sym} 1220 -230 0 1 {name=l45 sig_type=std_logic lab=de}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1220 -170 0 1 {name=l47 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {ME W=8 L=4
translinear, reads c1, drain held at 0.33 V} 1290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MF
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
C {lab_pin.sym} 1620 -230 0 1 {name=l49 sig_type=std_logic lab=df}
C {lab_pin.sym} 1580 -200 0 0 {name=l50 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1620 -170 0 1 {name=l51 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1620 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MF W=8 L=4
translinear, forced to Ifc by MT3} 1690 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MT3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l53 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1580 0 0 0 {name=l54 sig_type=std_logic lab=df}
C {lab_pin.sym} 1620 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MT3 W=4 L=1
tail of group 3, as MT1} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -900 0 0 {name=PFC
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
C {lab_pin.sym} 2620 -930 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -900 0 0 {name=l58 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 2620 -870 0 1 {name=l59 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 2620 -900 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {PFC W=2 L=4
Ifc diode, the trim array sinks Ifc here} 2690 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -900 0 0 {name=PB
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
C {lab_pin.sym} 3020 -930 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -900 0 0 {name=l62 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3020 -870 0 1 {name=l63 sig_type=std_logic lab=db}
C {lab_pin.sym} 3020 -900 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {PB W=2 L=4
sources Ifc into db} 3090 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -900 0 0 {name=PF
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
C {lab_pin.sym} 3420 -930 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -900 0 0 {name=l66 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 3420 -870 0 1 {name=l67 sig_type=std_logic lab=df}
C {lab_pin.sym} 3420 -900 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {PF W=2 L=4
sources Ifc into df} 3490 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -900 0 0 {name=PA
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
C {lab_pin.sym} 3820 -930 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -900 0 0 {name=l70 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3820 -870 0 1 {name=l71 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3820 -900 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {PA W=2 L=4
diode for the MA current P} 3890 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -700 0 0 {name=PA2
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
C {lab_pin.sym} 2620 -730 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -700 0 0 {name=l74 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2620 -670 0 1 {name=l75 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2620 -700 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {PA2 W=2 L=4
sources P into c1} 2690 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=PC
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
C {lab_pin.sym} 3020 -730 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -700 0 0 {name=l78 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3020 -670 0 1 {name=l79 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3020 -700 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {PC W=2 L=4
diode for the MC current R} 3090 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -700 0 0 {name=PC2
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
C {lab_pin.sym} 3420 -730 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -700 0 0 {name=l82 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3420 -670 0 1 {name=l83 sig_type=std_logic lab=nr}
C {lab_pin.sym} 3420 -700 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {PC2 W=2 L=4
passes R to the nfet mirror} 3490 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -700 0 0 {name=PE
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
C {lab_pin.sym} 3820 -730 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -700 0 0 {name=l86 sig_type=std_logic lab=pe}
C {lab_pin.sym} 3820 -670 0 1 {name=l87 sig_type=std_logic lab=pe}
C {lab_pin.sym} 3820 -700 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {PE W=2 L=4
diode for the ME current} 3890 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=PE2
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
C {lab_pin.sym} 2620 -530 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -500 0 0 {name=l90 sig_type=std_logic lab=pe}
C {lab_pin.sym} 2620 -470 0 1 {name=l91 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2620 -500 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {PE2 W=2 L=4
sources the ME current into c2} 2690 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=PQA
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
C {lab_pin.sym} 3020 -530 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -500 0 0 {name=l94 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3020 -470 0 1 {name=l95 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3020 -500 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {PQA W=2 L=4
IQ diode unit 1 of 4, the trim array sinks IQ here} 3090 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=PQB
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
C {lab_pin.sym} 3420 -530 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -500 0 0 {name=l98 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3420 -470 0 1 {name=l99 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3420 -500 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {PQB W=2 L=4
IQ diode unit 2 of 4} 3490 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -500 0 0 {name=PQC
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
C {lab_pin.sym} 3820 -530 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -500 0 0 {name=l102 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3820 -470 0 1 {name=l103 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3820 -500 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {PQC W=2 L=4
IQ diode unit 3 of 4} 3890 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=PQD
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
C {lab_pin.sym} 2620 -330 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l106 sig_type=std_logic lab=iq}
C {lab_pin.sym} 2620 -270 0 1 {name=l107 sig_type=std_logic lab=iq}
C {lab_pin.sym} 2620 -300 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {PQD W=2 L=4
IQ diode unit 4 of 4} 2690 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=PQ2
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
C {lab_pin.sym} 3020 -330 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=l110 sig_type=std_logic lab=iq}
C {lab_pin.sym} 3020 -270 0 1 {name=l111 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3020 -300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {PQ2 W=2 L=4
passes IQ / 4 to NQ, saves 9 nA} 3090 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=NR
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 1 {name=l113 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2580 0 0 0 {name=l114 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2620 30 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l116 sig_type=std_logic lab=vss}
T {NR W=2 L=4
diode for R, VDS equals c1} 2690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=NR2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l117 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2980 0 0 0 {name=l118 sig_type=std_logic lab=nr}
C {lab_pin.sym} 3020 30 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l120 sig_type=std_logic lab=vss}
T {NR2 W=2 L=4
sinks R from c1} 3090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=NQ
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3420 -30 0 1 {name=l121 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3380 0 0 0 {name=l122 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3420 30 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 0 0 1 {name=l124 sig_type=std_logic lab=vss}
T {NQ W=2 L=4
diode for IQ / 4, VDS equals c2} 3490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 0 0 0 {name=NQ2A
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3820 -30 0 1 {name=l125 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3780 0 0 0 {name=l126 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3820 30 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 0 0 1 {name=l128 sig_type=std_logic lab=vss}
T {NQ2A W=2 L=4
sinks IQ / 4 from c2, unit 1 of 4} 3890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=NQ2B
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 1 {name=l129 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2580 200 0 0 {name=l130 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2620 230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {NQ2B W=2 L=4
unit 2 of 4} 2690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=NQ2C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 1 {name=l133 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2980 200 0 0 {name=l134 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3020 230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {NQ2C W=2 L=4
unit 3 of 4} 3090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 200 0 0 {name=NQ2D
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3420 170 0 1 {name=l137 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3380 200 0 0 {name=l138 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3420 230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {NQ2D W=2 L=4
unit 4 of 4} 3490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1A model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l141 sig_type=std_logic lab=c1}
C {lab_pin.sym} 0 430 0 1 {name=l142 sig_type=std_logic lab=vss}
T {C1A 24 x 24 um
unit of C1, eight 24 um units give 9.3 pF
and fc of 4.3 kHz at Ifc 8.5 nA} 70 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2A model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l143 sig_type=std_logic lab=c2}
C {lab_pin.sym} 0 630 0 1 {name=l144 sig_type=std_logic lab=vss}
T {C2A 24 x 24 um
unit of C2, matches C1} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1B model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l145 sig_type=std_logic lab=c1}
C {lab_pin.sym} 200 430 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C2B model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l147 sig_type=std_logic lab=c2}
C {lab_pin.sym} 200 630 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C1C model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l149 sig_type=std_logic lab=c1}
C {lab_pin.sym} 400 430 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C2C model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l151 sig_type=std_logic lab=c2}
C {lab_pin.sym} 400 630 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C1D model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l153 sig_type=std_logic lab=c1}
C {lab_pin.sym} 600 430 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C2D model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l155 sig_type=std_logic lab=c2}
C {lab_pin.sym} 600 630 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1E model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l157 sig_type=std_logic lab=c1}
C {lab_pin.sym} 800 430 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C2E model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l159 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 630 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C1F model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l161 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1000 430 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C2F model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l163 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1000 630 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C1G model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l165 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1200 430 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2G model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l167 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1200 630 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C1H model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l169 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1400 430 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C2H model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l171 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1400 630 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CDB model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l173 sig_type=std_logic lab=db}
C {lab_pin.sym} 1800 430 0 1 {name=l174 sig_type=std_logic lab=vss}
T {CDB 8 x 8 um
compensates the MT1 loop to 67 degrees
at tt, UGF 210 kHz} 1870 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CDF model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l175 sig_type=std_logic lab=df}
C {lab_pin.sym} 1800 630 0 1 {name=l176 sig_type=std_logic lab=vss}
T {CDF 8 x 8 um
compensates the MT3 loop to 70 degrees
at tt, UGF 190 kHz} 1870 580 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=Cwvl m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 870 0 1 {name=l177 sig_type=std_logic lab=vl}
C {lab_pin.sym} 0 930 0 1 {name=l178 sig_type=std_logic lab=vss}
T {wire load, 20 um} 50 880 0 0 0.2 0.2 {}
C {capa.sym} 200 900 0 0 {name=Cwin m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 870 0 1 {name=l179 sig_type=std_logic lab=in}
C {lab_pin.sym} 200 930 0 1 {name=l180 sig_type=std_logic lab=vss}
T {wire load, 40 um to the cascode gates} 250 880 0 0 0.2 0.2 {}
C {capa.sym} 400 900 0 0 {name=Cwx m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 870 0 1 {name=l181 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 930 0 1 {name=l182 sig_type=std_logic lab=vss}
T {wire load, 10 um} 450 880 0 0 0.2 0.2 {}
C {capa.sym} 600 900 0 0 {name=Cws1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 870 0 1 {name=l183 sig_type=std_logic lab=s1}
C {lab_pin.sym} 600 930 0 1 {name=l184 sig_type=std_logic lab=vss}
T {wire load, 30 um in the common-centroid group} 650 880 0 0 0.2 0.2 {}
C {capa.sym} 800 900 0 0 {name=Cws3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 870 0 1 {name=l185 sig_type=std_logic lab=s3}
C {lab_pin.sym} 800 930 0 1 {name=l186 sig_type=std_logic lab=vss}
T {wire load, 30 um} 850 880 0 0 0.2 0.2 {}
C {capa.sym} 1000 900 0 0 {name=Cwdb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 870 0 1 {name=l187 sig_type=std_logic lab=db}
C {lab_pin.sym} 1000 930 0 1 {name=l188 sig_type=std_logic lab=vss}
T {wire load, 30 um} 1050 880 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cwdf m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1070 0 1 {name=l189 sig_type=std_logic lab=df}
C {lab_pin.sym} 0 1130 0 1 {name=l190 sig_type=std_logic lab=vss}
T {wire load, 30 um} 50 1080 0 0 0.2 0.2 {}
C {capa.sym} 200 1100 0 0 {name=Cwda m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1070 0 1 {name=l191 sig_type=std_logic lab=da}
C {lab_pin.sym} 200 1130 0 1 {name=l192 sig_type=std_logic lab=vss}
T {wire load, 10 um} 250 1080 0 0 0.2 0.2 {}
C {capa.sym} 400 1100 0 0 {name=Cwdc m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1070 0 1 {name=l193 sig_type=std_logic lab=dc}
C {lab_pin.sym} 400 1130 0 1 {name=l194 sig_type=std_logic lab=vss}
T {wire load, 10 um} 450 1080 0 0 0.2 0.2 {}
C {capa.sym} 600 1100 0 0 {name=Cwde m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1070 0 1 {name=l195 sig_type=std_logic lab=de}
C {lab_pin.sym} 600 1130 0 1 {name=l196 sig_type=std_logic lab=vss}
T {wire load, 10 um} 650 1080 0 0 0.2 0.2 {}
C {capa.sym} 800 1100 0 0 {name=Cwpa m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1070 0 1 {name=l197 sig_type=std_logic lab=pa}
C {lab_pin.sym} 800 1130 0 1 {name=l198 sig_type=std_logic lab=vss}
T {wire load, 40 um to the pfet row} 850 1080 0 0 0.2 0.2 {}
C {capa.sym} 1000 1100 0 0 {name=Cwpc m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1070 0 1 {name=l199 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1000 1130 0 1 {name=l200 sig_type=std_logic lab=vss}
T {wire load, 40 um} 1050 1080 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Cwpe m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1270 0 1 {name=l201 sig_type=std_logic lab=pe}
C {lab_pin.sym} 0 1330 0 1 {name=l202 sig_type=std_logic lab=vss}
T {wire load, 40 um} 50 1280 0 0 0.2 0.2 {}
C {capa.sym} 200 1300 0 0 {name=Cwnr m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1270 0 1 {name=l203 sig_type=std_logic lab=nr}
C {lab_pin.sym} 200 1330 0 1 {name=l204 sig_type=std_logic lab=vss}
T {wire load, 30 um} 250 1280 0 0 0.2 0.2 {}
C {capa.sym} 400 1300 0 0 {name=Cwnq m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1270 0 1 {name=l205 sig_type=std_logic lab=nq}
C {lab_pin.sym} 400 1330 0 1 {name=l206 sig_type=std_logic lab=vss}
T {wire load, 40 um} 450 1280 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=Cwc1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1270 0 1 {name=l207 sig_type=std_logic lab=c1}
C {lab_pin.sym} 600 1330 0 1 {name=l208 sig_type=std_logic lab=vss}
T {wire load, 80 um to the MIM array} 650 1280 0 0 0.2 0.2 {}
C {capa.sym} 800 1300 0 0 {name=Cwc2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1270 0 1 {name=l209 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 1330 0 1 {name=l210 sig_type=std_logic lab=vss}
T {wire load, 80 um to the MIM array} 850 1280 0 0 0.2 0.2 {}
