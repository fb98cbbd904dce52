Channel current reference bench

* Supply holds 1.8 V for the operating points and ramps from 0 V in the transient.
vdd vdd 0 dc 1.8 pwl(0 0 100u 1.8)
xref vdd 0 iref ibin ibout ref

* Receiving nfet diodes behind 0 V ammeters
viref iref loadref 0
vibin ibin loadbin 0
vibout ibout loadout 0
xloadref loadref loadref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xloadbin loadbin loadbin 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xloadout loadout loadout 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* Loop probe into the nfet diode node
itest 0 xref.ngate dc 0 ac 1

* The kit drops the xhigh body's temperature coefficient, so the control block sets it again.
.param xhigh_tc1=-2.47e-3
.csparam tc1x = {xhigh_tc1}

.control
option noinit
echo "ref: restoring the res_xhigh_po temperature coefficient"
alter @b.xref.xrx.x0.brbody[tc1] = tc1x
alter @b.xref.xrx.x0.brbody[tc2] = 2.7e-6
let xhigh_tc1 = tc1x
print xhigh_tc1

* Operating point at 27 C
echo "ref: operating point at tt, 1.8 V, 27 C"
set temp = 27
op
let iref_na = i(viref) * 1e9
let ibin_na = i(vibin) * 1e9
let ibout_na = i(vibout) * 1e9
let idd_na = -i(vdd) * 1e9
let istart_na = @m.xref.xmstart.msky130_fd_pr__pfet_01v8[id] * 1e9
let vr_mv = v(xref.nres) * 1e3
let imp1_na = (@m.xref.xmp1a.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp1b.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp1c.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp1d.msky130_fd_pr__pfet_01v8[id]) * 1e9
let kick = v(xref.kick)
let threshold = 0.9 * i(viref)
* Flag an operating point that is not the working state.
if iref_na < 1 or kick < v(vdd) - 0.1
  echo "error: the operating point is not the working state (iref $&iref_na nA, kick $&kick V)"
end
print iref_na ibin_na ibout_na idd_na istart_na vr_mv
* Carry the values to later plots as variables.
set iref_27 = $&iref_na
set imp1_27 = $&imp1_na
set threshold = $&threshold

* Temperature points
echo "ref: iref at 0, 27 and 70 C"
set temp = 0
op
let iref_0c_na = i(viref) * 1e9
set iref_0 = $&iref_0c_na
set temp = 70
op
let iref_70c_na = i(viref) * 1e9
set iref_70 = $&iref_70c_na
set temp = 27
let iref_0c_na = $iref_0
let iref_27c_na = $iref_27
let iref_tc_ppm = (iref_70c_na - iref_0c_na) / (iref_27c_na * 70) * 1e6
print iref_0c_na iref_27c_na iref_70c_na iref_tc_ppm

* Loop gain
echo "ref: loop gain from a 1 A test current into ngate at 1 Hz"
ac lin 1 1 1
let iout_ac = real(i(viref))
let mirror_ratio = $iref_27 / $imp1_27
* With iref = M times MP1's current, the injection returns through MP1 as T/(1 - T) of itself,
* so iout = M T/(1 - T) and T = iout/(M + iout).
let ref_loop_gain = iout_ac / (mirror_ratio + iout_ac)
print mirror_ratio ref_loop_gain

* Supply ramp
echo "ref: 100 us supply ramp from 0 V, then 3 ms at 1.8 V"
tran 1u 3.1m 0 5u
let t90 = -1
meas tran t90 when i(viref)=$threshold cross=last
meas tran iref_end find i(viref) at=3.1m
if t90 < 0 or iref_end < $threshold
  echo "error: iref did not settle above 90 % of its operating point"
end
let t90_ms = t90 * 1e3
print t90_ms
echo "ref: done"
.endc

.end
