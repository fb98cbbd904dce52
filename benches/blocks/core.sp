* Core chain bench

* Supply with one 0 V ammeter for each block
vdd vdd 0 1.8
vddin vdd supply_in 0
vddcore vdd supply_core 0
vddout vdd supply_out 0
vddload vdd supply_load 0

* Source current drawn out of iin, with 0.5 pF of source capacitance
isig iin 0 dc 0 ac 1 sin(0 4n 200)
csource iin 0 0.5p

* Bias currents of the reference and the trim array
ibin 0 ibin 8n
ibout 0 ibout 8n
iifc ifc 0 8.5n
iiq iq 0 12.0n

* Channel, with a 0 V ammeter on the current into the core
xin supply_in 0 iin ibin in_meter inmirror
vinmeter in_meter core_in 0
xcore supply_core 0 core_in ifc iq core_out core
xout supply_out 0 core_out ibout iout outmirror

* Next section's input diode behind a 0 V ammeter
vload iout load 0
xload supply_load 0 load ibload load_out inmirror
ibload 0 ibload 8n
vloadout load_out 0 0.73

* Loop probe setup, the core alone with ideal input and a diode load
.subckt loop_setup vdd
iin vdd in 8n
iifc ifc 0 8.5n
iiq iq 0 12.0n
xcore vdd 0 in ifc iq out core
xdiode out out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1
.ends

* Tian probes at the tail gates. Each original tail is switched off in the control
* section and a bench replica of it closes the loop through the probe. ngspice names
* the nets of an instance <instance>.<net>, so the replica reaches s1 and s3 that way.
xbv vdd loop_setup
xbi vdd loop_setup
xfv vdd loop_setup
xfi vdd loop_setup
xreplicabv xbv.xcore.s1 gatebv 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16
+ pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xreplicabi xbi.xcore.s1 gatebi 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16
+ pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xreplicafv xfv.xcore.s3 gatefv 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16
+ pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xreplicafi xfi.xcore.s3 gatefi 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16
+ pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vprobebv gatebv xbv.xcore.db dc 0 ac 1
vprobebi gatebi xbi.xcore.db dc 0 ac 0
iprobebi 0 gatebi dc 0 ac 1
vprobefv gatefv xfv.xcore.df dc 0 ac 1
vprobefi gatefi xfi.xcore.df dc 0 ac 0
iprobefi 0 gatefi dc 0 ac 1

* The switched-off tail keeps its gate capacitance on db or df. These negative
* capacitors remove it again, so that the node carries one tail gate as in the core.
cnegbv xbv.xcore.db 0 -1f
cnegbi xbi.xcore.db 0 -1f
cnegfv xfv.xcore.df 0 -1f
cnegfi xfi.xcore.df 0 -1f

.control
echo "core bench: chain of inmirror, core and outmirror at tt"

* Switch off the four original tails
let shift = @m.xbv.xcore.xmt1.msky130_fd_pr__nfet_01v8_lvt[delvto] + 1
alter @m.xbv.xcore.xmt1.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift
alter @m.xbi.xcore.xmt1.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift
let shift = @m.xfv.xcore.xmt3.msky130_fd_pr__nfet_01v8_lvt[delvto] + 1
alter @m.xfv.xcore.xmt3.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift
alter @m.xfi.xcore.xmt3.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift

* Operating point
echo "operating point"
op
let vl = v(xcore.vl)
let vin = v(core_in)
let c1 = v(xcore.c1)
let c2 = v(xcore.c2)
let s1 = v(xcore.s1)
let s3 = v(xcore.s3)
let db = v(xcore.db)
let df = v(xcore.df)
let viin = v(iin)
let vout = v(core_out)
let viout = v(iout)
print vl vin c1 c2 s1 s3 db df viin vout viout
let i_core_in_na = @m.xin.xmout.msky130_fd_pr__pfet_01v8[id] * 1e9
let i_core_out_na = @m.xout.xmpd.msky130_fd_pr__pfet_01v8[id] * 1e9
let i_out_dc_na = i(vload) * 1e9
print i_core_in_na i_core_out_na i_out_dc_na
let idd_core_na = i(vddcore) * 1e9
let idd_inmirror_na = i(vddin) * 1e9
let idd_outmirror_na = i(vddout) * 1e9
let idd_na = idd_core_na + idd_inmirror_na + idd_outmirror_na
print idd_core_na idd_inmirror_na idd_outmirror_na idd_na
let i_tail_replica_na = @m.xreplicabv.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
let i_tail_off_na = @m.xbv.xcore.xmt1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
print i_tail_replica_na i_tail_off_na
set idd_text = "$&idd_na"
set idd_core_text = "$&idd_core_na"
set idd_inmirror_text = "$&idd_inmirror_na"
set idd_outmirror_text = "$&idd_outmirror_na"

* Check the working state, since a failed op falls back to a transient one
if (abs(i_core_in_na - 8) > 2) | (c1 < 0.2) | (c1 > 0.6) | (abs(c1 - c2) > 0.05)
  echo "error: operating point is not in the working state"
else
  echo "operating point is in the working state"
end

* Check that each replica matches the tail it stands for
let wtail = @m.xbv.xcore.xmt1.msky130_fd_pr__nfet_01v8_lvt[w]
let ltail = @m.xbv.xcore.xmt1.msky130_fd_pr__nfet_01v8_lvt[l]
let wreplica = @m.xreplicabv.msky130_fd_pr__nfet_01v8_lvt[w]
let lreplica = @m.xreplicabv.msky130_fd_pr__nfet_01v8_lvt[l]
if (abs(wtail - wreplica) > 1e-12) | (abs(ltail - lreplica) > 1e-12)
  echo "error: the tail replica no longer matches MT1 in the core"
end

* Take the tone amplitude from the DC core input current
let tone = i_core_in_na * 0.5e-9
set tone_text = "$&tone"

* Set the negative capacitors from the switched-off tails
let cneg_b = -@m.xbv.xcore.xmt1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cneg_f = -@m.xfv.xcore.xmt3.msky130_fd_pr__nfet_01v8_lvt[cgg]
alter cnegbv = cneg_b
alter cnegbi = cneg_b
alter cnegfv = cneg_f
alter cnegfi = cneg_f

* Small-signal response
echo "ac analysis"
ac dec 50 1 100meg
let h = i(vload)
let mag = abs(h)
let phase = cph(h) * 180 / pi
let lag = phase[0] - phase
meas ac fc_hz when lag=90 cross=1
meas ac h1 find mag at=1
meas ac hfc find mag at=fc_hz
meas ac h100 find mag at=100
let q = hfc / h1
let gain_db = 20 * log10(h100)
print fc_hz q gain_db
set fc_text = "$&fc_hz"
set q_text = "$&q"
set gain_text = "$&gain_db"

* Poles of iin and of the load node, from the current that each input mirror passes on, since an active input holds its node still
let passed_in = db(i(vinmeter))
let passed_load = db(i(vloadout) / i(vload))
let passed_in_low = passed_in[0] - 3
let passed_load_low = passed_load[0] - 3
meas ac iin_pole_hz when passed_in=passed_in_low fall=1
meas ac load_pole_hz when passed_load=passed_load_low fall=1
set iin_pole_text = "$&iin_pole_hz"
set load_pole_text = "$&load_pole_hz"

* Loop gain by double injection
let tv_b = -v(xbv.xcore.db) / v(gatebv)
let ti_b = i(vprobebi) / (1 - i(vprobebi))
let loop_b = (tv_b * ti_b - 1) / (tv_b + ti_b + 2)
let tv_f = -v(xfv.xcore.df) / v(gatefv)
let ti_f = i(vprobefi) / (1 - i(vprobefi))
let loop_f = (tv_f * ti_f - 1) / (tv_f + ti_f + 2)
let loop_b_mag = abs(loop_b)
let loop_b_phase = cph(loop_b) * 180 / pi
let loop_f_mag = abs(loop_f)
let loop_f_phase = cph(loop_f) * 180 / pi
meas ac ugf_db_hz when loop_b_mag=1 fall=1
meas ac phase_db find loop_b_phase when loop_b_mag=1 fall=1
meas ac ugf_df_hz when loop_f_mag=1 fall=1
meas ac phase_df find loop_f_phase when loop_f_mag=1 fall=1
let pm_db_deg = 180 + phase_db
let pm_df_deg = 180 + phase_df
let loop_db_dc = loop_b_mag[0]
let loop_df_dc = loop_f_mag[0]
print loop_db_dc ugf_db_hz pm_db_deg loop_df_dc ugf_df_hz pm_df_deg
set pm_db_text = "$&pm_db_deg"
set pm_df_text = "$&pm_df_deg"

* Remove the negative capacitors, which would upset the transient
alter cnegbv = 0
alter cnegbi = 0
alter cnegfv = 0
alter cnegfi = 0

* Tone of half the DC core input current
echo "transient, 200 Hz tone of $tone_text A"
alter @isig[sin] = [ 0 $tone_text 200 ]
tran 10u 30m 0 10u
linearize i(vload)
fourier 200 i(vload)
let thd_pct = thd11
set thd_text = "$&thd_pct"

* Results
echo "results"
echo "fc_hz = $fc_text"
echo "q = $q_text"
echo "gain_db = $gain_text"
echo "idd_na = $idd_text"
echo "idd_core_na = $idd_core_text"
echo "idd_inmirror_na = $idd_inmirror_text"
echo "idd_outmirror_na = $idd_outmirror_text"
echo "pm_db_deg = $pm_db_text"
echo "pm_df_deg = $pm_df_text"
echo "iin_pole_hz = $iin_pole_text"
echo "load_pole_hz = $load_pole_text"
echo "thd_pct = $thd_text"
.endc
.end
