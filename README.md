# gibcanal

gibcanal is one channel of the analog filter bank in a cochlear-implant sound processor. It is a current-mode, second-order log-domain lowpass on the SKY130 kit (sky130A), trimmed to a cut-off of 4 kHz and a Q of 0.707, and it draws about 343 nW from a 1.8 V supply. It works from 1.62 to 1.98 V over 0 to 70 C.

The core is a gate-domain log-domain biquad. Its two 9.3 pF MIM capacitors sit on the gates of nfet_01v8_lvt translinear groups in weak inversion, so that w0 = Ifc/(n UT C) and Q = Ifc/IQ. The input diode and the output reader are regular-VT nfet_01v8, which lifts the capacitor states one regular VGS above vss and leaves each group's tail 0.2 V of headroom. The core's cascodes take their gates from a quiet level stacked on the IQ diode, so no gate carries the input signal. The input mirror holds iin at a low impedance with a local loop and clamps it inside the supply under overload. A beta-multiplier reference on res_xhigh_po with a res_high_po section gives Iref = UT ln(K)/R, which removes UT from w0. A 5-bit fc trim and a 3-bit Q trim on static pins take out what remains of R, C and n. The core and the output mirror are drawn in Magic, and the channel's rows simulate their extractions.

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
| `make sensitivity` | Steps each device's VT by 1 mV at tt and writes each device's share of the untrimmed fc and Q spread to `doc/records/sensitivity_tt.txt`. |
| `make model CORNER=tt` | Fits the behavioural model from block runs at one corner (the reference, trim array and input mirror for the bias currents and the input pole, the core alone for w0, Q and gain, the output mirror into the next section for the load pole), runs it in Icarus, and prints its fc and gain against the whole channel's ac run. |
| `make model-check` | Runs the model's self-checking bench in Icarus, which fails on any miss or on a value that is not a number. |
| `make model-record CORNER=tt` | Fits the model at one corner and records its THD against modulation at 200 Hz and 1 kHz and a 100 ms two-tone spectrum into `doc/records/model_CORNER.txt`, with the transistors' THD at the two rows' points beside them. At tt it also draws `doc/thd_model.png` and `doc/twotone_model.png`. |
| `make budget CORES=6` | Runs the fc error budget's block decks and the channel's benches through `signoff sim` at tt, ss_cold and ff_hot, all at 27 C, and prints the shift of fc from C, the reference's resistor, the rest of the reference, the trim array and the slope factor, the 3-sigma mismatch of the core, trim array and reference over 20 samples, and half the largest trim step, summed worst case and root-sum-square against the code range, the 5% row and the channel's measured spread, into `build/budget/budget.txt` (see doc/budget.rst). It exits non-zero when a run fails. |
| `make record BENCH=trim CORNER=ss_cold SAMPLES=200 TEMP=27` | Records a long mismatch run of the trim or of the code sweep (`BENCH=trimsweep`) into `doc/records`, outside CI. |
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
| fc4..fc0 | input | fc trim code, static CMOS levels. Ifc = Iu (28 + fcode). Nominal 13. |
| q2..q0 | input | Q trim code, static CMOS levels. IQ = (21 + qcode)/14 Ifc. Nominal 3. |

## Results

The figures below come from `make datasheet` on 2026-12-24, whose `signoff run signoff/gibcanal.toml` ended SIGNOFF OPEN with the 1 kHz THD row open. In that run the core and the output mirror are their Magic extractions, and the reference, trim array and input mirror are schematics. The tt schematic column comes from `signoff sim ... --corner tt --schematic` runs of the same benches in the same pass. The benches drive iin through 1 GOhm and 0.5 pF, feed the supply through 10 Ohm and the trim pins through 1 kOhm, and load iout with a second input mirror and reference on a supply of their own. The datasheet (doc/datasheet.md) holds every row, the model's figures, the curves, the budget and the records.

| Row | Limit | tt, schematic | tt | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | Bench |
|---|---|---|---|---|---|---|
| fc at the nominal codes | 3.6 to 4.4 kHz at tt | 4210 Hz | 3938 Hz | | | ac |
| Passband gain | -1 to +1 dB | +0.10 dB | +0.10 dB | -0.02 dB | +0.25 dB | ac |
| fc after trim, 27 C | 3.8 to 4.2 kHz | 4023 Hz | 4024 Hz | 4019 Hz | 3944 Hz | trim |
| fc after trim, 20 mismatch samples | 3.8 to 4.2 kHz | | 3967 to 4040 Hz | 3972 to 4029 Hz | 3959 to 4059 Hz | trim |
| Q after trim, 0/27/70 C | 0.6 to 0.85 | 0.692 to 0.707 | 0.704 to 0.720 | 0.692 to 0.709 | 0.695 to 0.705 | trim |
| fc drift, 0 to 70 C | 12% (stretch 5%) | 4.3% | 4.4% | 5.0% | 3.8% | trim |
| Largest fc step | 4% | | 3.29% | 3.30% | 3.28% | trimsweep |
| Smallest fc step | 0% or more | | 1.52% | 1.53% | 1.51% | trimsweep |
| Steps over 20 mismatch samples | 0 to 4% | | 1.45 to 3.38% | | | trimsweep |
| Untrimmed fc spread, 20 samples | reported (aim 3%) | | 2.2% (sigma/mean) | | | trimsweep |
| THD, 200 Hz, half the core's DC current | 2% | 0.19% | 0.20% | 0.26% | 0.19% | thd |
| THD, 1 kHz, 90% of the core's DC current | 2% (project row) | 1.72% | 2.03% | 2.70% | 1.57% | thd1k |
| Tails' VDS, groups 1 and 3 | 200 mV (project row) | 220, 216 mV | 220, 216 mV | 211, 208 mV | 235, 230 mV | ac |
| iin above vdd under a 1.5 I_B push | 300 mV (project row) | -1305 mV | -1305 mV | -1090 mV | -1528 mV | overload |
| Recovery after the push | 0.5 ms (project row) | 0.13 ms | 0.14 ms | 0.04 ms | 0.11 ms | overload |
| Largest gain, 40 to 100 kHz | stretch -40 dB | -36.0 dB | -41.3 dB | -42.4 dB | -33.1 dB | ac |
| Reference at 90% after a 100 us ramp | 2 ms | 0.121 ms | 0.121 ms | 0.164 ms | 0.095 ms | startup |
| Reference loop gain | below 1 | 0.330 | 0.330 | 0.333 | 0.327 | startup |
| Worst loop phase margin | 45 deg | 65.8 deg | 65.8 deg | 67.1 deg | 64.2 deg | stab |
| Supply power, idle | 400 nW at tt (stretch 250 nW) | 343.0 nW | 343.0 nW | | | power |
| Output noise, 100 Hz to 8 kHz | reported | 22.9 pA rms | 22.7 pA rms | 18.2 pA rms | 29.4 pA rms | noise |
| Model fc against the transistors | 3% | 0.11% | 0.09% | 0.08% | 0.11% | model |
| Model gain against the transistors | 0.5 dB | 0.09 dB | 0.09 dB | 0.11 dB | 0.07 dB | model |

The extraction reads fc about 6% below the schematic, of which 3.5% is an over-count of the MIM capacitors by Magic's rules (see `signoff/pending`), and the fc codes are centred on the extraction. At ff, 1.98 V, 70 C the nominal codes put fc at 5.3 kHz, so 40 kHz is only 8 fc and the stopband stretch row misses there. The power stretch goal is missed and printed at every run. The 1 kHz THD row is over 2% at tt and at ss, 1.62 V, 0 C, and stands in `signoff/pending` with its attempts. With the codes trimmed at 1.8 V and the reference cascoded, fc moves by +1.04%/V (0.37% over the range) and Q by -7.0%/V from 1.62 to 1.98 V at tt (`doc/records/supply_tt.txt`, from `make supply`). The figures in the tables above were run before the reference's cascodes. Every analysis takes its operating point from a start-up transient and checks each reference's working state there, because ngspice's Newton iteration can land the reference in a false state of the res_xhigh_po model (see the design notes).

The supply bench holds the nominal codes and steps the channel's supply to 1.62, 1.8 and 1.98 V at each corner's process and temperature, with the trim pins following the supply and the next section on its own. Its project rows fc_supply_slope and q_supply_slope hold the slope of fc and of Q within 1.5%/V either way, the supply budget of the gibcanal architecture (section "Revision after the drawn core"). They were added after the datasheet's run, and they miss at every corner, so they stand in `signoff/pending`. The table gives `signoff sim signoff/gibcanal.toml supply --corner X` on 2026-12-24, with the core and the output mirror extracted.

| Figure | tt | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C |
|---|---|---|---|
| fc slope, 1.62 to 1.98 V | +7.06 %/V | +7.68 %/V | +6.51 %/V |
| Q slope, 1.62 to 1.98 V | -6.82 %/V | -7.49 %/V | -5.82 %/V |

The ac bench also prints gain_100k_db, the gain at 100 kHz against the gain at 100 Hz, which no row judges yet. An ideal second-order lowpass at 4 kHz reads -55.9 dB there. On 2026-12-24 `signoff sim signoff/gibcanal.toml ac --corner X` read -42.0 dB at tt, -42.8 dB at ss, 1.62 V, 0 C and -42.1 dB at ff, 1.98 V, 70 C on the extracted core, and the same runs with `--schematic` read -53.3, -57.3 and -47.5 dB.

The power bench also prints the supply current of each leaf. It measures them in a second channel built from the same leaves by `tools/meter_supplies.tcl`, which gives each leaf a supply port of its own, on a supply of its own with an ammeter for each leaf, while the row power is judged on the channel top itself. The bench fails when the leaves' sum differs from the channel's own current by more than 0.01%. The copy draws mismatch of its own, so a run with mismatch samples fails too. The table gives `signoff sim signoff/gibcanal.toml power --corner tt` on 2026-12-24, with the core and the output mirror extracted, beside the budget of the gibcanal architecture (section "Blocks and ports").

| Leaf | Supply current | Budget |
|---|---|---|
| ref | 31.79 nA | 32 nA |
| trim | 21.02 nA | 25 nA |
| inmirror | 22.00 nA | 16 nA |
| core | 100.20 nA | 90 nA |
| outmirror | 15.57 nA | 16 nA |
| Sum of the leaves | 190.57 nA | 179 nA |
| Channel | 190.57 nA, 343.0 nW | 322 nW |

The drawn leaves pass their own configurations with SIGNOFF PASS in the same pass.

| Leaf | Row | Limit | tt | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | Area |
|---|---|---|---|---|---|---|
| core | Q alone at its nominal currents | 0.6 to 0.85 | 0.724 | 0.735 | 0.717 | 50,574 um2 |
| outmirror | Gain at 100 Hz | -0.5 to +0.5 dB | +0.13 dB | +0.08 dB | +0.22 dB | 910 um2 |

Records too long for CI are kept in `doc/records` with the command and date that made each. The 200-sample trim and sweep records and the sensitivity record were made before the cascodes that now hold the trim array's mirror against the supply.

| Record | Result |
|---|---|
| Trim, 200 samples at ss_cold, 27 C | 200 inside 3.8 to 4.2 kHz, fc codes 21 to 31 (one sample pinned at 31), no Q code pinned |
| Trim, 200 samples at ff_hot, 27 C | 200 inside 3.8 to 4.2 kHz, fc codes 1 to 6, one sample with its Q code pinned |
| Code sweep, 200 samples at ss_cold, 0 C | 200 monotonic, largest step 3.48%, carry 1 to 2 at 2.87 to 3.48%, carry 3 to 4 at 2.43 to 3.44% |
| Sensitivity at tt | 3.0% of untrimmed fc spread in all (core 2.6%, reference 1.3%, trim array 0.6%), against 8.1% in the first cut |
| Crossings in service, ss and ff with res and cap high and low, trimmed at 27 C and 1.8 V | every crossing meets the fc, Q and 12% drift rows, with drift in service from +5.20 to +6.10% at 1.98 V and 70 C, so every crossing misses the 5% stretch, and Q from 0.696 to 0.735 |
| Supply sweep at tt | fc +7.05%/V (2.53% over the range), Q -6.8%/V, against +8.48%/V before the trim array's cascodes |
| Model at tt, ss_cold and ff_hot | THD against modulation and a two-tone spectrum; the model reads about a third of the transistors' THD at 1 kHz |
| fc error budget | see doc/budget.rst |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | The five leaves: ref, trim (typed out by `trim_generate.tcl`), inmirror, core, outmirror. |
| spice | The channel top `gibcanal`, hand-written above the leaves, and ngspice's start-up file. |
| benches | The sign-off benches, their shared fixture and the references' working-state check in `include/`, the Tcl figures in `post/`, the production trim `trim.tcl`, the model bench `model.tcl`, each leaf's own bench in `blocks/` with a configuration that runs the reference's at the corners, and the fc budget's decks with their configuration in `budget/`. |
| model | The real-number SystemVerilog model of the channel, its frequency-response and tone benches, and its self-checking bench. |
| tcl | Response measurements, the trim search, the ngspice runner, the model's fit, the supply sweep's readers, the fc budget's readers and arithmetic, and the crossings' readers and arithmetic. |
| tests | Tcl tests, their cases, and the planted faults. |
| tools | The runner of one bench, the wire cutter for the loop probes, the metered copy of the channel top for the power bench, the test script, the mismatch sensitivity and record scripts, the fc budget's runner, the model's records, the datasheet writer, the core's wiring check, the layout pictures, the runner of the datasheet's curves with their gnuplot scripts in `plots/`, and the crossings record with its configuration of corners. |
| layout | The Magic script that draws the drawn leaves with the kit's generators. |
| signoff | The configurations of the channel, the output mirror and the core, the copies of the locked limits, and `pending`, the list of open items. |
| doc | The datasheet, the design review, the notes on design failures, the guide to the drawn leaves with their pictures, the fc error budget, the datasheet's curves, and the long records in `records/`. |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, xschem, Magic, KLayout, Icarus Verilog and tclsh with tcltest. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. `make curves`, `make supply`, `make model-record` and `make datasheet` also need gnuplot, which CI does not use. `.ci/run` installs the Debian packages that are missing and then calls `make test`, whose last line reads `N passed, N failed`.
