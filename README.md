# gibcanal

gibcanal is one channel of the analog filter bank in a cochlear-implant sound processor. It is a current-mode, second-order log-domain lowpass on the SKY130 kit (sky130A), trimmed to a cut-off of 4 kHz and a Q of 0.707, and it draws about 326 nW from a 1.8 V supply. It works from 1.62 to 1.98 V over 0 to 70 C.

The core is a gate-domain log-domain biquad. Its two 9.3 pF MIM capacitors sit on the gates of nfet_01v8_lvt translinear groups in weak inversion, so that w0 = Ifc/(n UT C) and Q = Ifc/IQ. The input diode and the output reader are the groups' own lvt unit, each on a level of its own about 0.22 V above vss, held by a flipped voltage follower that carries no signal. The levels lift the capacitor states so that each group's tail keeps 0.2 V of headroom, and they match the diode's slope factor to the groups'. The groups' drains follow the states: the cascodes take their gates from a diode stack on the groups' common source, and long tails hold the forcing nodes above them, so that every translinear device keeps its VDS from a fifth to twice the nominal Ifc. Each level's bias string runs at Ifc behind 9.3 pF taken from the capacitor array's ring, which keeps its noise low. The input mirror holds iin at a low impedance with a local loop and clamps it inside the supply under overload. A beta-multiplier reference on res_xhigh_po with a res_high_po section gives Iref = UT ln(K)/R, which removes UT from w0. Its K branch and its pfet units are cascoded, so Iref holds against the supply. A 5-bit fc trim and a 3-bit Q trim on static pins take out what remains of R, C and n. The core and the output mirror are drawn in Magic, and the channel's rows simulate their extractions.

```
 fc4..fc0, q2..q0 (static)
        |
        v
      trim ------------ ifc, iq --------------+
        ^ iref                                |
        |                                     v
       ref --ibin--> inmirror --out--in--> core --out--in--> outmirror --out--> iout
        |               ^                 C1, C2                ^          (next section's iin)
        |              iin                                      |
        +----------------------------- ibout ------------------+
```

## Quick start

You need the sky130A kit under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout, tclsh with tcltest, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim BENCH=ac CORNER=ss TEMP=70` | Runs one bench at one corner (tt, ss or ff) without mismatch samples and prints its figures, each tagged schematic or extracted. It exits 0 whenever the simulation ran. |
| `make trim CORNER=ff TEMP=27` | Runs the production trim at one corner and prints the codes it chose with fc and Q before and after trim. |
| `make layout` | Draws the core and the output mirror in Magic, into `build/layout`. |
| `make extract` | Runs the channel's ac and trim benches and the drawn leaves' own benches on their extractions at CORNER (tt by default). |
| `make sensitivity` | Steps each device's VT by 1 mV at tt and writes each device's share of the untrimmed fc and Q spread and of the passband gain spread to `doc/records/sensitivity_tt.txt`. It takes about two hours. |
| `make noise-split CORNER=tt` | Runs the noise bench's analysis on the schematics at tt, ss or ff with every device's contribution, and writes the output noise by block (the levels' strings, their followers, the fed-down Ifc and IQ diodes, the core's own devices, the input and output mirrors, the trim array and the reference) to `doc/records/noise_split_CORNER.txt`. |
| `make model CORNER=tt` | Fits the behavioural model from block runs at one corner (the reference, trim array and input mirror for the bias currents and the input pole, the core alone for w0, Q and gain, the output mirror into the next section for the load pole), runs it in Icarus, and prints its fc and gain against the whole channel's ac run. |
| `make model-check` | Runs the model's self-checking bench in Icarus, which fails on any miss or on a value that is not a number. |
| `make model-record CORNER=tt` | Fits the model at one corner and records its THD against modulation at 200 Hz and 1 kHz and a 100 ms two-tone spectrum into `doc/records/model_CORNER.txt`, with the transistors' THD at the two rows' points beside them. At tt it also draws `doc/thd_model.png` and `doc/twotone_model.png`. |
| `make budget CORES=6` | Runs the fc error budget's block decks and the channel's benches through `signoff sim` at tt, ss_cold and ff_hot, all at 27 C, and prints the shift of fc from C, the reference's resistor, the rest of the reference, the trim array and the slope factor, the 3-sigma mismatch of the core, trim array and reference over 20 samples, and half the largest trim step, summed worst case and root-sum-square against the code range, the 5% row and the channel's measured spread, into `build/budget/budget.txt` (see doc/budget.rst). It exits non-zero when a run fails. |
| `make record BENCH=trim CORNER=ss_cold SAMPLES=200 TEMP=27 VIEW=silicon` | Records a long mismatch run of the trim or of the code sweep (`BENCH=trimsweep`) into `doc/records`, outside CI. `VIEW=silicon` runs it on the core's extraction with Magic's MIM over-count taken out by `tools/silicon_core.tcl`, and the default `VIEW=signoff` on the extraction as the sign-off judges it. |
| `make curves CORES=2` | Runs the ac, trimsweep, trim, startup and noise benches at tt, ss_cold and ff_hot through `signoff sim -j CORES` and draws the datasheet's main curves into `doc` (response.png, response_phase.png, fc_code.png, drift.png, startup.png, noise.png). `build/curves/runs.txt` gives each curve's run folder, command, date and netlist, with the figures worth quoting. It fails when a run fails or a curve comes out empty, and takes about 4 minutes with CORES=2. |
| `make supply` | Trims the channel at tt, 1.8 V, 27 C, holds those codes while vdd steps from 1.62 to 1.98 V, and prints fc and Q with their slopes in %/V. It then sweeps each block alone and prints each one's share of the fc slope. It writes `doc/records/supply_tt.txt` and draws `doc/supply_tt.png`. |
| `make crossings` | Trims the channel once, at 27 C and 1.8 V, with the production trim at four crossings of process and passives (ss and ff, each with res and cap high and low), then holds the chosen codes while the ac bench measures fc and Q at 1.62, 1.8 and 1.98 V and at 0, 27 and 70 C. It writes each crossing's codes, points and drift in service (the largest change of fc from the trimmed fc) and the rows that it meets into `doc/records/crossings.txt`. The two crossings of passives against transistors, which the sign-off's corners leave out, are corners of `tools/crossings.toml`. It takes about 3 minutes, runs outside CI, and exits non-zero when a run fails or a crossing misses a binding row. |
| `make datasheet CORES=6` | Runs the three sign-off configurations, the schematic runs at tt, the curves and the budget, and writes `doc/datasheet.md` from them. It takes about 25 minutes. `tclsh tools/datasheet.tcl write` writes the datasheet again from the runs already in `build`. |
| `make test` | Runs everything that CI runs: the netlists and layouts, the Tcl tests, `signoff run` on each drawn leaf and on the channel, the core's wiring check, and the list of open items. |

`make block CELL=core` runs a leaf's own bench at tt, and `signoff sim benches/blocks/blocks.toml ref_block --corner ss_cold` runs the reference's at any of the sign-off's corners. `make check-wiring` checks the wiring of the core's extraction against the layout's budgets, and `make pictures` draws a picture of each layout into `doc`. The guide Drawn leaves (doc/layout.rst) describes the layouts.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | Signal current, zero mean. A local loop holds the node at about 0.45 V, so that a source's capacitance takes almost no signal current. |
| iout | output | Filtered signal current, to drive the next section's iin. |
| fc4..fc0 | input | fc trim code, static CMOS levels. Ifc = Iu (26 + fcode). Nominal 13. |
| q2..q0 | input | Q trim code, static CMOS levels. IQ = (17 + qcode)/14 Ifc. Nominal 3. |

## Results

The figures below come from `signoff run signoff/gibcanal.toml` on 2026-12-26 00:14 UTC, which ended SIGNOFF OPEN with the row gain_mismatch alone open (see `signoff/pending`), and doc/datasheet.md quotes the same runs. In that run the core and the output mirror are their Magic extractions, and the reference, trim array and input mirror are schematics. The tt schematic column comes from `signoff sim ... --corner tt --schematic` runs of the same benches on 2026-12-25 22:11 UTC. fc and Q are the natural frequency and pole Q of the dominant pole pair, fitted to the magnitude of each response. The benches drive iin through 1 GOhm and 0.5 pF, feed the supply through 10 Ohm and the trim pins through 1 kOhm, and load iout with a second input mirror and reference on a supply of their own. The datasheet (doc/datasheet.md) holds every row, the model's figures, the curves, the budget and the records.

| Row | Limit | tt, schematic | tt | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | Bench |
|---|---|---|---|---|---|---|
| fc at the nominal codes | 3.6 to 4.4 kHz at tt | 4032 Hz | 3808 Hz | | | ac |
| Passband gain | -1 to +1 dB | +0.33 dB | +0.33 dB | +0.20 dB | +0.49 dB | ac |
| Passband gain, 20 mismatch samples | -1 to +1 dB (project row, open) | | -1.35 to +1.90 dB | | | ac |
| fc after trim, 27 C | 3.8 to 4.2 kHz | 4032 Hz | 3998 Hz | 4006 Hz | 3961 Hz | trim |
| fc after trim, 20 mismatch samples | 3.8 to 4.2 kHz | | 3951 to 4048 Hz | 3965 to 4030 Hz | 3943 to 4058 Hz | trim |
| Q after trim, 0/27/70 C | 0.6 to 0.85 | 0.704 to 0.707 | 0.712 to 0.715 | 0.709 to 0.712 | 0.715 to 0.718 | trim |
| fc drift, 0 to 70 C | 12% (stretch 5%) | 3.6% | 3.6% | 4.2% | 3.2% | trim |
| Largest fc step | 4% | | 3.73% | 3.74% | 3.74% | trimsweep |
| Smallest fc step | 0% or more | | 1.75% | 1.74% | 1.75% | trimsweep |
| Steps over 20 mismatch samples | 0 to 4% | | 1.64 to 3.88% | 1.62 to 3.88% | 1.65 to 3.84% | trimsweep |
| Untrimmed fc spread, 20 samples | reported (aim 3%) | | 2.2% (sigma/mean) | | | trimsweep |
| THD, 200 Hz, half the core's DC current | 2% | 0.17% | 0.17% | 0.22% | 0.18% | thd |
| THD, 1 kHz, 90% of the core's DC current | 2% (project row) | 1.28% | 1.50% | 1.78% | 1.27% | thd1k |
| Tails' VDS, groups 1 and 3 | 200 mV (project row) | 246, 246 mV | 246, 246 mV | 232, 232 mV | 266, 267 mV | ac |
| Least VDS of MA to MF | 150 mV (project row) | 266 mV | 266 mV | 300 mV | 216 mV | ac |
| iin above vdd under a 1.5 I_B push | 300 mV (project row) | -1305 mV | -1305 mV | -1090 mV | -1528 mV | overload |
| Recovery after the push | 0.5 ms (project row) | 0.12 ms | 0.13 ms | 0.21 ms | 0.11 ms | overload |
| Largest gain, 40 to 100 kHz | stretch -40 dB | -40.3 dB | -41.7 dB | -45.6 dB | -36.7 dB | ac |
| Gain at 100 kHz against the passband | -45 dB (project row) | -50.4 dB | -49.4 dB | -53.1 dB | -46.3 dB | ac |
| fc slope against the supply, nominal codes | -1.5 to +1.5 %/V (project row) | +0.80 %/V | +0.82 %/V | +1.04 %/V | +0.68 %/V | supply |
| Q slope against the supply, nominal codes | -1.5 to +1.5 %/V (project row) | -0.55 %/V | -0.55 %/V | -0.59 %/V | -0.49 %/V | supply |
| Reference at 90% after a 100 us ramp | 2 ms | 0.158 ms | 0.158 ms | 0.223 ms | 0.116 ms | startup |
| Reference loop gain | below 1 | 0.339 | 0.339 | 0.340 | 0.339 | startup |
| Worst phase margin of the core's and the input mirror's loops | 45 deg | 53.9 deg | 53.9 deg | 56.4 deg | 51.8 deg | stab |
| Supply power, idle | 400 nW at tt (stretch 250 nW) | 326.0 nW | 326.0 nW | | | power |
| Output noise, 100 Hz to 8 kHz | reported | 27.0 pA rms | 26.7 pA rms | 21.7 pA rms | 34.1 pA rms | noise |
| Dynamic range, 90% tone over the noise | 45 dB (project row) | 45.3 dB | 45.4 dB | 45.2 dB | 45.8 dB | noise |
| Model fc against the transistors | 3% | 0.44% | 0.59% | 0.59% | 0.52% | model |
| Model gain against the transistors | 0.5 dB | 0.04 dB | 0.08 dB | 0.10 dB | 0.03 dB | model |

The extraction reads fc about 6% below the schematic. Magic's rules over-count each MIM capacitor by 4.4%, which put fc 3.5% low in a trial that read fc where the phase lagged 90 degrees (see `signoff/pending`), and the real wiring gives the rest. The fc codes are centred on the extraction with that over-count taken out, as a part in silicon would run. At ff, 1.98 V, 70 C the nominal codes put fc near 5.1 kHz, so 40 kHz is only 8 fc and the stopband stretch row misses there. The power stretch goal is missed and printed at every run. The passband gain of 20 mismatch samples spreads beyond the 1 dB of function_gain, and that project row stays open (design notes, The passband gain spreads under mismatch). Every analysis takes Newton's operating point first and a start-up transient where Newton fails, and checks the working state of each reference from both sides and of the core, because ngspice's Newton iteration can land the reference in a false state of the res_xhigh_po model (see the design notes).

The supply bench holds the nominal codes and steps the channel's supply to 1.62, 1.8 and 1.98 V at each corner's process and temperature, with the trim pins following the supply and the next section on its own. Its project rows fc_supply_slope and q_supply_slope hold each slope within 1.5%/V either way, the supply budget of the gibcanal architecture (section "Revision after the drawn core"). The ac bench's gain_100k_db is the gain at 100 kHz against the gain at 100 Hz, which a few femtofarads between the core's input and its output or states would lift. An ideal second-order lowpass at 4 kHz reads -55.9 dB there. The noise bench's dr_db is the rms of a tone at 90% of the core's DC input current, the 1 kHz distortion row's tone, over the output noise from 100 Hz to 8 kHz. The stab bench cuts the core's two forcing loops, its integrator loop, the followers' loops of its two levels and the input mirror's loop, each in a generated copy of its leaf, and reads each loop gain with a Tian probe. It does not probe the trim array's two regulation loops, the start-up boosters of its reference input and of its Q mirror, so the phase margin row does not cover them, and they stand open in `signoff/pending`.

The power bench also prints the supply current of each leaf. It measures them in a second channel built from the same leaves by `tools/meter_supplies.tcl`, which gives each leaf a supply port of its own, on a supply of its own with an ammeter for each leaf, while the row power is judged on the channel top itself. The bench fails when the leaves' sum differs from the channel's own current by more than 0.01%. The copy draws mismatch of its own, so a run with mismatch samples fails too. The table gives the power bench of the same sign-off run at tt, with the core and the output mirror extracted, beside the budget of the gibcanal architecture (section "Blocks and ports"). The input mirror runs above its budget, because its clamp diode carries more current for a lower output noise, and the core's levels' strings, followers and IQ diode take most of the core's share (design notes, The levels raised the output noise).

| Leaf | Supply current | Budget |
|---|---|---|
| ref | 31.91 nA | 32 nA |
| trim | 17.41 nA | 25 nA |
| inmirror | 25.39 nA | 16 nA |
| core | 90.40 nA | 90 nA |
| outmirror | 15.99 nA | 16 nA |
| Sum of the leaves | 181.10 nA | 179 nA |
| Channel | 181.10 nA, 326.0 nW | 322 nW |

The drawn leaves pass their own configurations with SIGNOFF PASS, the core's and the output mirror's both from `signoff run` on 2026-12-25 at 21:59 and 21:57 UTC. The core's own rows run it alone at its nominal currents and at 0.15 and 2.2 of its nominal Ifc and IQ, the span of a bank channel's range code.

| Leaf | Row | Limit | tt | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | Area |
|---|---|---|---|---|---|---|
| core | Q alone at its nominal currents | 0.6 to 0.85 | 0.713 | 0.712 | 0.715 | 67,983 um2 |
| core | Least VDS of MA to MF at its nominal currents | 150 mV (project row) | 266 mV | 306 mV | 205 mV | |
| core | Least VDS of MA to MF at 0.15 and 2.2 of Ifc and IQ | 118 mV (project row) | 215, 288 mV | 262, 311 mV | 145, 230 mV | |
| core | Q at 0.15 and 2.2 of Ifc and IQ | 0.6 to 0.85 (project row) | 0.705, 0.722 | 0.703, 0.717 | 0.709, 0.725 | |
| core | Passband gain at 0.15 and 2.2 of Ifc and IQ | -1 to +1 dB (project row) | +0.01, +0.11 dB | -0.04, +0.03 dB | +0.06, +0.15 dB | |
| outmirror | Gain at 100 Hz | -0.5 to +0.5 dB | +0.13 dB | +0.08 dB | +0.22 dB | 910 um2 |

Records too long for CI are kept in `doc/records` with the command and date that made each. The mismatch trims run on the core's extraction with Magic's MIM over-count taken out (`make record VIEW=silicon`), on which the fc codes are centred.

| Record | Result |
|---|---|
| Trim, 100 samples at ss with res and cap low, 27 C (2026-12-25 21:43) | 100 inside 3.8 to 4.2 kHz (3936 to 4068 Hz), fc codes 1 to 5, Q codes 2 to 4, none pinned |
| Trim, 100 samples at ff with res and cap high, 27 C (2026-12-25 21:43) | 100 inside 3.8 to 4.2 kHz (3964 to 4039 Hz), fc codes 22 to 30, Q codes 2 to 4, none pinned |
| Crossings in service, ss and ff with res and cap high and low, trimmed at 27 C and 1.8 V (2026-12-25 20:42) | every crossing meets the fc, Q and 12% drift rows and the 5% stretch, at fc codes 26, 5, 4 and 28, with fc in service from -3.16 to +4.26% of its trimmed value and Q from 0.708 to 0.720 |
| Supply sweep at tt (2026-12-25 21:39) | fc +0.81%/V (0.29% over the range) and Q -0.56%/V at the codes trimmed at 1.8 V |
| Model at tt, ss_cold and ff_hot (2026-12-25 21:11 to 21:25) | THD against modulation and a two-tone spectrum. The model reads 0.42 to 0.55 of the transistors' THD at 1 kHz and 90%, and about a fifth at 200 Hz and 50% |
| fc error budget (2026-12-25 22:47) | blocks' mismatch 9.2% (3 sigma), RSS inside the code range at every corner, trimmed fc within 2.4% in the worst case; see doc/budget.rst |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | The five leaves: ref, trim (typed out by `trim_generate.tcl`), inmirror, core, outmirror. |
| spice | The channel top `gibcanal`, hand-written above the leaves, and ngspice's start-up file. |
| benches | The sign-off benches, their shared fixtures and the working-state checks of the references and the cores in `include/`, the Tcl figures in `post/`, the production trim `trim.tcl`, the model bench `model.tcl`, each leaf's own bench in `blocks/` with a configuration that runs the reference's at the corners, and the fc budget's decks with their configuration in `budget/`. |
| model | The real-number SystemVerilog model of the channel, its frequency-response and tone benches, and its self-checking bench. |
| tcl | Response measurements, the trim search, the ngspice runner, the model's fit, the supply sweep's readers, the fc budget's readers and arithmetic, the crossings' readers and arithmetic, and the MIM over-count's measurement and removal (`silicon.tcl`). |
| tests | Tcl tests, their cases, and the planted faults. |
| tools | The runner of one bench, the core's extraction for silicon (`silicon_core.tcl`) with the channel's configuration on it for the records (`silicon.toml`), the wire cutter for the loop probes, the metered copy of the channel top for the power bench, the test script, the mismatch sensitivity, the noise split and the record scripts, the fc budget's runner, the model's records, the datasheet writer, the core's wiring check, the layout pictures, the runner of the datasheet's curves with their gnuplot scripts in `plots/`, and the crossings record with its configuration of corners. |
| layout | The Magic script that draws the drawn leaves with the kit's generators. |
| signoff | The configurations of the channel, the output mirror and the core, the copies of the locked limits, and `pending`, the list of open items. |
| doc | The datasheet, the design review, the notes on design failures, the guide to the drawn leaves with their pictures, the fc error budget, the datasheet's curves, and the long records in `records/`. |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, xschem, Magic, KLayout, Icarus Verilog and tclsh with tcltest. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. `make curves`, `make supply`, `make model-record` and `make datasheet` also need gnuplot, which CI does not use. `.ci/run` installs the Debian packages that are missing and then calls `make test`, whose last line reads `N passed, N failed`.
