v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input mirror} 0 -1400 0 0 0.5 0.5 {}
T {A local loop holds iin still, so that the 0.5 pF beside the source
takes almost no signal current. MSENSE senses iin and drives the gate
of MPASS, a common-gate nfet that passes the current from the mirror
diode MPI down into iin. MKS and MNS sink I_B from iin, and MEXTRAA to
MEXTRAD sink about I_B/2 more, so that MPASS keeps at least 0.6 I_B
at the trough of a 90% tone. MBYPASSA to MBYPASSD feed that extra
current into the diode node, so that MPI carries I_B + i_in, and MOUT
copies it into the core. MKS takes its gate from ib, one lvt diode MKB
above MNB, so the sink has no state with zero current.} 0 -1340 0 0 0.25 0.25 {}
T {Overload clamp} 2400 -1400 0 0 0.5 0.5 {}
T {When more than the sinks take is pushed into iin, MPASS turns off
and nothing else would stop iin short of a drain junction above vdd.
MCLAMP then sinks the excess and holds iin 0.14 to 0.18 V inside vdd.
Its gate sits one MCLAMPDIODE drop below vdd. iin normally sits about
0.45 V above vss, where the clamp is off by more than 1 V.
MCLAMPSINK copies about I_B/8 from MNB for that diode, whose gate
also biases MSENSELOAD and MBYPASSA to MBYPASSD.} 2400 -1340 0 0 0.25 0.25 {}
C {iopin.sym} 40 -1140 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1100 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1060 0 0 {name=p3 lab=iin}
C {ipin.sym} 40 -1020 0 0 {name=p4 lab=ib}
C {opin.sym} 40 -980 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPI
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=diode}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=diode}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MPI W=4 L=2
mirror diode, fed through MPASS, small
since its gate swing draws signal current,
with the gate area of the output mirror's pair} 90 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MOUT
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -700 0 0 {name=l6 sig_type=std_logic lab=diode}
C {lab_pin.sym} 620 -670 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MOUT W=4 L=2
copy into the core, matches MPI, with L=2
so that it stays within 1.5% of MPI
over its drain voltage} 690 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MBYPASSA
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
C {lab_pin.sym} 1220 -730 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -700 0 0 {name=l10 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1220 -670 0 1 {name=l11 sig_type=std_logic lab=diode}
C {lab_pin.sym} 1220 -700 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MBYPASSA W=2 L=4
feeds one MEXTRA current into the diode
node, so that MPI does not carry it,
a copy of MCLAMPDIODE} 1290 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MBYPASSB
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
C {lab_pin.sym} 1820 -730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -700 0 0 {name=l14 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1820 -670 0 1 {name=l15 sig_type=std_logic lab=diode}
C {lab_pin.sym} 1820 -700 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MBYPASSB W=2 L=4
feeds one MEXTRA current into the diode
node, so that MPI does not carry it,
a copy of MCLAMPDIODE} 1890 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=MBYPASSC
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
C {lab_pin.sym} 2420 -730 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -700 0 0 {name=l18 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 2420 -670 0 1 {name=l19 sig_type=std_logic lab=diode}
C {lab_pin.sym} 2420 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MBYPASSC W=2 L=4
feeds one MEXTRA current into the diode
node, so that MPI does not carry it,
a copy of MCLAMPDIODE} 2490 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=MBYPASSD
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
C {lab_pin.sym} 3020 -730 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -700 0 0 {name=l22 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 3020 -670 0 1 {name=l23 sig_type=std_logic lab=diode}
C {lab_pin.sym} 3020 -700 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {MBYPASSD W=2 L=4
feeds one MEXTRA current into the diode
node, so that MPI does not carry it,
a copy of MCLAMPDIODE} 3090 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -700 0 0 {name=MSENSELOAD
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
C {lab_pin.sym} 3620 -730 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -700 0 0 {name=l26 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 3620 -670 0 1 {name=l27 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3620 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MSENSELOAD W=2 L=4
load of MSENSE, about I_B/8,
a copy of MCLAMPDIODE} 3690 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -700 0 0 {name=MCLAMPDIODE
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
C {lab_pin.sym} 4220 -730 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -700 0 0 {name=l30 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 4220 -670 0 1 {name=l31 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 4220 -700 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {MCLAMPDIODE W=2 L=4
first of four diode units at I_B / 8 each, so that
the bypass copies carry their noise one to one} 4290 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -700 0 0 {name=MCLAMP
L=0.5
W=64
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
C {lab_pin.sym} 4820 -730 0 1 {name=l33 sig_type=std_logic lab=iin}
C {lab_pin.sym} 4780 -700 0 0 {name=l34 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 4820 -670 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -700 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {MCLAMP W=64 L=0.5
clamp, 256 times the W/L of MCLAMPDIODE,
sinks 0.45 I_B with iin 0.14 to 0.18 V inside
vdd, short to keep its junction on iin small} 4890 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MPASS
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l37 sig_type=std_logic lab=diode}
C {lab_pin.sym} -20 -400 0 0 {name=l38 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 -370 0 1 {name=l39 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MPASS W=1 L=1
common gate from the diode node into iin,
small, since its gate swing reaches iin
through its gate capacitance} 90 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MSENSE
L=16
W=0.5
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
C {lab_pin.sym} 620 -430 0 1 {name=l41 sig_type=std_logic lab=drive}
C {lab_pin.sym} 580 -400 0 0 {name=l42 sig_type=std_logic lab=iin}
C {lab_pin.sym} 620 -370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MSENSE W=0.5 L=16
senses iin, at the current density of MNB,
so that iin sits near ib_low and MKS keeps
about 0.15 V across it} 690 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MKB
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
C {lab_pin.sym} 1220 -430 0 1 {name=l45 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 -370 0 1 {name=l47 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MKB W=1 L=1
upper ib diode, sets the cascode gate} 1290 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MKS
L=8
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
C {lab_pin.sym} 1820 -430 0 1 {name=l49 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1780 -400 0 0 {name=l50 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 -370 0 1 {name=l51 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1820 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MKS W=1 L=8
cascode of the sinks, gate on ib, a long
regular nfet, so that sink sits about
0.15 V under iin} 1890 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNB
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
C {lab_pin.sym} 20 -130 0 1 {name=l53 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} -20 -100 0 0 {name=l54 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 20 -70 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MNB W=2 L=8
I_B diode, long for matching} 90 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNS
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
C {lab_pin.sym} 620 -130 0 1 {name=l57 sig_type=std_logic lab=sink}
C {lab_pin.sym} 580 -100 0 0 {name=l58 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 620 -70 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {MNS W=2 L=8
sinks I_B from iin, matches MNB} 690 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MEXTRAA
L=16
W=0.5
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
C {lab_pin.sym} 1220 -130 0 1 {name=l61 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1180 -100 0 0 {name=l62 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 1220 -70 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l64 sig_type=std_logic lab=vss}
T {MEXTRAA W=0.5 L=16
extra sink of about I_B/8,
a copy of MCLAMPSINK} 1290 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MEXTRAB
L=16
W=0.5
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
C {lab_pin.sym} 1820 -130 0 1 {name=l65 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1780 -100 0 0 {name=l66 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 1820 -70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {MEXTRAB W=0.5 L=16
extra sink of about I_B/8,
a copy of MCLAMPSINK} 1890 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MEXTRAC
L=16
W=0.5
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
C {lab_pin.sym} 2420 -130 0 1 {name=l69 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2380 -100 0 0 {name=l70 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 2420 -70 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {MEXTRAC W=0.5 L=16
extra sink of about I_B/8,
a copy of MCLAMPSINK} 2490 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MEXTRAD
L=16
W=0.5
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
C {lab_pin.sym} 3020 -130 0 1 {name=l73 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2980 -100 0 0 {name=l74 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 3020 -70 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {MEXTRAD W=0.5 L=16
extra sink of about I_B/8,
a copy of MCLAMPSINK} 3090 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -100 0 0 {name=MCLAMPSINK
L=16
W=0.5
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
C {lab_pin.sym} 4220 -130 0 1 {name=l77 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 4180 -100 0 0 {name=l78 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 4220 -70 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -100 0 1 {name=l80 sig_type=std_logic lab=vss}
T {MCLAMPSINK W=0.5 L=16
first of four sinks for the clamp diode, I_B / 2 in all} 4290 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -100 0 0 {name=CDRIVE model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -130 0 1 {name=l81 sig_type=std_logic lab=drive}
C {lab_pin.sym} 4800 -70 0 1 {name=l82 sig_type=std_logic lab=vss}
T {CDRIVE 7 x 7 um
sets the loop's unity gain at 21 to 45 kHz,
with at least 52 degrees of margin even at
the 0.1 I_B trough, where the iin pole is lowest} 4870 -120 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=Cwiin m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 170 0 1 {name=l83 sig_type=std_logic lab=iin}
C {lab_pin.sym} 0 230 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire load, 20 um} 50 180 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=Cwib m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 170 0 1 {name=l85 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 230 0 1 {name=l86 sig_type=std_logic lab=vss}
T {wire load, 10 um} 350 180 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=Cwout m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 170 0 1 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 230 0 1 {name=l88 sig_type=std_logic lab=vss}
T {wire load, 20 um} 650 180 0 0 0.2 0.2 {}
C {capa.sym} 900 200 0 0 {name=Cwsink m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 170 0 1 {name=l89 sig_type=std_logic lab=sink}
C {lab_pin.sym} 900 230 0 1 {name=l90 sig_type=std_logic lab=vss}
T {wire load, 15 um} 950 180 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=Cwiblow m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 170 0 1 {name=l91 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 1200 230 0 1 {name=l92 sig_type=std_logic lab=vss}
T {wire load, 20 um} 1250 180 0 0 0.2 0.2 {}
C {capa.sym} 1500 200 0 0 {name=Cwclamp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 170 0 1 {name=l93 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1500 230 0 1 {name=l94 sig_type=std_logic lab=vss}
T {wire load, 25 um} 1550 180 0 0 0.2 0.2 {}
C {capa.sym} 1800 200 0 0 {name=Cwdiode m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 170 0 1 {name=l95 sig_type=std_logic lab=diode}
C {lab_pin.sym} 1800 230 0 1 {name=l96 sig_type=std_logic lab=vss}
T {wire load, 20 um} 1850 180 0 0 0.2 0.2 {}
C {capa.sym} 2100 200 0 0 {name=Cwdrive m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 170 0 1 {name=l97 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2100 230 0 1 {name=l98 sig_type=std_logic lab=vss}
T {wire load, 10 um} 2150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -100 0 0 {name=MCLAMPDIODE1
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
C {lab_pin.sym} 4720 -130 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 -100 0 0 {name=l100 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 4720 -70 0 1 {name=l101 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 4720 -100 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {MCLAMPDIODE1 W=2 L=4
unit of the clamp diode} 4770 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -100 0 0 {name=MCLAMPDIODE2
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
C {lab_pin.sym} 5220 -130 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 -100 0 0 {name=l104 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 5220 -70 0 1 {name=l105 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 5220 -100 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {MCLAMPDIODE2 W=2 L=4
unit of the clamp diode} 5270 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -100 0 0 {name=MCLAMPDIODE3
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
C {lab_pin.sym} 5720 -130 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5680 -100 0 0 {name=l108 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 5720 -70 0 1 {name=l109 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 5720 -100 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {MCLAMPDIODE3 W=2 L=4
unit of the clamp diode} 5770 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 300 0 0 {name=MCLAMPSINK1
L=16
W=0.5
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
C {lab_pin.sym} 4520 270 0 1 {name=l111 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 4480 300 0 0 {name=l112 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 4520 330 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 300 0 1 {name=l114 sig_type=std_logic lab=vss}
T {MCLAMPSINK1 W=0.5 L=16
unit of the clamp diode's sink} 4570 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MCLAMPSINK2
L=16
W=0.5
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
C {lab_pin.sym} 4820 270 0 1 {name=l115 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 4780 300 0 0 {name=l116 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 4820 330 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l118 sig_type=std_logic lab=vss}
T {MCLAMPSINK2 W=0.5 L=16
unit of the clamp diode's sink} 4870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 300 0 0 {name=MCLAMPSINK3
L=16
W=0.5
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
C {lab_pin.sym} 5120 270 0 1 {name=l119 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 5080 300 0 0 {name=l120 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 5120 330 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 300 0 1 {name=l122 sig_type=std_logic lab=vss}
T {MCLAMPSINK3 W=0.5 L=16
unit of the clamp diode's sink} 5170 280 0 0 0.2 0.2 {}
