* gibcanal THD of a 200 Hz tone at half the core's DC current
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.csparam tone_hz = 200
.csparam tone_depth = 0.5
.include include/tone.sp
.end
