# gibcanal

gibcanal is one channel of the analog filter bank in a cochlear-implant sound processor. It is a current-mode, second-order log-domain lowpass on the SKY130 kit (sky130A), trimmed to a cut-off of 4 kHz and a Q of 0.707, and it draws about 313 nW from a 1.8 V supply. It works from 1.62 to 1.98 V over 0 to 70 C.

The core is a gate-domain log-domain biquad. Its two 10 pF MIM capacitors sit on the gates of nfet_01v8_lvt devices in weak inversion, and two source-coupled translinear groups compute the capacitor currents, so that w0 = Ifc/(n UT C) and Q = Ifc/IQ. A beta-multiplier reference on res_xhigh_po with a res_high_po section gives Iref = UT ln(K)/R, which removes UT from w0. A 5-bit fc trim and a 3-bit Q trim on static pins take out what remains of R, C and n.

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

You need the sky130A kit under `$PDK_ROOT`, ngspice, xschem, tclsh with tcltest, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim BENCH=ac CORNER=tt TEMP=27` | Runs one bench at one corner (tt, ss or ff) and prints its figures, each tagged schematic or extracted. |
| `make test` | Runs everything that CI runs: the netlists, the Tcl tests, `signoff run` on the whole configuration and on each drawn leaf, the core's wiring check, and the list of open items. |

`make trim CORNER=ff TEMP=27` runs the production trim at one corner and prints the codes it chose with fc and Q before and after trim. `make block CELL=core` runs a leaf's own bench at tt.

The drawn leaves need Magic and KLayout as well. The guide Drawn leaves describes them.

| Command | What it does |
|---|---|
| `make layout` | Draws the output mirror and the core in Magic, into `build/layout`. |
| `signoff run signoff/outmirror.toml` | Signs off the drawn output mirror alone, with both DRC decks, LVS, extraction and its gain row at tt, ss_cold and ff_hot. |
| `signoff run signoff/core.toml` | Signs off the drawn core alone in the same way, with its Q row and its planted layout fault. |
| `make check-wiring` | Checks the wiring of the core's extraction against the layout's budgets. |
| `make pictures` | Draws a picture of each layout into `doc`. |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | Signal current, zero mean. A local loop holds the node at about 0.45 V, so that a source's capacitance takes almost no signal current. |
| iout | output | Filtered signal current, to drive the next section's iin. |
| fc4..fc0 | input | fc trim code, static CMOS levels. Ifc = Iu (28 + fcode). Nominal 13. |
| q2..q0 | input | Q trim code, static CMOS levels. IQ = (18 + qcode)/14 Ifc. Nominal 3. |

## Results

Every figure below comes from the transistor schematics, since the channel's configuration simulates no drawn block yet. They were made by one run of `make test` (its `signoff run signoff/gibcanal.toml`) on a clean clone on 2026-12-24, whose verdict was SIGNOFF OPEN with only the model rows open. The benches drive iin through 1 GOhm and 0.5 pF, feed the supply through 10 Ohm and the trim pins through 1 kOhm, and load iout with a second input mirror and reference on a supply of their own.

| Row | Limit | tt | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | Bench |
|---|---|---|---|---|---|
| fc at the nominal codes | 3.6 to 4.4 kHz at tt | 4014 Hz | 3017 Hz | 5514 Hz | ac |
| Passband gain | -1 to +1 dB | -0.06 dB | -0.24 dB | +0.11 dB | ac |
| fc after trim, 27 C | 3.8 to 4.2 kHz | 4004 Hz (13, 4) | 3974 Hz (26, 4) | 4025 Hz (2, 4) | trim |
| Q after trim, 0/27/70 C | 0.6 to 0.85 | 0.695/0.693/0.691 | 0.694/0.692/0.690 | 0.697/0.694/0.692 | trim |
| fc drift, 0 to 70 C | 12% (stretch 5%) | 5.2% | 5.9% | 4.6% | trim |
| Largest fc step | 4% | 3.13% | 3.14% | 3.09% | trimsweep |
| Smallest fc step | 0% or more | 1.43% | 1.44% | 1.42% | trimsweep |
| Steps over 20 mismatch samples | 0 to 4% | 1.34 to 3.26% | | | trimsweep |
| Untrimmed fc spread under mismatch | reported | 7.8% (sigma/mean) | | | trimsweep |
| THD, 200 Hz, half the core's DC current | 2% | 0.34% | 0.35% | 0.36% | thd |
| Reference at 90% after a 100 us ramp | 2 ms | 0.082 ms | 0.146 ms | 0.066 ms | startup |
| Reference loop gain | below 1 | 0.331 | 0.335 | 0.329 | startup |
| Worst loop phase margin | 45 deg | 66.5 deg | 67.5 deg | 64.2 deg | stab |
| Supply power, idle | 400 nW at tt (stretch 250 nW) | 313 nW | | | power |
| Output noise, 100 Hz to 8 kHz | reported | 24.9 pA rms | 20.0 pA rms | 31.6 pA rms | noise |

The trim row gives the chosen fcode and qcode in parentheses. The drift and power stretch goals are missed and printed at every run. The behavioural model is not built yet, and `signoff/pending` lists it. The output mirror is drawn and passes its own sign-off with a gain of -0.07, -0.06 and -0.08 dB at tt, ss_cold and ff_hot on its extraction. The core is drawn too and passes its own sign-off with a Q of 0.727, 0.722 and 0.737 at tt, ss_cold and ff_hot on its extraction. The channel's rows do not simulate either extraction yet.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | The five leaves: ref, trim (typed out by `trim_generate.tcl`), inmirror, core, outmirror. |
| spice | The channel top `gibcanal`, hand-written above the leaves, and ngspice's start-up file. |
| benches | The sign-off benches, their shared fixture in `include/`, the Tcl figures in `post/`, the production trim `trim.tcl`, and each leaf's own bench in `blocks/`. |
| tcl | Response measurements, the trim search and the ngspice runner. |
| tests | Tcl tests, their cases, and the planted faults. |
| tools | The runner of one bench, the wire cutter for the loop probes, the test script, the core's wiring check and the layout pictures. |
| layout | The Magic script that draws the drawn leaves with the kit's generators. |
| signoff | The configurations of the channel, the output mirror and the core, the copies of the locked limits, and `pending`, the list of open items. |
| doc | The design review, the notes on design failures, and the guide to the drawn leaves with their pictures. |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, xschem and tclsh with tcltest. `.ci/run` installs the Debian packages that are missing and then calls `make test`.
