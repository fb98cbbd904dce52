* gibcanal loop stability by Tian probes
.include ../spice/gibcanal.spice
.include ../build/stab/channel_probed.spice

* Name the core's drains where the probes bring them out, ahead of the fixture's own check
.control
set core_drains = ( xdut.xcore.da db xdut.xcore.dc xdut.xcore.de df )
.endc
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 db db_cut df df_cut c2 c2_cut sink_in sink_in_cut sink_out sink_out_cut drive drive_cut gibcanal_probed

* One probe in each loop, a series source towards the loop's input and a shunt current into it
Vprobe_db db_cut db dc 0 ac 0
Iprobe_db 0 db_cut dc 0 ac 0
Vprobe_df df_cut df dc 0 ac 0
Iprobe_df 0 df_cut dc 0 ac 0
Vprobe_c2 c2_cut c2 dc 0 ac 0
Iprobe_c2 0 c2_cut dc 0 ac 0
Vprobe_sink_in sink_in_cut sink_in dc 0 ac 0
Iprobe_sink_in 0 sink_in_cut dc 0 ac 0
Vprobe_sink_out sink_out_cut sink_out dc 0 ac 0
Iprobe_sink_out 0 sink_out_cut dc 0 ac 0
Vprobe_drive drive_cut drive dc 0 ac 0
Iprobe_drive 0 drive_cut dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Silence the signal source, so that each probe is the only AC source
alter isignal acmag = 0

* Take T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)) from a voltage run (1) and a current run (2)
alias take_analysis ac dec 20 0.1 100meg
set analysis_depth = 1
foreach loop db df c2 sink_in sink_out drive
  alter vprobe_$loop acmag = 1
  alter iprobe_$loop acmag = 0

  * Take each run at a checked operating point
.include include/analysis.ctl
  set first = $curplot
  alter vprobe_$loop acmag = 0
  alter iprobe_$loop acmag = 1
.include include/analysis.ctl
  let v1 = {$first}.v({$loop}_cut)
  let i1 = {$first}.i(vprobe_{$loop})
  let v2 = v({$loop}_cut)
  let i2 = i(vprobe_{$loop})
  alter iprobe_$loop acmag = 0
  let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  set table = loop_{$loop}.table
  wrdata $table loop_gain
end
.endc
.end
