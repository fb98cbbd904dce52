* gibcanal THD of a 1 kHz tone at 90% of the core's DC current
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.csparam tone_hz = 1000
.csparam tone_depth = 0.9
.include include/tone.sp
.end
