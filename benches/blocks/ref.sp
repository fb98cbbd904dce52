Channel current reference bench

* Defaults for a run by hand, which signoff sim replaces with the corner's
.param vdd=1.8 xhigh_tc1=-2.47e-3
.csparam supply_level = {vdd}
.csparam tc1x = {xhigh_tc1}

* Sheet resistances of the corner, for the working-state check
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam sheet_high = {sw_sky130_fd_pr__res_high_po_rs}

* Gear integration, since trapezoidal rings on the cascodes and swings the ammeters by 2% from step to step
.options method=gear

* Supply, held at vdd until the transient ramps it from 0 V
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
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

.control
option noinit
* Take every operating point at a checked start-up transient, as the channel's fixture does
option keepopinfo
alias take_analysis op
set analysis_depth = 0
set references = ( xref )
set reference_supplies = ( vdd )
set reference_outputs = ( iref ibin ibout )
* Say that the deck holds no core, for the cores' working-state check
set no_cores

echo "ref: restoring the res_xhigh_po temperature coefficient"
alter @b.xref.xrx.x0.brbody[tc1] = tc1x
alter @b.xref.xrx.x0.brbody[tc2] = 2.7e-6
let xhigh_tc1 = tc1x
print xhigh_tc1

* Operating point at the corner's supply and temperature
let vdd_v = supply_level
echo "ref: operating point at $&vdd_v V"
.include ../include/analysis.ctl
let iref_na = i(viref) * 1e9
let ibin_na = i(vibin) * 1e9
let ibout_na = i(vibout) * 1e9
let idd_na = -i(vdd) * 1e9
let istart_na = @m.xref.xmstart.msky130_fd_pr__pfet_01v8[id] * 1e9
let vr_mv = v(xref.nres) * 1e3
let imp1_na = (@m.xref.xmp1a.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp1b.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp1c.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp1d.msky130_fd_pr__pfet_01v8[id]) * 1e9
let kick = v(xref.kick)
let threshold = 0.9 * i(viref)
* Flag a start-up that still injects at the operating point
if kick < v(vdd) - 0.1
  echo "error: the start-up still acts at the operating point (kick $&kick V)"
end
print iref_na ibin_na ibout_na idd_na istart_na vr_mv

* Print the drain-source voltage of every current source and cascode that is not a diode
let headroom_mp1_v = v(vdd) - v(xref.mirror_drain)
let headroom_mkp1_v = v(xref.mirror_drain) - v(xref.ncascode)
let headroom_mp2_v = v(vdd) - v(xref.diode_drain)
let headroom_miref_v = v(vdd) - v(xref.iref_drain)
let headroom_mkiref_v = v(xref.iref_drain) - v(iref)
let headroom_mibin_v = v(vdd) - v(xref.ibin_drain)
let headroom_mkibin_v = v(xref.ibin_drain) - v(ibin)
let headroom_mibout_v = v(vdd) - v(xref.ibout_drain)
let headroom_mkibout_v = v(xref.ibout_drain) - v(ibout)
let headroom_mn2_v = v(xref.ndrain) - v(xref.nres)
let headroom_mkn2_v = v(xref.pgate) - v(xref.ndrain)
print headroom_mp1_v headroom_mkp1_v headroom_mp2_v headroom_miref_v headroom_mkiref_v
print headroom_mibin_v headroom_mkibin_v headroom_mibout_v headroom_mkibout_v headroom_mn2_v headroom_mkn2_v

* Carry the values to later plots as variables
let corner_celsius = @r.xref.xrh.x0.rbody[temp]
set corner_temp = $&corner_celsius
set iref_corner = $&iref_na
set imp1_corner = $&imp1_na
set threshold = $&threshold

* Temperature points, each checked as the corner's
echo "ref: iref at 0, 27 and 70 C"
set temp = 0
.include ../include/analysis.ctl
let iref_0c_na = i(viref) * 1e9
set iref_0 = $&iref_0c_na
set temp = 27
.include ../include/analysis.ctl
let iref_27c_na = i(viref) * 1e9
set iref_27 = $&iref_27c_na
set temp = 70
.include ../include/analysis.ctl
let iref_70c_na = i(viref) * 1e9
let iref_0c_na = $iref_0
let iref_27c_na = $iref_27
let iref_tc_ppm = (iref_70c_na - iref_0c_na) / (iref_27c_na * 70) * 1e6
print iref_0c_na iref_27c_na iref_70c_na iref_tc_ppm
set temp = $corner_temp

* Loop gain
echo "ref: loop gain from a 1 A test current into ngate at 1 Hz"
alias take_analysis ac lin 1 1 1
set analysis_depth = 1
.include ../include/analysis.ctl
let iout_ac = real(i(viref))
let mirror_ratio = $iref_corner / $imp1_corner
* With iref = M times MP1's current, the injection returns through MP1 as T/(1 - T) of itself,
* so iout = M T/(1 - T) and T = iout/(M + iout).
let ref_loop_gain = iout_ac / (mirror_ratio + iout_ac)
print mirror_ratio ref_loop_gain

* Ramp the supply from zero with every node at zero
echo "ref: 100 us supply ramp from 0 V, then 3 ms at vdd"
alter @vdd[pwl] = [ 0 0 100u $&supply_level 1 $&supply_level ]
tran 1u 3.1m 0 5u uic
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
