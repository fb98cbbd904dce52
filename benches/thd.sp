* gibcanal THD of a 200 Hz tone
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.control
* Read the DC current that enters the core once the source's return holds iin, kept in variables because each analysis starts a new plot
op
let core_dc = abs(@m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id])
set core_level = $&core_dc

* Find the input mirror's gain from a 1% DC step, since the tone reaches the core through it
let input_step = core_dc / 100
set step_level = $&input_step
alter isignal dc = $step_level
op
let core_moved = abs(@m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id])
let mirror_gain = abs(core_moved - $core_level) / $step_level
print mirror_gain
alter isignal dc = 0

* Set the tone so that it swings the core current by half its DC value
let amplitude = $core_level / (2 * mirror_gain)
alter @isignal[sin] = [ 0 $&amplitude 200 0 0 ]

* Run eight periods and judge the last one
save i(vmeasure) @m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id]
tran 5u 40m 30m 5u
fourier 200 i(vmeasure)
meas tran core_max max @m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id] from=35m to=40m
meas tran core_min min @m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id] from=35m to=40m
meas tran core_mean avg @m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id] from=35m to=40m
let modulation = (core_max - core_min) / (2 * core_mean)
print modulation
.endc
.end
