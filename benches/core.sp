* Core response at its nominal currents
.include ../build/netlist/outmirror.spice

.param vdd=1.8
.csparam supply_level = {vdd}

Vdd vdd 0 {vdd}
xdut vdd 0 in ifc iq out core

* Input mirror's output at 7.7 nA with the stimulus, beside 1 GOhm and 0.5 pF
Iin in_hold in dc 7.7n ac 1
Rin in in_hold 1G
Cin in in_hold 0.5p
Vin_hold in_hold 0 dc 0.5

* Trim array's ifc sink at half of Ifc, 4.6 nA at the nominal fc code, through the same impedance
Iifc ifc ifc_hold dc 4.6n
Rifc ifc ifc_hold 1G
Cifc ifc ifc_hold 0.5p
Vifc_hold ifc_hold 0 dc {vdd - 0.6}

* iq sink at a quarter of IQ, 3.78 nA at the nominal Q code (IQ = 23/14 Ifc)
Iiq iq iq_hold dc 3.78n
Riq iq iq_hold 1G
Ciq iq iq_hold 0.5p
Viq_hold iq_hold 0 dc {vdd - 0.6}

* Output mirror as the load, behind a 0 V ammeter, with its output held
Vmeasure out load_in 0
xload vdd 0 load_in load_ib load_out outmirror
Iload_ib load_ib_hold load_ib dc 8n
Rload_ib load_ib load_ib_hold 1G
Cload_ib load_ib load_ib_hold 0.5p
Vload_ib_hold load_ib_hold 0 dc 0.5
Vload_out load_out 0 dc 0.9

.control
echo "core bench: response of the core at its nominal currents"

* Start every operating point from gmin stepping, since Newton's direct iteration from zero
* leaves the core off its working state at tt on the schematic, and the short transient that
* ngspice then falls back on does not bring it back.
option noopiter

* Hold each source's return at its node's voltage, so that no DC leaks away.
* Two passes, since each hold moves its node a little.
op
let in_level = v(in)
let ifc_level = v(ifc)
let iq_level = v(iq)
let ib_level = v(load_ib)
alter vin_hold dc = in_level
alter vifc_hold dc = ifc_level
alter viq_hold dc = iq_level
alter vload_ib_hold dc = ib_level
op
let in_level = v(in)
let ifc_level = v(ifc)
let iq_level = v(iq)
let ib_level = v(load_ib)
alter vin_hold dc = in_level
alter vifc_hold dc = ifc_level
alter viq_hold dc = iq_level
alter vload_ib_hold dc = ib_level
op
let v_in = v(in)
let v_ifc = v(ifc)
let v_iq = v(iq)
let v_out = v(out)
let out_dc_na = -i(vmeasure) * 1e9
let leak_pa = (v(in) - v(in_hold)) * 1e3
print v_in v_ifc v_iq v_out out_dc_na leak_pa

* Check the working state, since a failed op falls back to a transient one.
* The core sinks about its input current at out.
if (abs(out_dc_na - 7.7) > 2) | (v_in < 0.2) | (v_in > 1) | (v_ifc < 0.3) | (v_iq < 0.3) | (v_out < 0.3)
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
