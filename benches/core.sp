* Core response at its nominal currents
.include ../build/netlist/outmirror.spice

.param vdd=1.8
.csparam supply_level = {vdd}

Vdd vdd 0 {vdd}
xdut vdd 0 in ifc iq out core

* Each source's 1 GOhm and 0.5 pF return to a hold that follows its node at DC through a 1e9 s
* lowpass, so that no DC leaks away and the hold is still at every frequency of the runs.

* Input mirror's output at 7.7 nA with the stimulus, beside 1 GOhm and 0.5 pF
Iin 0 in dc 7.7n ac 1
Rin in in_hold 1G
Cin in in_hold 0.5p
Ein_hold_follow in_hold_follow 0 in 0 1
Rin_hold_follow in_hold_follow in_hold 1G
Cin_hold_follow in_hold 0 1

* Trim array's ifc sink at half of Ifc, 4.6 nA at the nominal fc code, through the same impedance
Iifc ifc 0 dc 4.6n
Rifc ifc ifc_hold 1G
Cifc ifc ifc_hold 0.5p
Eifc_hold_follow ifc_hold_follow 0 ifc 0 1
Rifc_hold_follow ifc_hold_follow ifc_hold 1G
Cifc_hold_follow ifc_hold 0 1

* iq sink at a quarter of IQ, 3.78 nA at the nominal Q code (IQ = 23/14 Ifc)
Iiq iq 0 dc 3.78n
Riq iq iq_hold 1G
Ciq iq iq_hold 0.5p
Eiq_hold_follow iq_hold_follow 0 iq 0 1
Riq_hold_follow iq_hold_follow iq_hold 1G
Ciq_hold_follow iq_hold 0 1

* Output mirror as the load, behind a 0 V ammeter, with its output held
Vmeasure out load_in 0
xload vdd 0 load_in load_ib load_out outmirror
Iload_ib 0 load_ib dc 8n
Rload_ib load_ib load_ib_hold 1G
Cload_ib load_ib load_ib_hold 0.5p
Eload_ib_hold_follow load_ib_hold_follow 0 load_ib 0 1
Rload_ib_hold_follow load_ib_hold_follow load_ib_hold 1G
Cload_ib_hold_follow load_ib_hold 0 1
Vload_out load_out 0 dc 0.9

.control
echo "core bench: response of the core at its nominal currents"

* Start the operating point from gmin stepping, since Newton's direct iteration from zero
* leaves the core off its working state at tt. Where gmin stepping fails, take a 4 ms start-up
* transient in place of source stepping, whose own transient fallback lands in a false state
* under mismatch.
optran 0 1 0 10u 4m 4m

op
let v_in = v(in)
let v_ifc = v(ifc)
let v_iq = v(iq)
let v_out = v(out)
let out_dc_na = -i(vmeasure) * 1e9
let leak_pa = (v(in) - v(in_hold)) * 1e3
let ifc_leak_pa = (v(ifc) - v(ifc_hold)) * 1e3
print v_in v_ifc v_iq v_out out_dc_na leak_pa ifc_leak_pa

* Check the working state.
* The core sinks about its input current at out, within a factor of 2 for its gain's mismatch,
* and a false state sinks over 100 nA. The holds leak nothing at a settled operating point.
let working = (out_dc_na gt 3.85) and (out_dc_na lt 15.4) and (v_in gt 0.2) and (v_in lt 1) and (v_ifc gt 0.3) and (v_iq gt 0.3) and (v_out gt 0.3) and (abs(leak_pa) lt 100) and (abs(ifc_leak_pa) lt 100)

* Retake a refused state from a longer start-up transient with holds that follow
if working = 0
  echo "core bench: the operating point left the working state, retaking it from an 8 ms start-up transient"
  * Let the holds follow within 1 ms, since a transient starts them at 0 V and a 1e9 s hold
  * would leak about 0.5 nA from in and 1 nA from ifc. They stay still from 160 Hz up.
  alter Rin_hold_follow = 1m
  alter Rifc_hold_follow = 1m
  alter Riq_hold_follow = 1m
  alter Rload_ib_hold_follow = 1m
  optran 0 0 0 10u 8m 8m
  op
  let v_in = v(in)
  let v_ifc = v(ifc)
  let v_iq = v(iq)
  let v_out = v(out)
  let out_dc_na = -i(vmeasure) * 1e9
  let leak_pa = (v(in) - v(in_hold)) * 1e3
  let ifc_leak_pa = (v(ifc) - v(ifc_hold)) * 1e3
  print v_in v_ifc v_iq v_out out_dc_na leak_pa ifc_leak_pa
  let working = (out_dc_na gt 3.85) and (out_dc_na lt 15.4) and (v_in gt 0.2) and (v_in lt 1) and (v_ifc gt 0.3) and (v_iq gt 0.3) and (v_out gt 0.3) and (abs(leak_pa) lt 100) and (abs(ifc_leak_pa) lt 100)
end
if working = 0
  echo "error: operating point is not in the working state"
end

* Write the response for the phase rule
echo "ac analysis"
set wr_singlescale
set wr_vecnames
ac dec 100 1 100k
wrdata core.table i(vmeasure)
.endc
.end
