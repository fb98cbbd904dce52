* Core fixture

* The core fed by bench currents and loaded by an output mirror. Before it, give the parameters
* input_current, input_capacitance, ifc_current, iq_current and ibout_current, and vdd.
* Each source's 1 GOhm return goes to a hold that follows its node at DC through a 1e9 s
* lowpass, so that no DC leaks away and the hold is still at every frequency of the runs.
Vdd vdd 0 {vdd}
xdut vdd 0 in ifc iq out core

* Temperature as a voltage, for the working-state check
Btemperature temperature 0 v=temper

* Input mirror's output with the stimulus, beside 1 GOhm and its own capacitance
Iin 0 in dc {input_current} ac 1
Rin in in_hold 1G
Cin in in_hold {input_capacitance}
Ein_hold_follow in_hold_follow 0 in 0 1
Rin_hold_follow in_hold_follow in_hold 1G
Cin_hold_follow in_hold 0 1

* Trim array's ifc and iq sinks through 1 GOhm and 0.5 pF
Iifc ifc 0 dc {ifc_current}
Rifc ifc ifc_hold 1G
Cifc ifc ifc_hold 0.5p
Eifc_hold_follow ifc_hold_follow 0 ifc 0 1
Rifc_hold_follow ifc_hold_follow ifc_hold 1G
Cifc_hold_follow ifc_hold 0 1
Iiq iq 0 dc {iq_current}
Riq iq iq_hold 1G
Ciq iq iq_hold 0.5p
Eiq_hold_follow iq_hold_follow 0 iq 0 1
Riq_hold_follow iq_hold_follow iq_hold 1G
Ciq_hold_follow iq_hold 0 1

* Output mirror as the load, behind a 0 V ammeter, with its output held
Vmeasure out load_in 0
xload vdd 0 load_in load_ib load_out outmirror
Iload_ib 0 load_ib dc {ibout_current}
Rload_ib load_ib load_ib_hold 1G
Cload_ib load_ib load_ib_hold 0.5p
Eload_ib_hold_follow load_ib_hold_follow 0 load_ib 0 1
Rload_ib_hold_follow load_ib_hold_follow load_ib_hold 1G
Cload_ib_hold_follow load_ib_hold 0 1
Vload_out load_out 0 dc 0.9
