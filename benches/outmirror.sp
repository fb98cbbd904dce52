* Output mirror gain at 100 Hz
.include ../build/netlist/inmirror.spice

.param vdd=1.8
.csparam supply_level = {vdd}

Vdd vdd 0 {vdd}
xdut vdd 0 in ib out outmirror

* Core output sink at 7.7 nA, the core's DC output at tt, a cascoded nfet of 1 GOhm and 0.5 pF
Iin in 0 dc 7.7n ac 1
Rin in in_hold 1G
Cin in in_hold 0.5p
Vin_hold in_hold 0 dc 0.9

* Bias of 8 nA from the reference, through the same impedance
Iib 0 ib dc 8n
Rib ib ib_hold 1G
Cib ib ib_hold 0.5p
Vib_hold ib_hold 0 dc 0.5

* Next section's input mirror on a supply of its own, behind a 0 V ammeter
Vload load_supply 0 {vdd}
Vmeasure out load_in 0
xload load_supply 0 load_in load_ib load_out inmirror
Iload_ib 0 load_ib dc 8n
Xloadupper load_out load_out load_middle 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadlower load_middle load_middle 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
echo "outmirror bench: gain from in to out at 100 Hz"

* Hold each source's return at its node's voltage, so that no DC leaks away
op
let in_level = v(in)
let ib_level = v(ib)
alter vin_hold dc = in_level
alter vib_hold dc = ib_level
op
let v_in = v(in)
let v_ib = v(ib)
let v_out = v(out)
let out_dc_na = i(vmeasure) * 1e9
print v_in v_ib v_out out_dc_na

* Check the working state, since a failed op falls back to a transient one.
* The DC output is 0.5 nA less the mirror's offset, which reaches 0.4 nA at ff_hot.
if (abs(out_dc_na + 0.3) > 1.5) | (v_in < 0.3) | (v_in > supply_level - 0.3) | (v_ib < 0.2) | (v_ib > 1)
  echo "error: operating point is not in the working state"
end

* Small-signal gain
echo "ac analysis"
ac dec 20 10 1k
let gain = abs(i(vmeasure))
meas ac g100 find gain at=100
let gain_db = 20 * log10(g100)
print gain_db
.endc
.end
