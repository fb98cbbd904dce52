* gibcanal idle supply power
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.control
* Check the operating point that the transient starts from, which it takes again the same way
alias take_analysis op
set analysis_depth = 0
.include include/analysis.ctl

* Average the supplies over the last millisecond of an idle transient
save i(vdd) i(vload)
tran 10u 4m
meas tran channel_a avg i(vdd) from=3m to=4m
meas tran load_a avg i(vload) from=3m to=4m
let p_nw = -channel_a * supply_level * 1e9
let channel_na = -channel_a * 1e9
let load_na = -load_a * 1e9
print p_nw channel_na load_na
.endc
.end
