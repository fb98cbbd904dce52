* Core response at its nominal currents
.include ../build/netlist/outmirror.spice

.param vdd=1.8
.csparam supply_level = {vdd}

* Input mirror's output at 7.7 nA beside 0.5 pF, the trim array's sinks at half of Ifc (4.6 nA at
* the nominal fc code) and a quarter of IQ (3.78 nA at the nominal Q code, IQ = 23/14 Ifc), and
* the load's I_B at 8 nA
.param input_current=7.7n input_capacitance=0.5p ifc_current=4.6n iq_current=3.78n ibout_current=8n
.include include/core_fixture.sp

.control
echo "core bench: response of the core at its nominal currents"
.include include/core_op.ctl

* Write the response for the phase rule
echo "ac analysis"
set wr_singlescale
set wr_vecnames
ac dec 100 1 100k
wrdata core.table i(vmeasure)
.endc
.end
