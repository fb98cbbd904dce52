* Trim array's Ifc at the nominal codes, for the mismatch of the fc budget
* The fixture is the trim array's own bench (benches/blocks/trim.sp) at fcode 13 and qcode 3,
* with its operating points alone, there and at fcode 0 and 31: Iref 8 nA, trim pins through 1 kOhm,
* pfet diodes as the core's loads (the core's Ifc diode takes half of Ifc, its IQ diode a quarter of IQ).
.param vdd=1.8
.csparam supply_level = {vdd}

Vdd vdd 0 {vdd}
Iref vdd iref dc 8n

* Trim pins through 1 kOhm at fcode 13 (01101) and qcode 3 (011)
Vfc4 fc4_drive 0 dc 0
Vfc3 fc3_drive 0 dc {vdd}
Vfc2 fc2_drive 0 dc {vdd}
Vfc1 fc1_drive 0 dc 0
Vfc0 fc0_drive 0 dc {vdd}
Vq2 q2_drive 0 dc 0
Vq1 q1_drive 0 dc {vdd}
Vq0 q0_drive 0 dc {vdd}
Rfc4 fc4_drive fc4 1k
Rfc3 fc3_drive fc3 1k
Rfc2 fc2_drive fc2 1k
Rfc1 fc1_drive fc1 1k
Rfc0 fc0_drive fc0 1k
Rq2 q2_drive q2 1k
Rq1 q1_drive q1 1k
Rq0 q0_drive q0 1k

* Core-like loads, pfet diodes to vdd through ammeters
Vifc vdd ifc_load 0
Viq vdd iq_load 0
Xload_ifc ifc ifc ifc_load vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xload_iq iq iq iq_load vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

Xtrim vdd 0 iref fc4 fc3 fc2 fc1 fc0 q2 q1 q0 ifc iq trim

.control
* Each op starts a new plot, so carry the figures in variables
set level = $&supply_level
op
let ifc_na = i(vifc) * 1e9
let iq_na = i(viq) * 1e9
let gate_v = v(xtrim.gate)
* Check that the op landed in the working state, as the trim array's own bench does
if gate_v < 0.15 or gate_v > 0.6 or ifc_na < 1
  echo "error: the operating point at fcode 13 is not in the working state"
end
set ifc13 = $&ifc_na
set iq13 = $&iq_na
set gate13 = $&gate_v

* The ends of the code range, fcode 0 and 31, for the range that the array spans
alter vfc3 dc = 0
alter vfc2 dc = 0
alter vfc0 dc = 0
op
let ifc_code0_na = i(vifc) * 1e9
if v(xtrim.gate) < 0.15 or v(xtrim.gate) > 0.6 or ifc_code0_na < 1
  echo "error: the operating point at fcode 0 is not in the working state"
end
set ifc0 = $&ifc_code0_na
alter vfc4 dc = $level
alter vfc3 dc = $level
alter vfc2 dc = $level
alter vfc1 dc = $level
alter vfc0 dc = $level
op
let ifc_code31_na = i(vifc) * 1e9
if v(xtrim.gate) < 0.15 or v(xtrim.gate) > 0.6 or ifc_code31_na < 1
  echo "error: the operating point at fcode 31 is not in the working state"
end

let ifc_na = $ifc13
let iq_na = $iq13
let gate_v = $gate13
let ifc_code0_na = $ifc0
print ifc_na iq_na gate_v ifc_code0_na ifc_code31_na
.endc
.end
