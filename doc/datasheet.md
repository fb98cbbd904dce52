# gibcanal datasheet

gibcanal is one channel of the analog filter bank in a cochlear-implant sound processor. It is a current-mode, second-order log-domain lowpass on SKY130 (sky130A), trimmed to a cut-off of 4 kHz and a Q of 0.707. A 5-bit fc code and a 3-bit Q code on static pins take out the spread of R, C and the slope factor. The channel takes a zero-mean signal current at iin, adds its own bias I_B of about 8 nA, filters the sum in a gate-domain biquad on two MIM capacitors, and returns the filtered signal current at iout, where it can drive the next section's iin.

The natural frequency is w0 = Ifc/(n UT C) and Q = Ifc/IQ. The benches read fc and Q in the same terms, as the natural frequency and pole Q of the dominant pole pair fitted to the magnitude of iout over the input current from fc/100 to 1.5 fc. The reference gives Iref = UT ln(K)/R on res_xhigh_po, so UT drops out of w0 and the trim removes R, C and n at 27 C.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | Signal current, zero mean, up to the bias I_B in amplitude. A local loop holds the node near 0.45 V and clamps it inside the supply under overload. |
| iout | output | Filtered signal current, to the next section's iin. |
| fc4..fc0 | input | fc code, static CMOS levels. Ifc = Iu (26 + fcode), nominal 13. |
| q2..q0 | input | Q code, static CMOS levels. IQ = (17 + qcode)/14 Ifc, nominal 3. |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Trim | at 27 C, by the production search of `make trim` |
| Source at iin | 1 GOhm and 0.5 pF in the benches |
| Load at iout | the next section's input mirror, on its own supply |
| Supply power | 400 nW at most at tt, 1.8 V, 27 C |

## Results

The extracted columns come from `signoff run signoff/gibcanal.toml` on 2026-12-26 00:14 UTC (verdict OPEN). In that run the core and the output mirror are their Magic extractions and the reference, trim array and input mirror are schematics. The schematic column comes from `signoff sim signoff/gibcanal.toml ac trim thd thd1k startup power noise stab overload model supply --corner tt --schematic --samples 0` on 2026-12-25 22:11 UTC. Mismatch rows run only in the sign-off run. The benches drive iin through 1 GOhm and 0.5 pF, feed the supply through 10 Ohm and the trim pins through 1 kOhm, and load iout with a second input mirror and reference on a supply of their own. The stab bench cuts the core's two forcing loops, its integrator loop, the followers' loops of its two levels and the input mirror's loop, each in a generated copy of its leaf, and reads each loop gain with a Tian probe. It does not probe the trim array's two regulation loops, the start-up boosters of its reference input and of its Q mirror, so the phase margin row does not cover them (see Open items).

| Figure | Limit | tt, schematic | tt, 1.8 V, 27 C, extracted | ss, 1.62 V, 0 C, extracted | ff, 1.98 V, 70 C, extracted | Bench |
|---|---|---|---|---|---|---|
| fc at the nominal codes | 3.6 to 4.4 kHz at tt | 4032 Hz | 3808 Hz |  |  | ac |
| Passband gain at 100 Hz | -1 to +1 dB | +0.33 dB | +0.33 dB | +0.20 dB | +0.49 dB | ac |
| fc after trim, 27 C | 3.8 to 4.2 kHz | 4032 Hz | 3998 Hz | 4006 Hz | 3961 Hz | trim |
| fc after trim, 20 mismatch samples | 3.8 to 4.2 kHz (project row) |  | 3951 to 4048 Hz | 3965 to 4030 Hz | 3943 to 4058 Hz | trim |
| Q after trim, 0, 27 and 70 C | 0.6 to 0.85 | 0.704 to 0.707 | 0.712 to 0.715 | 0.709 to 0.712 | 0.715 to 0.718 | trim |
| fc drift from 0 to 70 C | 12% (stretch 5%) | 3.6% | 3.6% | 4.2% | 3.2% | trim |
| Largest fc step | 4% |  | 3.73% | 3.74% | 3.74% | trimsweep |
| Smallest fc step | 0% or more |  | 1.75% | 1.74% | 1.75% | trimsweep |
| Largest fc step, 20 mismatch samples | 4% |  | 3.69 to 3.88% | 3.70 to 3.88% | 3.64 to 3.84% | trimsweep |
| Smallest fc step, 20 mismatch samples | 0% or more |  | 1.64 to 1.77% | 1.62 to 1.76% | 1.65 to 1.77% | trimsweep |
| Untrimmed fc spread, 20 samples (sigma/mean) | reported |  | 2.2% |  |  | trimsweep |
| THD, 200 Hz at half the core's DC current | 2% | 0.17% | 0.17% | 0.22% | 0.18% | thd |
| THD, 1 kHz at 90% of the core's DC current | 2% (project row) | 1.28% | 1.50% | 1.78% | 1.27% | thd1k |
| Tail VDS of translinear group 1 | 200 mV (project row) | 246 mV | 246 mV | 232 mV | 266 mV | ac |
| Tail VDS of translinear group 3 | 200 mV (project row) | 246 mV | 246 mV | 232 mV | 267 mV | ac |
| Least VDS of the translinear devices MA to MF | 150 mV (project row) | 266 mV | 266 mV | 300 mV | 216 mV | ac |
| Passband gain, 20 mismatch samples | -1 to +1 dB at tt (project row) |  | -1.35 to +1.90 dB |  |  | ac |
| Largest gain from 40 to 100 kHz | stretch -40 dB | -40.3 dB | -41.7 dB | -45.6 dB | -36.7 dB | ac |
| Gain at 100 kHz against the passband | -45 dB (project row) | -50.4 dB | -49.4 dB | -53.1 dB | -46.3 dB | ac |
| iin above vdd under a 1.5 I_B push | 300 mV (project row) | -1305 mV | -1305 mV | -1090 mV | -1528 mV | overload |
| Recovery after the push | 0.5 ms (project row) | 0.12 ms | 0.13 ms | 0.21 ms | 0.11 ms | overload |
| Reference at 90% after a 100 us ramp | 2 ms | 0.158 ms | 0.158 ms | 0.223 ms | 0.116 ms | startup |
| Reference loop gain | below 1 (project row) | 0.339 | 0.339 | 0.340 | 0.339 | startup |
| Worst phase margin of the core's and the input mirror's loops | 45 deg | 53.9 deg | 53.9 deg | 56.4 deg | 51.8 deg | stab |
| fc slope against the supply, nominal codes | -1.5 to +1.5 %/V (project row) | +0.80 %/V | +0.82 %/V | +1.04 %/V | +0.68 %/V | supply |
| Q slope against the supply, nominal codes | -1.5 to +1.5 %/V (project row) | -0.55 %/V | -0.55 %/V | -0.59 %/V | -0.49 %/V | supply |
| Supply power, idle | 400 nW at tt (stretch 250 nW) | 326.0 nW | 326.0 nW |  |  | power |
| Output noise, 100 Hz to 8 kHz | reported | 27.0 pA rms | 26.7 pA rms | 21.7 pA rms | 34.1 pA rms | noise |
| Dynamic range, 90% tone over the noise | 45 dB (project row) | 45.3 dB | 45.4 dB | 45.2 dB | 45.8 dB | noise |
| Model fc against the transistors | 3% | 0.44% | 0.59% | 0.59% | 0.52% | model |
| Model gain against the transistors | 0.5 dB | 0.04 dB | 0.08 dB | 0.10 dB | 0.03 dB | model |

## Model against the transistors

The behavioural model (model/gibcanal_model.sv) is the input node's pole, the two log-domain integrators in their linear form and the load node's pole. The model bench fits it at each corner from block runs (the reference, trim array and input mirror for the bias currents and the input pole, the core alone for w0, Q and gain, the output mirror into the next section for the load pole), runs it in Icarus, and reads its fc and Q as the natural frequency and pole Q of its dominant pole pair, as the transistors' are read. The figures come from the same sign-off run.

| Corner | Channel fc | Model fc | Error | Channel Q | Model Q | Channel gain | Model gain | Error |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 3808 Hz | 3785 Hz | 0.59% | 0.713 | 0.714 | +0.33 dB | +0.25 dB | 0.08 dB |
| ss, 1.62 V, 0 C | 2936 Hz | 2919 Hz | 0.59% | 0.710 | 0.710 | +0.20 dB | +0.10 dB | 0.10 dB |
| ff, 1.98 V, 70 C | 5110 Hz | 5083 Hz | 0.52% | 0.717 | 0.716 | +0.49 dB | +0.46 dB | 0.03 dB |

At tt the fit gives a natural frequency of 3786 Hz and Q 0.714 for the core alone, an input pole of 373 kHz and a load pole of 267 kHz. Each pole is the real pole that gives its block's phase lag at the core's natural frequency, since the input mirror's local loop peaks near 40 kHz.

## Drawn leaves

| Leaf | Row | Limit | tt, 1.8 V, 27 C | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | Area | Verdict |
|---|---|---|---|---|---|---|---|
| core | Q alone at its nominal currents | 0.6 to 0.85 | 0.713 | 0.712 | 0.715 | 67983 um2 | PASS |
| core | Least VDS of MA to MF at its nominal currents | 150 mV (project row) | 266 mV | 306 mV | 205 mV | | |
| core | Least VDS of MA to MF at 0.15 and 2.2 of its Ifc and IQ | 118 mV (project row) | 215 to 288 mV | 262 to 311 mV | 145 to 230 mV | | |
| core | Q at 0.15 and 2.2 of its Ifc and IQ | 0.6 to 0.85 (project row) | 0.705 to 0.722 | 0.703 to 0.717 | 0.709 to 0.725 | | |
| core | Gain at 0.15 and 2.2 of its Ifc and IQ | -1 to +1 dB (project row) | +0.01 to +0.11 dB | -0.04 to +0.03 dB | +0.06 to +0.15 dB | | |
| outmirror | Gain at 100 Hz | -0.5 to +0.5 dB | +0.13 dB | +0.08 dB | +0.22 dB | 910 um2 | PASS |

The core's row comes from `signoff run signoff/core.toml` on 2026-12-25 21:59 UTC and the output mirror's from `signoff run signoff/outmirror.toml` on 2026-12-25 21:57 UTC. Each runs Magic's DRC, the kit's KLayout deck, LVS and the extraction before the row. The guide Drawn leaves (doc/layout.rst) describes the layouts.

![core layout](core_layout.png)

## Curves

`make curves` makes the runs below and draws each plot with gnuplot. Each plot names its command, date and netlist.

### Response at the nominal codes

![Response at the nominal codes](response.png)

![Response at the nominal codes](response_phase.png)

- Run folder: build/curves/runs/response_schematic/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 1 --out build/curves/runs/response_schematic
- Date: 2026-12-25 22:13 UTC
- Netlist: schematic
- fc: tt 4032 Hz, Q 0.706, gain at 100 Hz +0.33 dB; ss_cold 3090 Hz, Q 0.703, gain at 100 Hz +0.19 dB; ff_hot 5454 Hz, Q 0.708, gain at 100 Hz +0.51 dB
- Run folder: build/curves/runs/response_extracted/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/curves/runs/response_extracted
- Date: 2026-12-25 22:14 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- fc: tt 3807 Hz, Q 0.713, gain at 100 Hz +0.33 dB; ss_cold 2936 Hz, Q 0.710, gain at 100 Hz +0.20 dB; ff_hot 5110 Hz, Q 0.717, gain at 100 Hz +0.49 dB

### fc against the fc code at the nominal Q code

![fc against the fc code at the nominal Q code](fc_code.png)

- Run folder: build/curves/runs/fc_code/spec
- Command: signoff sim signoff/gibcanal.toml trimsweep --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/curves/runs/fc_code
- Date: 2026-12-25 22:15 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- fc from code 0 to code 31: tt 2566.0 to 5517.1 Hz; ss_cold 1980.4 to 4249.4 Hz; ff_hot 3446.4 to 7404.9 Hz

### Trimmed fc against temperature

![Trimmed fc against temperature](drift.png)

- Run folder: build/curves/runs/trim/spec
- Command: signoff sim signoff/gibcanal.toml trim --corner tt,ss_cold,ff_hot --at temp=27 --samples 0 -j 1 --out build/curves/runs/trim
- Date: 2026-12-25 22:26 UTC
- Netlist: extracted core and outmirror, schematic ref, trim, inmirror
- Run folder: build/curves/runs/drift_tt/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt --at fcode=15 --at qcode=3 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 1 --out build/curves/runs/drift_tt
- Date: 2026-12-25 22:31 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Run folder: build/curves/runs/drift_ss_cold/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner ss_cold --at fcode=26 --at qcode=3 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 1 --out build/curves/runs/drift_ss_cold
- Date: 2026-12-25 22:33 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Run folder: build/curves/runs/drift_ff_hot/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner ff_hot --at fcode=5 --at qcode=3 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 1 --out build/curves/runs/drift_ff_hot
- Date: 2026-12-25 22:34 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- tt, fcode 15, qcode 3: 3893.2 Hz at 0 C, 3997.8 Hz at 27 C, 4141.9 Hz at 70 C, largest change 3.60%
- ss_cold, fcode 26, qcode 3: 3885.4 Hz at 0 C, 4005.8 Hz at 27 C, 4172.4 Hz at 70 C, largest change 4.16%
- ff_hot, fcode 5, qcode 3: 3871.2 Hz at 0 C, 3961.5 Hz at 27 C, 4087.8 Hz at 70 C, largest change 3.19%

### Start-up of the reference

![Start-up of the reference](startup.png)

- Run folder: build/curves/runs/startup/spec
- Command: signoff sim signoff/gibcanal.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/curves/runs/startup
- Date: 2026-12-25 22:35 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Each corner's deck was copied from the run folder with 'wrdata startup.table iref' added, and rerun by ngspice in build/curves/reruns/startup_CORNER. Its t90 equals the bench's.
- tt: final 7.97 nA, 90% (7.17 nA) at 0.158 ms
- ss_cold: final 6.32 nA, 90% (5.68 nA) at 0.223 ms
- ff_hot: final 10.76 nA, 90% (9.68 nA) at 0.116 ms

### Output noise at tt

![Output noise at tt](noise.png)

- Run folder: build/curves/runs/noise/spec
- Command: signoff sim signoff/gibcanal.toml noise --corner tt --samples 0 -j 1 --out build/curves/runs/noise
- Date: 2026-12-25 22:38 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- The deck was copied from the run folder with 'wrdata noise.table onoise_spectrum' and a print of the DC current into the core added, and rerun by ngspice in build/curves/reruns/noise_tt. Its total equals the bench's.
- Output noise 26.68 pA rms from 100 Hz to 8 kHz (the written spectrum integrates to 26.68 pA rms)
- DC current into the core 7.77 nA, full scale 4.946 nA rms, dynamic range 45.4 dB
- The full scale is a tone of 90% of the DC current that enters the core, in rms. It is taken at the output unchanged, since the channel's passband gain at tt is within 0.2 dB of unity.
- The runs took 25.5 minutes with signoff sim -j 1.

### THD against modulation and a two-tone spectrum, model

![THD against modulation](thd_model.png)

![two-tone spectrum](twotone_model.png)

These come from `make model-record CORNER=tt` (2026-12-25 21:11 UTC), which fits the model at tt through the model bench and runs it in Icarus. The model carries the large-signal form of the input and load nodes alone, and the core's integrators in their linear form, so it reads about half of the transistors' THD at 1 kHz and 90% (0.42 to 0.55 of it over the three corners) and a fifth at 200 Hz and 50%. The transistors' two points come from the thd and thd1k benches in the same record. The records at ss_cold and ff_hot are in doc/records.

## fc error budget

`make budget` (2026-12-25 23:25 UTC) gives each source of fc error at each corner from a block run, and sums them worst case and root-sum-square against the specification's 5% and the channel's measured spreads.

```
fc error budget of gibcanal at 27 C, the trim temperature
Command: make budget CORES=4 (tclsh tools/budget.tcl 4)
Run on 2026-12-25 22:47 UTC, 37.5 minutes on 4 cores; runs in build/budget

Rows are changes of fc in percent against tt at the nominal codes (fcode 13, qcode 3); w0 = (Ifc/Iref) ln(K)/(n R C).
A shift is a corner's own change, counted anywhere between tt and the corner; a spread (+-) goes either way.
Rows multiply as factors of fc: the worst case takes every row's factor on one side, the root-sum-square (RSS)
the root of the sum of the squares of their logarithms.

                                                                tt           ss_cold            ff_hot   from
Pre-trim fc
  C, one 24 um x 24 um cap_mim_m3_1 unit                     +0.00            -11.02            +13.25   budget_cap: C_tt/C - 1
  Resistor, the reference's string                           +0.00            -10.78            +15.05   budget_res: R_tt/R - 1
  Reference apart from R (VR, output mirror)                 +0.00             -0.60             +0.68   budget_ref with budget_res: (Iref R)/(Iref R)_tt - 1
  Trim array, Ifc at code 13                                 +0.00             -0.26             +0.26   budget_trim: Ifc/Ifc_tt - 1 at Iref 8 nA
  Slope factor, nfet_01v8_lvt 8/4 at 8 nA                    +0.00             -0.03             +0.03   budget_slope: n_tt/n - 1
  Centring: fc at tt against 4 kHz                           -4.81             -4.81             -4.81   ac at tt: fc/4 kHz - 1
  Mismatch, 3 sigma over mean                               +-9.22            +-9.24            +-9.26   root-sum-square of the three below, 20 samples each
    core, fc at its nominal currents                        +-7.77            +-7.74            +-7.78   core bench (signoff/core.toml), extracted core with its MIM units
    trim array, Ifc at code 13                              +-3.02            +-3.01            +-3.02   budget_trim
    reference, Iref                                         +-3.93            +-4.05            +-4.00   budget_ref, resistors included
  Worst case                                       -13.59 to +9.22   -32.02 to +9.24  -13.62 to +43.74
  Root-sum-square                                  -10.29 to +9.22   -17.82 to +9.24  -10.32 to +23.05
  Code range at the corner                        -30.99 to +48.38  -31.04 to +48.48  -30.93 to +48.23   trimsweep: fc(13)/fc(highest) - 1 to fc(13)/fc(lowest) - 1
  Check: worst case inside the code range                   inside  OUTSIDE by 0.99%            inside
  RSS inside the code range                                 inside            inside            inside
  Range of the trim array's Ifc                   -31.43 to +49.62  -31.44 to +49.66  -31.42 to +49.58   budget_trim: Ifc(13)/Ifc(31) - 1 to Ifc(13)/Ifc(0) - 1
  Worst case inside the trim array's range                  inside  OUTSIDE by 0.58%            inside   the rows and the range both at w0's own sensitivity

Post-trim fc
  Trim step, half the largest                               +-1.87            +-1.87            +-1.86   trimsweep at the corner, no mismatch
  The search's own error                                    +-0.50            +-0.50            +-0.50   allowance of the plan (Budgets, Post-trim fc)
  Worst case                                        -2.36 to +2.38    -2.36 to +2.38    -2.35 to +2.37
  Root-sum-square                                   -1.93 to +1.93    -1.93 to +1.94    -1.93 to +1.93
  Specification                                     -5.00 to +5.00    -5.00 to +5.00    -5.00 to +5.00   fc after trim, 3.8 to 4.2 kHz
  Check: worst case within 5%                               within            within            within

Measured on the channel
  fc at the nominal codes (Hz)                              3807.5            3023.1            4951.2   ac
  Change against tt, measured                                +0.00            -20.60            +30.04   ac
  Change against tt, the block rows                          +0.00            -21.32            +31.57   product of C, resistor, reference, trim array and slope factor
  Core alone, change against tt                              +0.00            -10.54            +12.38   core bench at its nominal currents, against the C and slope rows
  Channel's response to the block rows                  none at tt             0.962             0.957   log of the measured change over log of the block rows' change
  Untrimmed spread, sigma over mean                           2.18              2.18              2.17   ac, 20 samples; the plan's aim is 3% or less
  Untrimmed spread, 3 sigma over mean                       +-6.54            +-6.54            +-6.52   ac, 20 samples, against the mismatch row
  fc after trim (Hz, fcode, qcode)                  3997.8 (15, 3)    4005.8 (26, 3)     3961.5 (5, 3)   trim, no mismatch
  Error after trim                                           -0.06             +0.14             -0.96   trim, against 4 kHz
  Trimmed fc under mismatch (Hz)                  3951.2 to 4048.0  3964.6 to 4029.6  3943.0 to 4057.9
  Largest error after trim under mismatch                    -1.22             -0.89             +1.45
  Inside the post-trim worst case                           inside            inside            inside
  Samples under mismatch, from                            20, trim          20, trim          20, trim   the trim bench at 27 C, or the record named below

The mismatch row covers the core (with its MIM units, in its own bench on the extraction), the trim array and the
reference (with its resistors). It leaves out the input and output mirrors, which set the poles outside the
integrator loop. The channel's own spread under mismatch is the measured row beneath it.
```

## Code range

The mismatch trims on the silicon view at 27 C (`make record BENCH=trim TEMP=27 VIEW=silicon`), from their records in doc/records, one record a case. A case without a record is left out. The design notes (The code range pinned at the crossings) say what the range covers.

| Case | fc codes | Samples on code 0 or 31 | Trimmed fc | Inside 3.8 to 4.2 kHz | Run |
|---|---|---|---|---|---|
| ss, res and cap low | 1 to 5 | 0 | 3936 to 4068 Hz | 100 of 100 | 2026-12-25 21:43 UTC |
| ff, res and cap high | 22 to 30 | 0 | 3964 to 4039 Hz | 100 of 100 | 2026-12-25 21:43 UTC |

## Output noise by block

The split of the output noise by block, from the record doc/records/noise_split_tt.txt (2026-12-25 21:46 UTC), made by `make noise-split` on the schematics.

```
Output noise by block, generated by tools/noise_split.tcl (make noise-split)
Run on 2026-12-25 21:46 UTC at tt, 1.8 V, 27 C, on the schematics, 100 Hz to 8 kHz at the nominal codes

block                                pA_rms    share
levels' bias strings                   5.94     4.8%
levels' followers and sinks            8.64    10.2%
fed-down Ifc and IQ diodes             7.56     7.8%
core's own devices                    15.24    31.9%
input mirror                           9.86    13.4%
output mirror                         10.84    16.1%
trim array                             8.89    10.8%
reference                              5.53     4.2%
next section                           0.13     0.0%
total                                 26.99
```

## Supply and crossings

fc and Q against supply at tt, with the codes trimmed at 1.8 V, from the record doc/records/supply_tt.txt (2026-12-25 21:39 UTC).

```
Supply sweep of the channel, generated by tools/supply.tcl (make supply)
Run on 2026-12-25 21:39 UTC at tt, 27 C, on the schematics of ref, inmirror, trim and the extractions of the other leaves
Trim: signoff sim signoff/gibcanal.toml trim --corner tt --samples 0 --at temp=27 -j 1 --out build/supply/trim
Sweep: signoff sim signoff/gibcanal.toml ac --corner tt --samples 0 --at temp=27 --at vdd=1.62,1.71,1.8,1.89,1.98 --at fcode=15 --at qcode=3 -j 2 --out build/supply/ac

Channel at the codes that the trim chose at 1.8 V (fcode 15, qcode 3)
vdd_v         fc_hz         q    gain_db    idd_na
1.62         3991.8    0.7146      0.228     184.4
1.71         3994.9    0.7142      0.273     184.6
1.80         3997.8    0.7139      0.329     184.7
1.89         4000.7    0.7135      0.385     184.9
1.98         4003.4    0.7131      0.441     185.0

fc: +0.81 %/V (fitted slope over fc at 1.8 V), +0.29% from 1.62 to 1.98 V
Q:  -0.56 %/V (fitted slope over Q at 1.8 V), -0.20% from 1.62 to 1.98 V

Each block alone on its schematic at tt, 27 C, fed by bench currents (make supply runs benches/blocks/supply.sp)
figure                        1.62_V      1.80_V      1.98_V       %/V
ref.iref_na                   7.9725      7.9761      7.9796     +0.25
ref.ibin_na                   7.9725      7.9761      7.9796     +0.25
ref.ibout_na                  7.9725      7.9761      7.9796     +0.25
ref.branch_na                 3.9837      3.9848      3.9859     +0.15
ref.resistor_mv               64.662      64.677      64.692  +0.085/V
ref.pgate_v                  0.77219     0.95218      1.1322  +1.000/V
trim.ifc_na                   3.7391      3.7413      3.7435     +0.32
trim.sum_na                   7.8928      7.8937      7.8946     +0.06
trim.ifc_over_sum            0.47374     0.47396     0.47418     +0.26
trim.iq_over_ifc             0.71598       0.716     0.71601     +0.01
trim.load_unit_vsd_v         0.18415     0.18415     0.18415  +0.000/V
trim.copy_unit_vsd_v         0.18421     0.18515     0.18603  +0.005/V
inmirror.passed_na             7.806      7.7984      7.7889     -0.61
inmirror.gain_db            0.028935     0.06345     0.09587  +0.186/V
inmirror.lag_4k_deg          0.63324     0.63282     0.63295  -0.001/V
core.fc_hz                    4007.6      4009.6      4011.4     +0.27
core.q                       0.70663     0.70596     0.70527     -0.54
core.gain_db                0.055821    0.085842     0.11464  +0.163/V
core.lag_4k_deg               98.449      98.403      98.364  -0.234/V
core.tail1_vds_mv             246.79      246.92      247.04  +0.687/V
core.tail3_vds_mv             247.12      247.23      247.34  +0.610/V
outmirror.gain_db            0.14769     0.18385     0.23579  +0.252/V
outmirror.lag_4k_deg         0.41648     0.48003     0.49718  +0.213/V

Shares of the channel's fc slope
reference, Iref                                +0.25 %/V
trim array, Ifc at a fixed Iref                +0.32 %/V
core, fc at fixed Ifc and IQ                   +0.27 %/V
input and output mirrors, lag at 4 kHz         -0.26 %/V
sum of the blocks                              +0.58 %/V
channel, measured                              +0.81 %/V
```

The trim at the crossings of process, supply and temperature that the corners leave out, from the record doc/records/crossings.txt (2026-12-25 20:42 UTC).

```
Crossings trimmed once and held in service, generated by tools/crossings.tcl (make crossings)
Run on 2026-12-25 20:42 UTC in 7 min 32 s, on the schematics of inmirror, ref, trim and the extractions of the other leaves
Each crossing is trimmed once by the production trim at 27 C and 1.8 V, then measured by the ac bench at the held codes at 1.62, 1.8, 1.98 V and 0, 27, 70 C.
The drift in service is the largest change of fc from the trimmed fc over every point.
Command: signoff sim tools/crossings.toml trim --corner ss_cold,ff_hot,ss_passives_low,ff_passives_high --at vdd=1.8 --at temp=27 -j 2 --samples 0 --out build/crossings/trim
Command: signoff sim tools/crossings.toml ac --corner ss_cold --at vdd=1.62,1.8,1.98 --at temp=0,27,70 --at fcode=26 --at qcode=3 -j 2 --samples 0 --out build/crossings/held_ss_cold
Command: signoff sim tools/crossings.toml ac --corner ff_hot --at vdd=1.62,1.8,1.98 --at temp=0,27,70 --at fcode=5 --at qcode=3 -j 2 --samples 0 --out build/crossings/held_ff_hot
Command: signoff sim tools/crossings.toml ac --corner ss_passives_low --at vdd=1.62,1.8,1.98 --at temp=0,27,70 --at fcode=4 --at qcode=3 -j 2 --samples 0 --out build/crossings/held_ss_passives_low
Command: signoff sim tools/crossings.toml ac --corner ff_passives_high --at vdd=1.62,1.8,1.98 --at temp=0,27,70 --at fcode=28 --at qcode=3 -j 2 --samples 0 --out build/crossings/held_ff_passives_high

proc res_cap fcode qcode    fc_hz  drift_% worst_point      q_min  q_max  fc     Q      drift  5%
ss   high       26     3   4012.0    +4.26 1.98 V, 70 C    0.7082 0.7120  met    met    met    met
ff   low         5     3   3955.9    +3.33 1.98 V, 70 C    0.7148 0.7198  met    met    met    met
ss   low         4     3   3961.8    +3.53 1.98 V, 70 C    0.7139 0.7183  met    met    met    met
ff   high       28     3   4022.3    +3.91 1.98 V, 70 C    0.7092 0.7137  met    met    met    met

Rows: fc is the trimmed fc within 3800 to 4200 Hz, Q is every point within 0.6 to 0.85, drift is the drift in service under 12%, and 5% is the stretch.

ss, res and cap high (corner ss_cold): fcode 26, qcode 3, trimmed at 27 C and 1.8 V to 4012.0 Hz
  vdd_v  temp_c     fc_hz  change_%        q
  1.62        0    3885.4     -3.16   0.7120
  1.62       27    4005.8     -0.15   0.7112
  1.62       70    4172.4     +4.00   0.7094
  1.80        0    3893.5     -2.95   0.7115
  1.80       27    4012.0      0.00   0.7106
  1.80       70    4177.8     +4.13   0.7088
  1.98        0    3899.6     -2.80   0.7107
  1.98       27    4017.6     +0.14   0.7098
  1.98       70    4182.9     +4.26   0.7082
  Drift in service +4.26% at 1.98 V, 70 C. Q from 0.7082 (1.98 V, 70 C) to 0.7120 (1.62 V, 0 C).

ff, res and cap low (corner ff_hot): fcode 5, qcode 3, trimmed at 27 C and 1.8 V to 3955.9 Hz
  vdd_v  temp_c     fc_hz  change_%        q
  1.62        0    3858.6     -2.46   0.7198
  1.62       27    3950.0     -0.15   0.7188
  1.62       70    4077.0     +3.06   0.7161
  1.80        0    3865.2     -2.29   0.7191
  1.80       27    3955.9      0.00   0.7180
  1.80       70    4082.5     +3.20   0.7155
  1.98        0    3871.2     -2.14   0.7182
  1.98       27    3961.5     +0.14   0.7173
  1.98       70    4087.8     +3.33   0.7148
  Drift in service +3.33% at 1.98 V, 70 C. Q from 0.7148 (1.98 V, 70 C) to 0.7198 (1.62 V, 0 C).

ss, res and cap low (corner ss_passives_low): fcode 4, qcode 3, trimmed at 27 C and 1.8 V to 3961.8 Hz
  vdd_v  temp_c     fc_hz  change_%        q
  1.62        0    3855.8     -2.68   0.7183
  1.62       27    3955.5     -0.16   0.7173
  1.62       70    4090.7     +3.25   0.7151
  1.80        0    3863.7     -2.48   0.7177
  1.80       27    3961.8      0.00   0.7166
  1.80       70    4096.2     +3.39   0.7145
  1.98        0    3869.9     -2.32   0.7168
  1.98       27    3967.6     +0.15   0.7159
  1.98       70    4101.5     +3.53   0.7139
  Drift in service +3.53% at 1.98 V, 70 C. Q from 0.7139 (1.98 V, 70 C) to 0.7183 (1.62 V, 0 C).

ff, res and cap high (corner ff_passives_high): fcode 28, qcode 3, trimmed at 27 C and 1.8 V to 4022.3 Hz
  vdd_v  temp_c     fc_hz  change_%        q
  1.62        0    3905.5     -2.90   0.7137
  1.62       27    4016.7     -0.14   0.7127
  1.62       70    4169.1     +3.65   0.7105
  1.80        0    3911.9     -2.75   0.7129
  1.80       27    4022.3      0.00   0.7120
  1.80       70    4174.5     +3.78   0.7099
  1.98        0    3917.8     -2.60   0.7121
  1.98       27    4027.8     +0.14   0.7113
  1.98       70    4179.6     +3.91   0.7092
  Drift in service +3.91% at 1.98 V, 70 C. Q from 0.7092 (1.98 V, 70 C) to 0.7137 (1.62 V, 0 C).

Every crossing meets the binding rows (fc, Q and drift).
```

![fc and Q against supply](supply_tt.png)

## Open items

These stand in signoff/pending, and the sign-off run prints them.

| Item | Reason |
|---|---|
| mim_overcount | tool: Magic's extraction counts the metal 4 top plate of a cap_mim_m3_1 over its metal 3 bottom plate as wiring (51.1 fF for a 24 um unit, 13.4 fF for a 12 um unit), so the core's extraction carries 408.7 fF too much on each of c1 and c2, 4.4% of each capacitor. A trial on the first drawn core, which read fc where the phase lagged 90 degrees, put fc 3.5% low at tt. The sign-off judges that extraction as it is. make check-wiring judges c1 against c2 in its place, and the records of silicon (make record VIEW=silicon) take the over-count out with tools/silicon_core.tcl |
| gibcanal:spec:gain_mismatch | project row out of reach after three recorded attempts: the passband gain of 20 mismatch samples at tt reads -1.35 to +1.90 dB (sigma 0.95 dB, mean +0.36 dB) with the core and the output mirror extracted, against 1 dB either way. make sensitivity put 0.67 dB of the spread in the pfet pairs of the input and output mirrors alone, before the codes were centred on the natural frequency. Quadrupling their gates with the core's PA and PA2 gave sigma 0.64 dB but thd1k 2.33% at ss_cold, and quadrupling PA and PA2 with MIN, MOUT and the followers doubled gave 0.75 dB and 1.76% at ss_cold, both on the schematics (design notes, The passband gain spreads under mismatch) |
| code_range | unmet after three recorded attempts: a code to spare at both ends of the fc code range at the crossings of passives against transistors, in the tails that 200 samples reach. Before the codes were centred on the natural frequency, 1 of 200 samples on the silicon view at 27 C at ss with res and cap low trimmed to fcode 0 and 2 of 200 at ff with res and cap high to fcode 31, all inside 3.8 to 4.2 kHz. 28 fixed units left 17 of 60 at ff with res and cap high on code 31, 26 units gave the figures above, and 25 units raised the largest step to 3.83% at ss_cold over 20 samples while still too narrow by arithmetic for the crossings' tails, which ask for 24 units and a largest step of about 3.99% under mismatch. Centred on the natural frequency, 100 samples at each crossing take codes 1 to 5 and 22 to 30 with none pinned, too few samples to show those tails (design notes, The code range pinned at the crossings) |
| trim_loops | not built: the stab bench does not probe the trim array's two regulation loops, the start-up boosters of its reference input and of its Q mirror, so the row stability covers the core's and the input mirror's loops alone and the margin of these two is not measured |

## About this datasheet

tools/datasheet.tcl writes this file (`make datasheet`), and it is committed with its generator. Change the generator or rerun it, never this file. It quotes the sign-off runs in build/signoff, the schematic runs in build/datasheet/schematic, the curves in build/curves, the budget in build/budget and the records in doc/records, each named where it is used.
