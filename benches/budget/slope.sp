* Slope factor of one translinear device of the core
* The line of XMA1 is the one that build/netlist/core.spice holds (nfet_01v8_lvt, W 8, L 4).
* Source and drain sit at the core's levels at tt (s1 257 mV, da 440 mV), the body at vss.
* n = I / (UT dI/dVGS) at 8 nA, with UT from the run's temperature.

Vd da 0 dc 0.440
Vg in 0 dc 0.5
Vs s1 0 dc 0.257
Vss vss 0 dc 0
XMA1 da in s1 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* The run's temperature in kelvin, as a node voltage
Btemp kelvin 0 v = temper + 273.15
Rtemp kelvin 0 1

.control
dc vg 0.3 0.8 0.5m
let id = -i(vd)
let gm = deriv(id)
meas dc vg_8na when id=8n
meas dc gm_8na find gm at=vg_8na
meas dc kelvin_k find v(kelvin) at=vg_8na
let ut_mv = boltz * kelvin_k / echarge * 1e3
let vgs_mv = (vg_8na - 0.257) * 1e3
let gm_ns = gm_8na * 1e9
let n = 8n / (ut_mv * 1e-3 * gm_8na)
print ut_mv vgs_mv gm_ns n
.endc
.end
