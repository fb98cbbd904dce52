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
set noise_pa = $&out_pa_rms

* Read the DC current that enters the core from the operating point, two plots back
setplot previous
setplot previous
let core_dc_na = 0
let core_dc_na = abs(@m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id]) * 1e9
print core_dc_na

* Set the dynamic range from the rms of a tone at 90% of that current, the 1 kHz distortion row's tone
let dr_db = 20 * log10(0.9 * core_dc_na * 1e3 / sqrt(2) / $noise_pa)
print dr_db
.endc
.end
