* gibcanal output noise current
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

* Copy the output current into a noiseless 1 Ohm, so that its voltage is the current
Fsense 0 sense vmeasure 1
Rsense sense 0 1 noisy=0

.control
* The res_xhigh_po body is a behavioural source and makes no noise here; it reaches the output only through the bias.
* Its operating point lies two plots before the integrated noise
alias take_analysis noise v(sense) isignal dec 50 100 8k
set analysis_depth = 2
.include include/analysis.ctl
let out_pa_rms = onoise_total * 1e12
print out_pa_rms
.endc
.end
