* Tone fixture

* The deck sets tone_hz and tone_depth with .csparam before it includes this file.
.control
* Read the DC current that enters the core once the source's return holds iin, kept in variables because each analysis starts a new plot
alias take_analysis op
set analysis_depth = 0
.include analysis.ctl
let core_dc = abs(@m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id])
set core_level = $&core_dc

* Find the input mirror's gain from a 1% DC step, since the tone reaches the core through it.
* The step goes in as the source's DC value for Newton's operating point and as the offset of its
* sine for the start-up transient, which reads a source's transient value.
let input_step = core_dc / 100
set step_level = $&input_step
alter @isignal[dc] = $step_level
alter @isignal[sin] = [ $step_level 0 200 0 0 ]
.include analysis.ctl
let core_moved = abs(@m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id])
let mirror_gain = abs(core_moved - $core_level) / $step_level
print mirror_gain
alter @isignal[dc] = 0
alter @isignal[sin] = [ 0 0 200 0 0 ]

* Set the tone so that it swings the core current by tone_depth of its DC value
let amplitude = tone_depth * $core_level / mirror_gain
let frequency = tone_hz
alter @isignal[sin] = [ 0 $&amplitude $&frequency 0 0 ]

* Run eight periods at 200 points a period, and keep the last two for the swing and the last for the harmonics
let step = 1 / (200 * tone_hz)
let stop = 8 / tone_hz
let start = 6 / tone_hz
set step_s = $&step
set stop_s = $&stop
set start_s = $&start
set tone_s = $&frequency

* Check the operating point that the transient starts from, which it takes again the same way
.include analysis.ctl
save i(vmeasure) @m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id]
tran $step_s $stop_s $start_s $step_s
fourier $tone_s i(vmeasure)
meas tran core_max max @m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id]
meas tran core_min min @m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id]
meas tran core_mean avg @m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id]
let modulation = (core_max - core_min) / (2 * core_mean)
print modulation
.endc
