* One MIM unit of the core's capacitors
* The line of XC1A is the one that build/netlist/core.spice holds, so the unit is the core's own.
* The kit's model is a linear capacitor, so the top plate's level (near the state nodes' 0.5 V) only keeps the deck like the core.

Vtop c1 0 dc 0.5 ac 1
Vss vss 0 dc 0
XC1A c1 vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1

.control
* The source's current leads the 1 V drive by 90 degrees, and its imaginary part is -2 pi f C
ac lin 1 1k 1k
let c_unit_ff = real(-imag(i(vtop)) / (2 * pi * real(frequency)) * 1e15)
print c_unit_ff
.endc
.end
