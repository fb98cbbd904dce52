* gibcanal AC response at the nominal codes
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.control
let idd_na = -i(vdd) * 1e9
print idd_na

* Print the translinear tails' headroom at the operating point
let tail1_vds_mv = v(xdut.xcore.s1) * 1000
let tail3_vds_mv = v(xdut.xcore.s3) * 1000
print tail1_vds_mv tail3_vds_mv

* Write the response for the pole-pair fit
set wr_singlescale
set wr_vecnames
alias take_analysis ac dec 100 1 100k
set analysis_depth = 1
* Print the least VDS of the core's translinear devices as the check finds it
set print_group_vds
.include include/analysis.ctl
wrdata ac.table i(vmeasure)
.endc
.end
