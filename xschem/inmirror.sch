v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input mirror} 0 -1400 0 0 0.5 0.5 {}
T {iin is a pfet diode, the low-impedance input of the channel.
MNS sinks I_B from iin, and MOUT sources I_B + i_in into the core.
MKB lifts ib one lvt diode above MNB, and MKS, of the same size and
current, holds the drain of MNS at the VDS of MNB, so the sink copies I_B.
The cascode takes its gate from ib and not from out, so that the
mirror has no state with zero current.} 0 -1340 0 0 0.25 0.25 {}
T {Overload clamp} 1800 -1400 0 0 0.5 0.5 {}
T {When more than I_B is pushed into iin, MPI turns off and nothing
else would stop iin short of its drain junction above vdd.
MCLAMP then sinks the excess and holds iin about 0.18 V inside vdd.
Its gate sits one MCLAMPDIODE drop below vdd, and its nwell stays on
vdd, so its current falls one decade for each 60 to 70 mV that iin
moves down. At 0.1 I_B, where iin sits highest in normal operation
(vdd - 0.49 V at ff_hot), its channel leaks 0.3 pA and its source
junction 1.6 pA, against 1% of I_B at 114 pA.
MCLAMPSINK copies about I_B/8 from MNB for that diode.} 1800 -1340 0 0 0.25 0.25 {}
C {iopin.sym} 40 -1140 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1100 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1060 0 0 {name=p3 lab=iin}
C {ipin.sym} 40 -1020 0 0 {name=p4 lab=ib}
C {opin.sym} 40 -980 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPI
L=0.75
W=24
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
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MPI W=24 L=0.75
input diode, short and wide for a low n,
keeps the iin pole with 0.5 pF above 40 kHz} 90 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MOUT
L=0.75
W=24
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
C {lab_pin.sym} 580 -700 0 0 {name=l6 sig_type=std_logic lab=iin}
C {lab_pin.sym} 620 -670 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MOUT W=24 L=0.75
copy into the core, matches MPI} 690 -720 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MNB W=2 L=8
I_B diode, long for matching} 90 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNS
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
C {lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 620 -370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MNS W=2 L=8
sinks I_B from iin, matches MNB} 690 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MKS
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
C {lab_pin.sym} 1220 -430 0 1 {name=l17 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MKS W=1 L=1
cascode of MNS, gate on ib, one MKB
above MNB, so sink sits at the VDS of MNB} 1290 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -700 0 0 {name=MKB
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
C {lab_pin.sym} 1220 -730 0 1 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1180 -700 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 -670 0 1 {name=l31 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 1220 -700 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MKB W=1 L=1
upper ib diode, sets the cascode gate,
same size and current as MKS} 1290 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MCLAMPDIODE
L=16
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
C {lab_pin.sym} 1820 -730 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -700 0 0 {name=l36 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1820 -670 0 1 {name=l37 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1820 -700 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {MCLAMPDIODE W=2 L=16
clamp gate diode, long so that 1 nA sets
the gate a full drop below vdd (W=1 with L
of 6 um or more falls in a broken ss bin)} 1890 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=MCLAMP
L=0.5
W=16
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
C {lab_pin.sym} 2420 -730 0 1 {name=l39 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2380 -700 0 0 {name=l40 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 2420 -670 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -700 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {MCLAMP W=16 L=0.5
clamp, 256 times the W/L of MCLAMPDIODE,
sinks 0.5 I_B with iin 0.17 to 0.2 V inside
vdd, short to keep its junction on iin small} 2490 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MCLAMPSINK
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
C {lab_pin.sym} 1820 -430 0 1 {name=l43 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1780 -400 0 0 {name=l44 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 1820 -370 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {MCLAMPSINK W=0.5 L=16
sinks about I_B/8 for MCLAMPDIODE,
the clamp's only bias current} 1890 -420 0 0 0.2 0.2 {}
C {capa.sym} 1500 -100 0 0 {name=Cwclamp m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 -130 0 1 {name=l47 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1500 -70 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire load, 15 um} 1550 -120 0 0 0.2 0.2 {}
C {capa.sym} 0 -100 0 0 {name=Cwiin m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 -130 0 1 {name=l21 sig_type=std_logic lab=iin}
C {lab_pin.sym} 0 -70 0 1 {name=l22 sig_type=std_logic lab=vss}
T {wire load, 20 um} 50 -120 0 0 0.2 0.2 {}
C {capa.sym} 300 -100 0 0 {name=Cwib m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 -130 0 1 {name=l23 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 -70 0 1 {name=l24 sig_type=std_logic lab=vss}
T {wire load, 10 um} 350 -120 0 0 0.2 0.2 {}
C {capa.sym} 600 -100 0 0 {name=Cwout m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 -130 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 -70 0 1 {name=l26 sig_type=std_logic lab=vss}
T {wire load, 20 um} 650 -120 0 0 0.2 0.2 {}
C {capa.sym} 900 -100 0 0 {name=Cwsink m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 -130 0 1 {name=l27 sig_type=std_logic lab=sink}
C {lab_pin.sym} 900 -70 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire load, 5 um} 950 -120 0 0 0.2 0.2 {}
C {capa.sym} 1200 -100 0 0 {name=Cwiblow m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 -130 0 1 {name=l33 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 1200 -70 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wire load, 5 um} 1250 -120 0 0 0.2 0.2 {}
