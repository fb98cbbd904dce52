* res_xhigh_po temperature coefficient against the model card
.param xhigh_tc1=-2.47e-3
.csparam tc1x = {xhigh_tc1}
.csparam sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}

Vtest top 0 1
XR top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100 mult=1 m=1

.control
* Restore the coefficient as every bench does
alter @b.xr.x0.brbody[tc1] = tc1x
alter @b.xr.x0.brbody[tc2] = 2.7e-6
let xhigh_tc1 = tc1x
print xhigh_tc1

* Measure the resistor at 27, 0 and 70 C, keeping each value in a variable because each op starts a new plot
option temp=27
op
let resistance = 1 / abs(i(vtest))
set r27 = $&resistance
option temp=0
op
let resistance = 1 / abs(i(vtest))
set r0 = $&resistance
option temp=70
op
let resistance = 1 / abs(i(vtest))
set r70 = $&resistance

* Compare with the card, whose body has tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C
let card_tc1 = -1.47e-3 - 5e-7 * sheet
let card27 = 1 + card_tc1 * 2 + 2.7e-6 * 4
let card0 = (1 + card_tc1 * (-25) + 2.7e-6 * 625) / card27
let card70 = (1 + card_tc1 * 45 + 2.7e-6 * 2025) / card27
let ratio0 = $r0 / $r27
let ratio70 = $r70 / $r27
let error0 = abs(ratio0 / card0 - 1) * 100
let error70 = abs(ratio70 / card70 - 1) * 100
let error_pct = error0
if error70 > error0
  let error_pct = error70
end
print sheet
print card_tc1
print ratio0
print card0
print ratio70
print card70
print error_pct
.endc
.end
