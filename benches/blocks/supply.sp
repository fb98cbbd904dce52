Supply sweep of each block alone

* Swept supply of the blocks under test, and a steady one for the loads that stand for the next block
Vdd vdd 0 dc 1.8
Vsteady steady 0 dc 1.8

* Temperature as a voltage, for the core's working-state check
Btemperature temperature 0 v=temper

.param xhigh_tc1=-2.47e-3
.csparam tc1x = {xhigh_tc1}

* Sheet resistances of the corner, for the reference's working-state check
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam sheet_high = {sw_sky130_fd_pr__res_high_po_rs}

* Reference, each output into an nfet diode behind a 0 V ammeter
xref vdd 0 ref_iref ref_ibin ref_ibout ref
Vref_iref ref_iref ref_iref_load 0
Vref_ibin ref_ibin ref_ibin_load 0
Vref_ibout ref_ibout ref_ibout_load 0
Xref_iref_load ref_iref_load ref_iref_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_ibin_load ref_ibin_load ref_ibin_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_ibout_load ref_ibout_load ref_ibout_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Trim array at fcode 13 and qcode 3, fed 8 nA of Iref, its outputs into copies of the core's pfet diodes
Itrim_iref vdd trim_iref dc 8n
xtrim vdd 0 trim_iref 0 vdd vdd 0 vdd 0 vdd vdd trim_ifc trim_iq trim
Vtrim_ifc vdd trim_ifc_load 0
Vtrim_iq vdd trim_iq_load 0
Xtrim_ifc_a trim_ifc trim_ifc trim_ifc_load vdd sky130_fd_pr__pfet_01v8 L=16 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrim_ifc_b trim_ifc trim_ifc trim_ifc_load vdd sky130_fd_pr__pfet_01v8 L=16 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrim_iq_a trim_iq trim_iq trim_iq_load vdd sky130_fd_pr__pfet_01v8 L=16 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrim_iq_b trim_iq trim_iq trim_iq_load vdd sky130_fd_pr__pfet_01v8 L=16 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input mirror fed 8 nA of I_B, with 0.5 pF on iin, its output into a copy of the core's input diode on its 0.22 V level
Iin_ib vdd in_ib dc 8n
Iin_signal 0 in_iin dc 0 ac 1
Cin_source in_iin 0 0.5p
xin vdd 0 in_iin in_ib in_out inmirror
Vin_out in_out in_diode 0
Xin_diode in_diode in_diode in_level 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vin_level in_level 0 0.22

* Core fed 7.7 nA at its input, 3.73 nA at ifc and 2.67 nA at iq (half of Ifc and a quarter of IQ), its output into an output mirror on the steady supply
Icore_in vdd core_in dc 7.7n ac 1
Icore_ifc core_ifc 0 dc 3.73n
Icore_iq core_iq 0 dc 2.67n
xcore vdd 0 core_in core_ifc core_iq core_out core
Vcore_out core_out core_load 0
xcore_load steady 0 core_load core_load_ib core_load_out outmirror
Icore_load_ib 0 core_load_ib dc 8n
Vcore_load_out core_load_out 0 dc 0.9

* Output mirror fed the core's 7.7 nA and 8 nA of I_B, its output into the next section's input mirror on the steady supply
Iout_in out_in 0 dc 7.7n ac 1
Iout_ib 0 out_ib dc 8n
xout vdd 0 out_in out_ib out_out outmirror
Vout_out out_out out_load 0
xout_load steady 0 out_load out_load_ib out_load_out inmirror
Iout_load_ib 0 out_load_ib dc 8n
Xout_load_diode out_load_out out_load_out 0 0 sky130_fd_pr__nfet_01v8 L=12 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* Take every operating point at a checked start-up transient, as the channel's fixture does
option keepopinfo
alias take_analysis op
set analysis_depth = 0
set references = ( xref )
set reference_supplies = ( vdd )
set reference_outputs = ( ref_iref ref_ibin ref_ibout )
set cores = ( xcore )
set core_supplies = ( vdd )

echo "supply: restoring the res_xhigh_po temperature coefficient"
alter @b.xref.xrx.x0.brbody[tc1] = tc1x
alter @b.xref.xrx.x0.brbody[tc2] = 2.7e-6
set wr_singlescale
set wr_vecnames

foreach level 1.62 1.71 1.8 1.89 1.98
  alter vdd dc = $level
  echo "supply: operating point at $level V"
.include ../include/analysis.ctl

  * Read the reference's outputs and the branch current of its loop
  let iref_na = i(vref_iref) * 1e9
  let ibin_na = i(vref_ibin) * 1e9
  let ibout_na = i(vref_ibout) * 1e9
  let branch_na = abs(@m.xref.xmp2a.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp2b.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp2c.msky130_fd_pr__pfet_01v8[id] + @m.xref.xmp2d.msky130_fd_pr__pfet_01v8[id]) * 1e9
  let resistor_mv = v(xref.nres) * 1e3
  let pgate_v = v(xref.pgate)
  echo "ref vdd=$level iref_na=$&iref_na ibin_na=$&ibin_na ibout_na=$&ibout_na branch_na=$&branch_na resistor_mv=$&resistor_mv pgate_v=$&pgate_v"

  * Take the other blocks' operating point by Newton's iteration, ngspice's default. They are fed by
  * bench currents, hold no reference, and settle far slower than the start-up transient runs.
  optran 1 1 1 100n 10u 0
  op

  * Read the trim array's outputs and its DAC sum before the pfet copy
  let ifc_na = i(vtrim_ifc) * 1e9
  let iq_na = i(vtrim_iq) * 1e9
  let sum_na = @m.xtrim.xmfc_cascode.msky130_fd_pr__nfet_01v8[id] * 1e9
  let load_unit_vsd_v = v(vdd) - v(xtrim.load_drain)
  let copy_unit_vsd_v = v(vdd) - v(xtrim.copy_drain)
  if ifc_na < 2
    echo "error: the trim array carries no Ifc at $level V"
  end
  echo "trim vdd=$level ifc_na=$&ifc_na iq_na=$&iq_na sum_na=$&sum_na load_unit_vsd_v=$&load_unit_vsd_v copy_unit_vsd_v=$&copy_unit_vsd_v"

  * Read the DC current that each mirror passes on
  let passed_na = i(vin_out) * 1e9
  let iin_v = v(in_iin)
  echo "inmirror vdd=$level passed_na=$&passed_na iin_v=$&iin_v"
  let core_out_na = -i(vcore_out) * 1e9
  let s1_mv = v(xcore.s1) * 1e3
  let s3_mv = v(xcore.s3) * 1e3
  echo "core vdd=$level out_na=$&core_out_na tail1_vds_mv=$&s1_mv tail3_vds_mv=$&s3_mv"
  let out_na = i(vout_out) * 1e9
  echo "outmirror vdd=$level out_na=$&out_na"

  * Write each small-signal response for the pole-pair fit
  echo "supply: small-signal responses at $level V"
  ac dec 100 1 100k
  wrdata inmirror_{$level}.table i(vin_out)
  wrdata core_{$level}.table i(vcore_out)
  wrdata outmirror_{$level}.table i(vout_out)
  destroy all
end
echo "supply: done"
.endc
.end
