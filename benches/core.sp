* Core response at its nominal currents or a multiple of them
.include ../build/netlist/outmirror.spice

.param vdd=1.8
.csparam supply_level = {vdd}

* Input mirror's output at 7.7 nA beside 0.5 pF, the trim array's sinks at half of Ifc (3.73 nA at
* the nominal fc code) and a quarter of IQ (2.67 nA at the nominal Q code, IQ = 20/14 Ifc), and
* the load's I_B at 8 nA, as the channel's model bench reads them at tt. feed scales Ifc and IQ
* together, as a bank channel's range code does.
.param feed=1
.param input_current=7.7n input_capacitance=0.5p ifc_current={3.73n*feed} iq_current={2.67n*feed} ibout_current=8n
.include include/core_fixture.sp

* Nominal of the levels at this feed. Both follow the feed by about 12 mV for each factor of e.
.csparam level_at_feed = {0.22 + 0.012*ln(feed)}
.csparam feed_value = {feed}

.control
echo "core bench: response of the core with its Ifc and IQ at $&feed_value of their nominal values"
let level_nominal = level_at_feed
set core_level_nominal = $&level_nominal
set print_group_vds
.include include/core_op.ctl

* Write the response for the pole-pair fit
echo "ac analysis"
set wr_singlescale
set wr_vecnames
ac dec 100 1 100k
wrdata core.table i(vmeasure)
.endc
.end
