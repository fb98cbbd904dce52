v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel current reference} 0 -1260 0 0 0.5 0.5 {}
T {Weak-inversion beta multiplier, K = 8, Iref = UT ln(K) / R.
Outputs source about 8 nA each at tt, 1.8 V, 27 C.} 0 -1200 0 0 0.25 0.25 {}
C {iopin.sym} 40 -1080 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1040 0 0 {name=p2 lab=vss}
C {opin.sym} 40 -1000 0 0 {name=p3 lab=iref}
C {opin.sym} 40 -960 0 0 {name=p4 lab=ibin}
C {opin.sym} 40 -920 0 0 {name=p5 lab=ibout}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MP1A
L=20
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
C {lab_pin.sym} 220 -770 0 1 {name=l89 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 180 -800 0 0 {name=l90 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -830 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {Mirror, 4 nA in four 4 um units. 320 um2 holds its share
of the fc spread to 0.3%. Units keep W = 4, because the kit's bin
for 7 um and wider moves the current 10% per volt of drain voltage.
Twice the outputs' length sets the 2x ratio.} 260 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP1B
L=20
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
C {lab_pin.sym} 220 630 0 1 {name=l93 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 180 600 0 0 {name=l94 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 570 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=MP1C
L=20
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
C {lab_pin.sym} 580 630 0 1 {name=l97 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 540 600 0 0 {name=l98 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 570 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 600 0 0 {name=MP1D
L=20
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
C {lab_pin.sym} 940 630 0 1 {name=l101 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 900 600 0 0 {name=l102 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 940 570 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 600 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -800 0 0 {name=MP2A
L=20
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
C {lab_pin.sym} 640 -770 0 1 {name=l105 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 600 -800 0 0 {name=l106 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 640 -830 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -800 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {Diode of the pfet mirror, four units as MP1.} 680 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MP2B
L=20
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
C {lab_pin.sym} 1420 630 0 1 {name=l109 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 1380 600 0 0 {name=l110 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 570 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=MP2C
L=20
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
C {lab_pin.sym} 1780 630 0 1 {name=l113 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 1740 600 0 0 {name=l114 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1780 570 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 600 0 0 {name=MP2D
L=20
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
C {lab_pin.sym} 2140 630 0 1 {name=l117 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 2100 600 0 0 {name=l118 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2140 570 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -800 0 0 {name=MIREFA
L=10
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
C {lab_pin.sym} 1060 -770 0 1 {name=l121 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 1020 -800 0 0 {name=l122 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 -830 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -800 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {Output to trim, 8 nA in four units. Half the unit length
gives 2x. Iref sets fc directly, so 160 um2 for 0.7% of fc.} 1100 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MIREFB
L=10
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
C {lab_pin.sym} 220 930 0 1 {name=l125 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 180 900 0 0 {name=l126 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 870 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 900 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 900 0 0 {name=MIREFC
L=10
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
C {lab_pin.sym} 580 930 0 1 {name=l129 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 540 900 0 0 {name=l130 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 870 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 900 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 900 0 0 {name=MIREFD
L=10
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
C {lab_pin.sym} 940 930 0 1 {name=l133 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 900 900 0 0 {name=l134 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 940 870 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 900 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -800 0 0 {name=MIBINA
L=10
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
C {lab_pin.sym} 1480 -770 0 1 {name=l137 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 1440 -800 0 0 {name=l138 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1480 -830 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -800 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {Output to inmirror, 8 nA in four units. Same as MIBOUT,
sigma of their difference about 1 %.} 1520 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MIBINB
L=10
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
C {lab_pin.sym} 1420 930 0 1 {name=l141 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 1380 900 0 0 {name=l142 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 870 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 900 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 900 0 0 {name=MIBINC
L=10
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
C {lab_pin.sym} 1780 930 0 1 {name=l145 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 1740 900 0 0 {name=l146 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1780 870 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 900 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 900 0 0 {name=MIBIND
L=10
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
C {lab_pin.sym} 2140 930 0 1 {name=l149 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 2100 900 0 0 {name=l150 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2140 870 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 900 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -800 0 0 {name=MIBOUTA
L=10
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
C {lab_pin.sym} 1900 -770 0 1 {name=l153 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 1860 -800 0 0 {name=l154 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1900 -830 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -800 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {Output to outmirror, 8 nA in four units. Same as MIBIN.} 1940 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=MIBOUTB
L=10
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
C {lab_pin.sym} 2620 930 0 1 {name=l157 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 2580 900 0 0 {name=l158 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2620 870 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 900 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2960 900 0 0 {name=MIBOUTC
L=10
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
C {lab_pin.sym} 2980 930 0 1 {name=l161 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 2940 900 0 0 {name=l162 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2980 870 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 900 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3320 900 0 0 {name=MIBOUTD
L=10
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
C {lab_pin.sym} 3340 930 0 1 {name=l165 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 3300 900 0 0 {name=l166 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3340 870 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 900 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MN1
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
C {lab_pin.sym} 220 -530 0 1 {name=l21 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 180 -500 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 -470 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -500 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Diode unit, 4 nA in deep weak inversion, 64 um2 for matching.} 260 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -500 0 0 {name=MN2A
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
C {lab_pin.sym} 640 -530 0 1 {name=l25 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 600 -500 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 640 -470 0 1 {name=l27 sig_type=std_logic lab=nres}
C {lab_pin.sym} 640 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
T {One of eight units equal to MN1
(K = 8). Separate instances keep
the ratio and the mismatch draws true.} 680 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -500 0 0 {name=MN2B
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
C {lab_pin.sym} 1060 -530 0 1 {name=l29 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1020 -500 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1060 -470 0 1 {name=l31 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1060 -500 0 1 {name=l32 sig_type=std_logic lab=vss}
T {One of eight units equal to MN1
(K = 8). Separate instances keep
the ratio and the mismatch draws true.} 1100 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -500 0 0 {name=MN2C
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
C {lab_pin.sym} 1480 -530 0 1 {name=l33 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1440 -500 0 0 {name=l34 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1480 -470 0 1 {name=l35 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1480 -500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {One of eight units equal to MN1
(K = 8). Separate instances keep
the ratio and the mismatch draws true.} 1520 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -500 0 0 {name=MN2D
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
C {lab_pin.sym} 1900 -530 0 1 {name=l37 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1860 -500 0 0 {name=l38 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1900 -470 0 1 {name=l39 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1900 -500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {One of eight units equal to MN1
(K = 8). Separate instances keep
the ratio and the mismatch draws true.} 1940 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 0 {name=MN2E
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
C {lab_pin.sym} 640 -270 0 1 {name=l41 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 600 -240 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 640 -210 0 1 {name=l43 sig_type=std_logic lab=nres}
C {lab_pin.sym} 640 -240 0 1 {name=l44 sig_type=std_logic lab=vss}
T {One of eight units equal to MN1
(K = 8). Separate instances keep
the ratio and the mismatch draws true.} 680 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -240 0 0 {name=MN2F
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
C {lab_pin.sym} 1060 -270 0 1 {name=l45 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1020 -240 0 0 {name=l46 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1060 -210 0 1 {name=l47 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1060 -240 0 1 {name=l48 sig_type=std_logic lab=vss}
T {One of eight units equal to MN1
(K = 8). Separate instances keep
the ratio and the mismatch draws true.} 1100 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -240 0 0 {name=MN2G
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
C {lab_pin.sym} 1480 -270 0 1 {name=l49 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1440 -240 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1480 -210 0 1 {name=l51 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1480 -240 0 1 {name=l52 sig_type=std_logic lab=vss}
T {One of eight units equal to MN1
(K = 8). Separate instances keep
the ratio and the mismatch draws true.} 1520 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -240 0 0 {name=MN2H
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
C {lab_pin.sym} 1900 -270 0 1 {name=l53 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1860 -240 0 0 {name=l54 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1900 -210 0 1 {name=l55 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1900 -240 0 1 {name=l56 sig_type=std_logic lab=vss}
T {One of eight units equal to MN1
(K = 8). Separate instances keep
the ratio and the mismatch draws true.} 1940 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -100 0 0 {name=RX
W=0.35
L=882
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l57 sig_type=std_logic lab=nres}
C {lab_pin.sym} 200 -70 0 1 {name=l58 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 180 -100 0 0 {name=l59 sig_type=std_logic lab=vss}
T {6.50 MOhm of xhigh poly, tc1 -2.47e-3/K.} 260 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=RH
W=0.35
L=9776
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l60 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 200 130 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l62 sig_type=std_logic lab=vss}
T {9.74 MOhm of high poly, 1.5 times RX, tc1 +0.51e-3/K.
The string reads 16.2 MOhm and -0.66e-3/K.
64.7 mV across it sets 4 nA a branch. The cascodes take
away what MN2 and the pfet units gained from drain voltage,
so RX and RH are 3.7% shorter than without them.} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MSENSE
L=20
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
C {lab_pin.sym} 1060 30 0 1 {name=l63 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 0 0 0 {name=l64 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 -30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {Lifts kick to vdd once the reference runs.
W = 2, since W = 0.42 falls in an ss model bin
that ngspice's model check refuses.} 1100 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MLEAK
L=0.15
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
C {lab_pin.sym} 1480 -30 0 1 {name=l67 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1440 0 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 30 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l70 sig_type=std_logic lab=vss}
T {Off nfet. Its leakage holds kick low while
the reference is off, 25 pA at ff, 70 C.} 1520 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=MSTART
L=0.5
W=1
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
C {lab_pin.sym} 1900 30 0 1 {name=l71 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 1860 0 0 0 {name=l72 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1900 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {Injects into ncascode while kick is low.
L = 0.5 keeps its off current under 20 fA.} 1940 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=MHOLD
L=2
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
C {lab_pin.sym} 1480 230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 260 0 0 {name=l76 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1480 290 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l78 sig_type=std_logic lab=vss}
T {Gate capacitor, about 35 fF. Holds kick low
while the supply ramps.} 1520 210 0 0 0.15 0.15 {}
C {capa.sym} 2400 -500 0 0 {name=Cwpgate
m=1
value=12f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2400 -530 0 1 {name=l79 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2400 -470 0 1 {name=l80 sig_type=std_logic lab=vss}
T {wire load on pgate} 2420 -460 0 0 0.15 0.15 {}
C {capa.sym} 2600 -500 0 0 {name=Cwngate
m=1
value=10f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2600 -530 0 1 {name=l81 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2600 -470 0 1 {name=l82 sig_type=std_logic lab=vss}
T {wire load on ngate} 2620 -460 0 0 0.15 0.15 {}
C {capa.sym} 2800 -500 0 0 {name=Cwnres
m=1
value=6f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2800 -530 0 1 {name=l83 sig_type=std_logic lab=nres}
C {lab_pin.sym} 2800 -470 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire load on nres} 2820 -460 0 0 0.15 0.15 {}
C {capa.sym} 3000 -500 0 0 {name=Cwnmid
m=1
value=4f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3000 -530 0 1 {name=l85 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 3000 -470 0 1 {name=l86 sig_type=std_logic lab=vss}
T {wire load on nmid} 3020 -460 0 0 0.15 0.15 {}
C {capa.sym} 3200 -500 0 0 {name=Cwkick
m=1
value=4f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3200 -530 0 1 {name=l87 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3200 -470 0 1 {name=l88 sig_type=std_logic lab=vss}
T {wire load on kick} 3220 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -240 0 0 {name=MKN1
L=4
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
C {lab_pin.sym} 2420 -270 0 1 {name=l169 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2380 -240 0 0 {name=l170 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2420 -210 0 1 {name=l171 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2420 -240 0 1 {name=l172 sig_type=std_logic lab=vss}
T {Cascode diode over MN1. It sets the level
that holds MN2's drain at MN1's, since the kit's nfet
carries about 10% more current per volt of drain voltage
in weak inversion, whatever its length. lvt keeps
MKN2 0.26 V of VDS at ss, 1.62 V, 0 C.} 2460 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 20 0 0 {name=MKN2
L=4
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
C {lab_pin.sym} 2420 -10 0 1 {name=l173 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2380 20 0 0 {name=l174 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2420 50 0 1 {name=l175 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 2420 20 0 1 {name=l176 sig_type=std_logic lab=vss}
T {Cascode of MN2, equal to MKN1, so that
the drain of MN2 stays at ngate while pgate
follows vdd.} 2460 -30 0 0 0.15 0.15 {}
C {capa.sym} 3400 -500 0 0 {name=Cwncascode
m=1
value=4f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3400 -530 0 1 {name=l177 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 3400 -470 0 1 {name=l178 sig_type=std_logic lab=vss}
T {wire load on ncascode} 3420 -460 0 0 0.15 0.15 {}
C {capa.sym} 3600 -500 0 0 {name=Cwndrain
m=1
value=6f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3600 -530 0 1 {name=l179 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 3600 -470 0 1 {name=l180 sig_type=std_logic lab=vss}
T {wire load on ndrain} 3620 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -650 0 0 {name=MKP1A
L=0.5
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
C {lab_pin.sym} 220 -680 0 1 {name=l200 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 180 -650 0 0 {name=l201 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -620 0 1 {name=l202 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 220 -650 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=MKP1B
L=0.5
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
C {lab_pin.sym} 220 720 0 1 {name=l204 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 180 750 0 0 {name=l205 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 780 0 1 {name=l206 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 220 750 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 750 0 0 {name=MKP1C
L=0.5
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
C {lab_pin.sym} 580 720 0 1 {name=l208 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 540 750 0 0 {name=l209 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 780 0 1 {name=l210 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 580 750 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 750 0 0 {name=MKP1D
L=0.5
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
C {lab_pin.sym} 940 720 0 1 {name=l212 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 900 750 0 0 {name=l213 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 940 780 0 1 {name=l214 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 940 750 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -650 0 0 {name=MKP2A
L=0.5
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
C {lab_pin.sym} 640 -680 0 1 {name=l216 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 600 -650 0 0 {name=l217 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 640 -620 0 1 {name=l218 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 640 -650 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 750 0 0 {name=MKP2B
L=0.5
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
C {lab_pin.sym} 1420 720 0 1 {name=l220 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 1380 750 0 0 {name=l221 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 780 0 1 {name=l222 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 750 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 750 0 0 {name=MKP2C
L=0.5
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
C {lab_pin.sym} 1780 720 0 1 {name=l224 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 1740 750 0 0 {name=l225 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1780 780 0 1 {name=l226 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1780 750 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 750 0 0 {name=MKP2D
L=0.5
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
C {lab_pin.sym} 2140 720 0 1 {name=l228 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 2100 750 0 0 {name=l229 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2140 780 0 1 {name=l230 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2140 750 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -650 0 0 {name=MKIREFA
L=0.5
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
C {lab_pin.sym} 1060 -680 0 1 {name=l232 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 1020 -650 0 0 {name=l233 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 -620 0 1 {name=l234 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 -650 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1050 0 0 {name=MKIREFB
L=0.5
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
C {lab_pin.sym} 220 1020 0 1 {name=l236 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 180 1050 0 0 {name=l237 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 1080 0 1 {name=l238 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 1050 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 1050 0 0 {name=MKIREFC
L=0.5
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
C {lab_pin.sym} 580 1020 0 1 {name=l240 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 540 1050 0 0 {name=l241 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 1080 0 1 {name=l242 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 1050 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 1050 0 0 {name=MKIREFD
L=0.5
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
C {lab_pin.sym} 940 1020 0 1 {name=l244 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 900 1050 0 0 {name=l245 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 940 1080 0 1 {name=l246 sig_type=std_logic lab=iref}
C {lab_pin.sym} 940 1050 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -650 0 0 {name=MKIBINA
L=0.5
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
C {lab_pin.sym} 1480 -680 0 1 {name=l248 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 1440 -650 0 0 {name=l249 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1480 -620 0 1 {name=l250 sig_type=std_logic lab=ibin}
C {lab_pin.sym} 1480 -650 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1050 0 0 {name=MKIBINB
L=0.5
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
C {lab_pin.sym} 1420 1020 0 1 {name=l252 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 1380 1050 0 0 {name=l253 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 1080 0 1 {name=l254 sig_type=std_logic lab=ibin}
C {lab_pin.sym} 1420 1050 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1050 0 0 {name=MKIBINC
L=0.5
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
C {lab_pin.sym} 1780 1020 0 1 {name=l256 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 1740 1050 0 0 {name=l257 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1780 1080 0 1 {name=l258 sig_type=std_logic lab=ibin}
C {lab_pin.sym} 1780 1050 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1050 0 0 {name=MKIBIND
L=0.5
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
C {lab_pin.sym} 2140 1020 0 1 {name=l260 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 2100 1050 0 0 {name=l261 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2140 1080 0 1 {name=l262 sig_type=std_logic lab=ibin}
C {lab_pin.sym} 2140 1050 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -650 0 0 {name=MKIBOUTA
L=0.5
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
C {lab_pin.sym} 1900 -680 0 1 {name=l264 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 1860 -650 0 0 {name=l265 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1900 -620 0 1 {name=l266 sig_type=std_logic lab=ibout}
C {lab_pin.sym} 1900 -650 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1050 0 0 {name=MKIBOUTB
L=0.5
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
C {lab_pin.sym} 2620 1020 0 1 {name=l268 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 2580 1050 0 0 {name=l269 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2620 1080 0 1 {name=l270 sig_type=std_logic lab=ibout}
C {lab_pin.sym} 2620 1050 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1050 0 0 {name=MKIBOUTC
L=0.5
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
C {lab_pin.sym} 2980 1020 0 1 {name=l272 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 2940 1050 0 0 {name=l273 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2980 1080 0 1 {name=l274 sig_type=std_logic lab=ibout}
C {lab_pin.sym} 2980 1050 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3320 1050 0 0 {name=MKIBOUTD
L=0.5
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
C {lab_pin.sym} 3340 1020 0 1 {name=l276 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 3300 1050 0 0 {name=l277 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3340 1080 0 1 {name=l278 sig_type=std_logic lab=ibout}
C {lab_pin.sym} 3340 1050 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {capa.sym} 3800 -500 0 0 {name=Cwmirror_drain
m=1
value=6f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3800 -530 0 1 {name=l300 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 3800 -470 0 1 {name=l301 sig_type=std_logic lab=vss}
T {wire load on mirror_drain} 3820 -460 0 0 0.15 0.15 {}
C {capa.sym} 4000 -500 0 0 {name=Cwdiode_drain
m=1
value=6f
footprint=1206
device="wire load"}
C {lab_pin.sym} 4000 -530 0 1 {name=l302 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 4000 -470 0 1 {name=l303 sig_type=std_logic lab=vss}
T {wire load on diode_drain} 4020 -460 0 0 0.15 0.15 {}
C {capa.sym} 4200 -500 0 0 {name=Cwiref_drain
m=1
value=6f
footprint=1206
device="wire load"}
C {lab_pin.sym} 4200 -530 0 1 {name=l304 sig_type=std_logic lab=iref_drain}
C {lab_pin.sym} 4200 -470 0 1 {name=l305 sig_type=std_logic lab=vss}
T {wire load on iref_drain} 4220 -460 0 0 0.15 0.15 {}
C {capa.sym} 4400 -500 0 0 {name=Cwibin_drain
m=1
value=6f
footprint=1206
device="wire load"}
C {lab_pin.sym} 4400 -530 0 1 {name=l306 sig_type=std_logic lab=ibin_drain}
C {lab_pin.sym} 4400 -470 0 1 {name=l307 sig_type=std_logic lab=vss}
T {wire load on ibin_drain} 4420 -460 0 0 0.15 0.15 {}
C {capa.sym} 4600 -500 0 0 {name=Cwibout_drain
m=1
value=6f
footprint=1206
device="wire load"}
C {lab_pin.sym} 4600 -530 0 1 {name=l308 sig_type=std_logic lab=ibout_drain}
C {lab_pin.sym} 4600 -470 0 1 {name=l309 sig_type=std_logic lab=vss}
T {wire load on ibout_drain} 4620 -460 0 0 0.15 0.15 {}
T {Short cascode on pgate under each pfet unit, 4 um by 0.5 um
as in the trim array. Its VSG is about 0.18 V below the unit's,
so the unit's VSD stays near 0.18 V whatever vdd does
(0.175 V least at ss, 1.62 V, 0 C). W = 4 keeps it out of the wide bin.} 260 -720 0 0 0.15 0.15 {}
T {Cascode of the diode unit, as MKP1.} 680 -700 0 0 0.15 0.15 {}
T {Output cascode, as MKP1. The unit keeps
0.156 V of VSD at ss, 1.62 V, 0 C.} 1100 -710 0 0 0.15 0.15 {}
T {Output cascode, as MKIREF.} 1520 -700 0 0 0.15 0.15 {}
T {Output cascode, as MKIREF.} 1940 -700 0 0 0.15 0.15 {}
