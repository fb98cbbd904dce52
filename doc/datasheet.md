# gibcanal datasheet

gibcanal is one channel of the analog filter bank in a cochlear-implant sound processor. It is a current-mode, second-order log-domain lowpass on SKY130 (sky130A), trimmed to a cut-off of 4 kHz and a Q of 0.707. A 5-bit fc code and a 3-bit Q code on static pins take out the spread of R, C and the slope factor. The channel takes a zero-mean signal current at iin, adds its own bias I_B of about 8 nA, filters the sum in a gate-domain biquad on two MIM capacitors, and returns the filtered signal current at iout, where it can drive the next section's iin.

The natural frequency is w0 = Ifc/(n UT C) and Q = Ifc/IQ. The reference gives Iref = UT ln(K)/R on res_xhigh_po, so UT drops out of w0 and the trim removes R, C and n at 27 C.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | Signal current, zero mean, up to the bias I_B in amplitude. A local loop holds the node near 0.45 V and clamps it inside the supply under overload. |
| iout | output | Filtered signal current, to the next section's iin. |
| fc4..fc0 | input | fc code, static CMOS levels. Ifc = Iu (26 + fcode), nominal 13. |
| q2..q0 | input | Q code, static CMOS levels. IQ = (20 + qcode)/14 Ifc, nominal 3. |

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

The extracted columns come from `signoff run signoff/gibcanal.toml` on 2026-12-25 10:35 UTC (verdict OPEN). In that run the core and the output mirror are their Magic extractions and the reference, trim array and input mirror are schematics. The schematic column comes from `signoff sim signoff/gibcanal.toml ac trim thd thd1k startup power noise stab overload model supply --corner tt --schematic --samples 0` on 2026-12-25 10:37 UTC. Mismatch rows run only in the sign-off run. The benches drive iin through 1 GOhm and 0.5 pF, feed the supply through 10 Ohm and the trim pins through 1 kOhm, and load iout with a second input mirror and reference on a supply of their own.

| Figure | Limit | tt, schematic | tt, 1.8 V, 27 C, extracted | ss, 1.62 V, 0 C, extracted | ff, 1.98 V, 70 C, extracted | Bench |
|---|---|---|---|---|---|---|
| fc at the nominal codes | 3.6 to 4.4 kHz at tt | 4061 Hz | 3799 Hz |  |  | ac |
| Passband gain at 100 Hz | -1 to +1 dB | +0.35 dB | +0.34 dB | +0.21 dB | +0.51 dB | ac |
| fc after trim, 27 C | 3.8 to 4.2 kHz | 3982 Hz | 3976 Hz | 4026 Hz | 3964 Hz | trim |
| fc after trim, 20 mismatch samples | 3.8 to 4.2 kHz (project row) |  | 3956 to 4043 Hz | 3965 to 4036 Hz | 3949 to 4061 Hz | trim |
| Q after trim, 0, 27 and 70 C | 0.6 to 0.85 | 0.714 to 0.719 | 0.699 to 0.704 | 0.702 to 0.705 | 0.698 to 0.704 | trim |
| fc drift from 0 to 70 C | 12% (stretch 5%) | 3.9% | 4.0% | 4.4% | 3.6% | trim |
| Largest fc step | 4% |  | 3.56% | 3.56% | 3.53% | trimsweep |
| Smallest fc step | 0% or more |  | 1.58% | 1.58% | 1.58% | trimsweep |
| Largest fc step, 20 mismatch samples | 4% |  | 3.44 to 3.73% | 3.44 to 3.75% | 3.44 to 3.69% | trimsweep |
| Smallest fc step, 20 mismatch samples | 0% or more |  | 1.45 to 1.59% | 1.43 to 1.58% | 1.47 to 1.59% | trimsweep |
| Untrimmed fc spread, 20 samples (sigma/mean) | reported |  | 3.3% |  |  | trimsweep |
| THD, 200 Hz at half the core's DC current | 2% | 0.17% | 0.18% | 0.22% | 0.18% | thd |
| THD, 1 kHz at 90% of the core's DC current | 2% (project row) | 1.27% | 1.48% | 1.73% | 1.26% | thd1k |
| Tail VDS of translinear group 1 | 200 mV (project row) | 247 mV | 247 mV | 233 mV | 268 mV | ac |
| Tail VDS of translinear group 3 | 200 mV (project row) | 244 mV | 244 mV | 230 mV | 264 mV | ac |
| Least VDS of the translinear devices MA to MF | 150 mV (project row) | 270 mV | 270 mV | 303 mV | 224 mV | ac |
| Passband gain, 20 mismatch samples | -1 to +1 dB at tt (project row) |  | -1.15 to +2.43 dB |  |  | ac |
| Largest gain from 40 to 100 kHz | stretch -40 dB | -37.9 dB | -39.6 dB | -44.4 dB | -34.1 dB | ac |
| Gain at 100 kHz against the passband | -45 dB (project row) | -50.8 dB | -50.1 dB | -53.3 dB | -47.0 dB | ac |
| iin above vdd under a 1.5 I_B push | 300 mV (project row) | -1305 mV | -1305 mV | -1090 mV | -1528 mV | overload |
| Recovery after the push | 0.5 ms (project row) | 0.12 ms | 0.13 ms | 0.28 ms | 0.11 ms | overload |
| Reference at 90% after a 100 us ramp | 2 ms | 0.158 ms | 0.158 ms | 0.223 ms | 0.116 ms | startup |
| Reference loop gain | below 1 (project row) | 0.339 | 0.339 | 0.340 | 0.339 | startup |
| Worst loop phase margin | 45 deg | 53.5 deg | 53.5 deg | 56.0 deg | 51.5 deg | stab |
| fc slope against the supply, nominal codes | -1.5 to +1.5 %/V (project row) | +0.44 %/V | +0.47 %/V | +0.59 %/V | +0.50 %/V | supply |
| Q slope against the supply, nominal codes | -1.5 to +1.5 %/V (project row) | -0.24 %/V | -0.26 %/V | -0.12 %/V | -0.35 %/V | supply |
| Supply power, idle | 400 nW at tt (stretch 250 nW) | 362.5 nW | 362.5 nW |  |  | power |
| Output noise, 100 Hz to 8 kHz | reported | 26.1 pA rms | 25.9 pA rms | 21.3 pA rms | 32.7 pA rms | noise |
| Dynamic range, 90% tone over the noise | 45 dB (project row) | 45.5 dB | 45.6 dB | 45.3 dB | 46.2 dB | noise |
| Model fc against the transistors | 3% | 0.14% | 0.16% | 0.15% | 0.16% | model |
| Model gain against the transistors | 0.5 dB | 0.04 dB | 0.04 dB | 0.06 dB | 0.03 dB | model |

## Model against the transistors

The behavioural model (model/gibcanal_model.sv) is the input node's pole, the two log-domain integrators in their linear form and the load node's pole. The model bench fits it at each corner from block runs (the reference, trim array and input mirror for the bias currents and the input pole, the core alone for w0, Q and gain, the output mirror into the next section for the load pole), runs it in Icarus, and reads its fc and gain with the transistors' phase rule. The figures come from the same sign-off run.

| Corner | Channel fc | Model fc | Error | Channel Q | Model Q | Channel gain | Model gain | Error |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 3799 Hz | 3793 Hz | 0.16% | 0.700 | 0.697 | +0.34 dB | +0.30 dB | 0.04 dB |
| ss, 1.62 V, 0 C | 2952 Hz | 2947 Hz | 0.15% | 0.692 | 0.687 | +0.21 dB | +0.15 dB | 0.06 dB |
| ff, 1.98 V, 70 C | 5062 Hz | 5054 Hz | 0.16% | 0.708 | 0.705 | +0.51 dB | +0.48 dB | 0.03 dB |

At tt the fit gives fc 3861 Hz and Q 0.685 for the core alone, an input pole of 372 kHz and a load pole of 267 kHz. Each pole is the real pole that gives its block's phase lag at the core's natural frequency, since the input mirror's local loop peaks near 40 kHz.

## Drawn leaves

| Leaf | Row | Limit | tt, 1.8 V, 27 C | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | Area | Verdict |
|---|---|---|---|---|---|---|---|
| core | Q alone at its nominal currents | 0.6 to 0.85 | 0.708 | 0.704 | 0.713 | 67983 um2 | PASS |
| core | Least VDS of MA to MF at its nominal currents | 150 mV (project row) | 272 mV | 308 mV | 214 mV | | |
| core | Least VDS of MA to MF at 0.15 and 2.2 of its Ifc and IQ | 118 mV (project row) | 221 to 294 mV | 267 to 302 mV | 155 to 240 mV | | |
| core | Q at 0.15 and 2.2 of its Ifc and IQ | 0.6 to 0.85 (project row) | 0.658 to 0.750 | 0.660 to 0.741 | 0.662 to 0.757 | | |
| core | Gain at 0.15 and 2.2 of its Ifc and IQ | -1 to +1 dB (project row) | -0.08 to +0.13 dB | -0.10 to +0.05 dB | -0.02 to +0.17 dB | | |
| outmirror | Gain at 100 Hz | -0.5 to +0.5 dB | +0.13 dB | +0.08 dB | +0.22 dB | 910 um2 | PASS |

The core's row comes from `signoff run signoff/core.toml` on 2026-12-25 09:45 UTC and the output mirror's from `signoff run signoff/outmirror.toml` on 2026-12-25 09:44 UTC. Each runs Magic's DRC, the kit's KLayout deck, LVS and the extraction before the row. The guide Drawn leaves (doc/layout.rst) describes the layouts.

![core layout](core_layout.png)

## Curves

`make curves` makes the runs below and draws each plot with gnuplot. Each plot names its command, date and netlist.

### Response at the nominal codes

![Response at the nominal codes](response.png)

![Response at the nominal codes](response_phase.png)

- Run folder: build/curves/runs/response_schematic/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 3 --out build/curves/runs/response_schematic
- Date: 2026-12-25 10:46 UTC
- Netlist: schematic
- fc: tt 4061 Hz, Q 0.688, gain at 100 Hz +0.35 dB; ss_cold 3135 Hz, Q 0.681, gain at 100 Hz +0.20 dB; ff_hot 5449 Hz, Q 0.696, gain at 100 Hz +0.52 dB
- Run folder: build/curves/runs/response_extracted/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/curves/runs/response_extracted
- Date: 2026-12-25 10:46 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- fc: tt 3799 Hz, Q 0.700, gain at 100 Hz +0.34 dB; ss_cold 2952 Hz, Q 0.692, gain at 100 Hz +0.21 dB; ff_hot 5062 Hz, Q 0.708, gain at 100 Hz +0.51 dB

### fc against the fc code at the nominal Q code

![fc against the fc code at the nominal Q code](fc_code.png)

- Run folder: build/curves/runs/fc_code/spec
- Command: signoff sim signoff/gibcanal.toml trimsweep --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/curves/runs/fc_code
- Date: 2026-12-25 10:46 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- fc from code 0 to code 31: tt 2617.7 to 5344.9 Hz; ss_cold 2032.2 to 4152.7 Hz; ff_hot 3495.3 to 7110.1 Hz

### Trimmed fc against temperature

![Trimmed fc against temperature](drift.png)

- Run folder: build/curves/runs/trim/spec
- Command: signoff sim signoff/gibcanal.toml trim --corner tt,ss_cold,ff_hot --at temp=27 --samples 0 -j 3 --out build/curves/runs/trim
- Date: 2026-12-25 10:50 UTC
- Netlist: extracted core and outmirror, schematic ref, trim, inmirror
- Run folder: build/curves/runs/drift_tt/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt --at fcode=15 --at qcode=3 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 3 --out build/curves/runs/drift_tt
- Date: 2026-12-25 10:52 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Run folder: build/curves/runs/drift_ss_cold/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner ss_cold --at fcode=27 --at qcode=3 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 3 --out build/curves/runs/drift_ss_cold
- Date: 2026-12-25 10:52 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Run folder: build/curves/runs/drift_ff_hot/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner ff_hot --at fcode=5 --at qcode=3 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 3 --out build/curves/runs/drift_ff_hot
- Date: 2026-12-25 10:53 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- tt, fcode 15, qcode 3: 3860.4 Hz at 0 C, 3975.8 Hz at 27 C, 4135.4 Hz at 70 C, largest change 4.01%
- ss_cold, fcode 27, qcode 3: 3892.5 Hz at 0 C, 4025.8 Hz at 27 C, 4204.1 Hz at 70 C, largest change 4.43%
- ff_hot, fcode 5, qcode 3: 3860.8 Hz at 0 C, 3964.4 Hz at 27 C, 4107.7 Hz at 70 C, largest change 3.61%

### Start-up of the reference

![Start-up of the reference](startup.png)

- Run folder: build/curves/runs/startup/spec
- Command: signoff sim signoff/gibcanal.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/curves/runs/startup
- Date: 2026-12-25 10:54 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Each corner's deck was copied from the run folder with 'wrdata startup.table iref' added, and rerun by ngspice in build/curves/reruns/startup_CORNER. Its t90 equals the bench's.
- tt: final 7.97 nA, 90% (7.17 nA) at 0.158 ms
- ss_cold: final 6.32 nA, 90% (5.68 nA) at 0.223 ms
- ff_hot: final 10.76 nA, 90% (9.68 nA) at 0.116 ms

### Output noise at tt

![Output noise at tt](noise.png)

- Run folder: build/curves/runs/noise/spec
- Command: signoff sim signoff/gibcanal.toml noise --corner tt --samples 0 -j 3 --out build/curves/runs/noise
- Date: 2026-12-25 10:55 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- The deck was copied from the run folder with 'wrdata noise.table onoise_spectrum' and a print of the DC current into the core added, and rerun by ngspice in build/curves/reruns/noise_tt. Its total equals the bench's.
- Output noise 25.88 pA rms from 100 Hz to 8 kHz (the written spectrum integrates to 25.89 pA rms)
- DC current into the core 7.77 nA, full scale 4.945 nA rms, dynamic range 45.6 dB
- The full scale is a tone of 90% of the DC current that enters the core, in rms. It is taken at the output unchanged, since the channel's passband gain at tt is within 0.2 dB of unity.
- The runs took 10.1 minutes with signoff sim -j 3.

### THD against modulation and a two-tone spectrum, model

![THD against modulation](thd_model.png)

![two-tone spectrum](twotone_model.png)

These come from `make model-record CORNER=tt` (2026-12-24 10:57 UTC), which fits the model at tt through the model bench and runs it in Icarus. The model carries the large-signal form of the input and load nodes alone, and the core's integrators in their linear form, so it reads about a third of the transistors' THD at 1 kHz and a fifth at 200 Hz. The transistors' two points come from the thd and thd1k benches in the same record. The records at ss_cold and ff_hot are in doc/records.

## fc error budget

`make budget` (2026-12-25 11:20 UTC) gives each source of fc error at each corner from a block run, and sums them worst case and root-sum-square against the specification's 5% and the channel's measured spreads.

```
fc error budget of gibcanal at 27 C, the trim temperature
Command: make budget CORES=3 (tclsh tools/budget.tcl 3)
Run on 2026-12-25 10:56 UTC, 24.5 minutes on 3 cores; runs in build/budget

Rows are changes of fc in percent against tt at the nominal codes (fcode 13, qcode 3); w0 = (Ifc/Iref) ln(K)/(n R C).
A shift is a corner's own change, counted anywhere between tt and the corner; a spread (+-) goes either way.
Rows multiply as factors of fc: the worst case takes every row's factor on one side, the root-sum-square (RSS)
the root of the sum of the squares of their logarithms.

                                                                tt           ss_cold            ff_hot   from
Pre-trim fc
  C, one 24 um x 24 um cap_mim_m3_1 unit                     +0.00            -11.02            +13.25   budget_cap: C_tt/C - 1
  Resistor, the reference's string                           +0.00            -10.78            +15.05   budget_res: R_tt/R - 1
  Reference apart from R (VR, output mirror)                 +0.00             -0.60             +0.68   budget_ref with budget_res: (Iref R)/(Iref R)_tt - 1
  Trim array, Ifc at code 13                                 +0.00             -0.39             +0.39   budget_trim: Ifc/Ifc_tt - 1 at Iref 8 nA
  Slope factor, nfet_01v8_lvt 8/4 at 8 nA                    +0.00             -0.03             +0.03   budget_slope: n_tt/n - 1
  Centring: fc at tt against 4 kHz                           -5.02             -5.02             -5.02   ac at tt: fc/4 kHz - 1
  Mismatch, 3 sigma over mean                               +-9.62            +-9.63            +-9.69   root-sum-square of the three below, 20 samples each
    core, fc at its nominal currents                        +-8.35            +-8.30            +-8.40   core bench (signoff/core.toml), extracted core with its MIM units
    trim array, Ifc at code 13                              +-2.72            +-2.72            +-2.72   budget_trim
    reference, Iref                                         +-3.93            +-4.05            +-4.00   budget_ref, resistors included
  Worst case                                       -14.15 to +9.62   -32.55 to +9.63  -14.23 to +44.50
  Root-sum-square                                  -10.73 to +9.62   -18.04 to +9.63  -10.80 to +23.27
  Code range at the corner                        -28.92 to +45.14  -29.09 to +45.46  -28.73 to +44.79   trimsweep: fc(13)/fc(highest) - 1 to fc(13)/fc(lowest) - 1
  Check: worst case inside the code range                   inside  OUTSIDE by 3.46%            inside
  RSS inside the code range                                 inside            inside            inside
  Range of the trim array's Ifc                   -31.44 to +49.64  -31.45 to +49.68  -31.42 to +49.60   budget_trim: Ifc(13)/Ifc(31) - 1 to Ifc(13)/Ifc(0) - 1
  Worst case inside the trim array's range                  inside  OUTSIDE by 1.10%            inside   the rows and the range both at w0's own sensitivity

Post-trim fc
  Trim step, half the largest                               +-1.78            +-1.79            +-1.77   trimsweep at the corner, no mismatch
  The search's own error                                    +-0.50            +-0.50            +-0.50   allowance of the plan (Budgets, Post-trim fc)
  Worst case                                        -2.27 to +2.29    -2.28 to +2.30    -2.26 to +2.28
  Root-sum-square                                   -1.85 to +1.85    -1.85 to +1.86    -1.84 to +1.84
  Specification                                     -5.00 to +5.00    -5.00 to +5.00    -5.00 to +5.00   fc after trim, 3.8 to 4.2 kHz
  Check: worst case within 5%                               within            within            within

Measured on the channel
  fc at the nominal codes (Hz)                              3799.3            3047.3            4884.3   ac
  Change against tt, measured                                +0.00            -19.79            +28.56   ac
  Change against tt, the block rows                          +0.00            -21.42            +31.73   product of C, resistor, reference, trim array and slope factor
  Core alone, change against tt                              +0.00             -9.54            +11.05   core bench at its nominal currents, against the C and slope rows
  Channel's response to the block rows                  none at tt             0.915             0.912   log of the measured change over log of the block rows' change
  Untrimmed spread, sigma over mean                           3.32              3.32              3.33   ac, 20 samples; the plan's aim is 3% or less
  Untrimmed spread, 3 sigma over mean                       +-9.97            +-9.95            +-9.99   ac, 20 samples, against the mismatch row
  fc after trim (Hz, fcode, qcode)                  3975.8 (15, 3)    4025.8 (27, 3)     3964.4 (5, 3)   trim, no mismatch
  Error after trim                                           -0.60             +0.65             -0.89   trim, against 4 kHz
  Trimmed fc under mismatch (Hz)                  3955.8 to 4042.7  3963.1 to 4038.8  3936.5 to 4061.9
  Largest error after trim under mismatch                    -1.11             +0.97             -1.59
  Inside the post-trim worst case                           inside            inside            inside
  Samples under mismatch, from                            20, trim       200, record       200, record   the trim bench at 27 C, or the record named below
  The record at ss_cold is doc/records/trim_ss_cold_200_silicon.txt, run on 2026-12-25 09:35 UTC, 200 of 200 samples inside 3.8 to 4.2 kHz.
  The record at ff_hot is doc/records/trim_ff_hot_200_silicon.txt, run on 2026-12-25 10:22 UTC, 200 of 200 samples inside 3.8 to 4.2 kHz.

The mismatch row covers the core (with its MIM units, in its own bench on the extraction), the trim array and the
reference (with its resistors). It leaves out the input and output mirrors, which set the poles outside the
integrator loop. The channel's own spread under mismatch is the measured row beneath it.
```

## Code range

The 200-sample trims on the silicon view at 27 C (`make record BENCH=trim SAMPLES=200 TEMP=27 VIEW=silicon`), from their records in doc/records. The design notes (The code range pinned at the crossings) say what the range covers.

| Case | fc codes | Samples on code 0 or 31 | Trimmed fc | Inside 3.8 to 4.2 kHz | Run |
|---|---|---|---|---|---|
| ss, 1.62 V, res and cap high | 20 to 29 | 0 | 3963 to 4039 Hz | 200 of 200 | 2026-12-25 09:35 UTC |
| ff, 1.98 V, res and cap low | 1 to 6 | 0 | 3936 to 4062 Hz | 200 of 200 | 2026-12-25 10:22 UTC |
| ss, res and cap low | 0 to 6 | 1 | 3938 to 4065 Hz | 200 of 200 | 2026-12-25 11:47 UTC |
| ff, res and cap high | 21 to 31 | 2 | 3965 to 4034 Hz | 200 of 200 | 2026-12-25 11:47 UTC |

## Output noise by block

The split of the output noise by block, from the record doc/records/noise_split_tt.txt (2026-12-25 12:54 UTC), made by `make noise-split` on the schematics.

```
Output noise by block, generated by tools/noise_split.tcl (make noise-split)
Run on 2026-12-25 12:54 UTC at tt, 1.8 V, 27 C, on the schematics, 100 Hz to 8 kHz at the nominal codes

block                                pA_rms    share
levels' bias strings                   5.83     5.0%
levels' followers and sinks            8.04     9.5%
fed-down Ifc and IQ diodes             7.02     7.2%
core's own devices                    14.79    32.1%
input mirror                           9.75    13.9%
output mirror                         10.84    17.2%
trim array                             8.42    10.4%
reference                              5.29     4.1%
next section                           0.13     0.0%
total                                 26.12
```

## Supply and crossings

fc and Q against supply at tt, with the codes trimmed at 1.8 V, from the record doc/records/supply_tt.txt (2026-12-25 11:51 UTC).

```
Supply sweep of the channel, generated by tools/supply.tcl (make supply)
Run on 2026-12-25 11:51 UTC at tt, 27 C, on the schematics of ref, inmirror, trim and the extractions of the other leaves
Trim: signoff sim signoff/gibcanal.toml trim --corner tt --samples 0 --at temp=27 -j 1 --out build/supply/trim
Sweep: signoff sim signoff/gibcanal.toml ac --corner tt --samples 0 --at temp=27 --at vdd=1.62,1.71,1.8,1.89,1.98 --at fcode=15 --at qcode=3 -j 2 --out build/supply/ac

Channel at the codes that the trim chose at 1.8 V (fcode 15, qcode 3)
vdd_v         fc_hz         q    gain_db    idd_na
1.62         3973.3    0.7022      0.241     205.7
1.71         3974.2    0.7022      0.286     205.8
1.80         3975.8    0.7020      0.342     206.0
1.89         3977.8    0.7018      0.399     206.2
1.98         3979.9    0.7015      0.454     206.4

fc: +0.47 %/V (fitted slope over fc at 1.8 V), +0.17% from 1.62 to 1.98 V
Q:  -0.27 %/V (fitted slope over Q at 1.8 V), -0.09% from 1.62 to 1.98 V

Each block alone on its schematic at tt, 27 C, fed by bench currents (make supply runs benches/blocks/supply.sp)
figure                        1.62_V      1.80_V      1.98_V       %/V
ref.iref_na                   7.9725      7.9761      7.9796     +0.25
ref.ibin_na                   7.9725      7.9761      7.9796     +0.25
ref.ibout_na                  7.9725      7.9761      7.9796     +0.25
ref.branch_na                 3.9837      3.9848      3.9859     +0.15
ref.resistor_mv               64.662      64.677      64.692  +0.085/V
ref.pgate_v                  0.77219     0.95218      1.1322  +1.000/V
trim.ifc_na                    4.318      4.3204      4.3226     +0.30
trim.sum_na                    9.116      9.1171       9.123     +0.21
trim.ifc_over_sum            0.47367     0.47388     0.47382     +0.09
trim.iq_over_ifc             0.82274     0.82275     0.82276     +0.01
trim.load_unit_vsd_v         0.18631     0.18632     0.18633  +0.000/V
trim.copy_unit_vsd_v         0.18626     0.18721     0.18811  +0.005/V
inmirror.passed_na             7.806      7.7984      7.7891     -0.60
inmirror.gain_db            0.028935     0.06345    0.095857  +0.186/V
inmirror.lag_4k_deg          0.63324     0.63282     0.63261  -0.002/V
core.fc_hz                    4382.9      4384.8      4388.6     +0.36
core.q                       0.67928     0.67874     0.67819     -0.45
core.gain_db                0.072065     0.10208     0.13087  +0.163/V
core.lag_4k_deg               83.045      83.018      82.959  -0.237/V
core.tail1_vds_mv             247.65      247.77       247.9  +0.701/V
core.tail3_vds_mv             244.27      244.39       244.5  +0.631/V
outmirror.gain_db            0.14769     0.18385     0.23575  +0.252/V
outmirror.lag_4k_deg         0.41648     0.48003     0.49701  +0.212/V

Shares of the channel's fc slope
reference, Iref                                +0.25 %/V
trim array, Ifc at a fixed Iref                +0.30 %/V
core, fc at fixed Ifc and IQ                   +0.36 %/V
input and output mirrors, lag at 4 kHz         -0.26 %/V
sum of the blocks                              +0.64 %/V
channel, measured                              +0.47 %/V
```

The trim at the crossings of process, supply and temperature that the corners leave out, from the record doc/records/crossings.txt (2026-12-25 11:47 UTC).

```
Crossings trimmed once and held in service, generated by tools/crossings.tcl (make crossings)
Run on 2026-12-25 11:47 UTC in 3 min 49 s, on the schematics of inmirror, ref, trim and the extractions of the other leaves
Each crossing is trimmed once by the production trim at 27 C and 1.8 V, then measured by the ac bench at the held codes at 1.62, 1.8, 1.98 V and 0, 27, 70 C.
The drift in service is the largest change of fc from the trimmed fc over every point.
Command: signoff sim tools/crossings.toml trim --corner ss_cold,ff_hot,ss_passives_low,ff_passives_high --at vdd=1.8 --at temp=27 -j 2 --samples 0 --out build/crossings/trim
Command: signoff sim tools/crossings.toml ac --corner ss_cold --at vdd=1.62,1.8,1.98 --at temp=0,27,70 --at fcode=27 --at qcode=3 -j 2 --samples 0 --out build/crossings/held_ss_cold
Command: signoff sim tools/crossings.toml ac --corner ff_hot --at vdd=1.62,1.8,1.98 --at temp=0,27,70 --at fcode=5 --at qcode=3 -j 2 --samples 0 --out build/crossings/held_ff_hot
Command: signoff sim tools/crossings.toml ac --corner ss_passives_low --at vdd=1.62,1.8,1.98 --at temp=0,27,70 --at fcode=4 --at qcode=3 -j 2 --samples 0 --out build/crossings/held_ss_passives_low
Command: signoff sim tools/crossings.toml ac --corner ff_passives_high --at vdd=1.62,1.8,1.98 --at temp=0,27,70 --at fcode=28 --at qcode=3 -j 2 --samples 0 --out build/crossings/held_ff_passives_high

proc res_cap fcode qcode    fc_hz  drift_% worst_point      q_min  q_max  fc     Q      drift  5%
ss   high       27     3   4026.9    +4.61 1.98 V, 70 C    0.7007 0.7059  met    met    met    met
ff   low         5     3   3960.4    +3.72 1.98 V, 70 C    0.6978 0.7047  met    met    met    met
ss   low         4     3   3948.4    +3.93 1.98 V, 70 C    0.6979 0.7042  met    met    met    met
ff   high       28     3   3989.0    +4.26 1.98 V, 70 C    0.6993 0.7053  met    met    met    met

Rows: fc is the trimmed fc within 3800 to 4200 Hz, Q is every point within 0.6 to 0.85, drift is the drift in service under 12%, and 5% is the stretch.

ss, res and cap high (corner ss_cold): fcode 27, qcode 3, trimmed at 27 C and 1.8 V to 4026.9 Hz
  vdd_v  temp_c     fc_hz  change_%        q
  1.62        0    3892.5     -3.34   0.7055
  1.62       27    4025.8     -0.03   0.7039
  1.62       70    4204.1     +4.40   0.7016
  1.80        0    3898.3     -3.19   0.7059
  1.80       27    4026.9      0.00   0.7041
  1.80       70    4208.1     +4.50   0.7012
  1.98        0    3901.0     -3.13   0.7056
  1.98       27    4030.9     +0.10   0.7036
  1.98       70    4212.4     +4.61   0.7007
  Drift in service +4.61% at 1.98 V, 70 C. Q from 0.7007 (1.98 V, 70 C) to 0.7059 (1.80 V, 0 C).

ff, res and cap low (corner ff_hot): fcode 5, qcode 3, trimmed at 27 C and 1.8 V to 3960.4 Hz
  vdd_v  temp_c     fc_hz  change_%        q
  1.62        0    3855.5     -2.65   0.7047
  1.62       27    3957.0     -0.09   0.7026
  1.62       70    4099.3     +3.51   0.6987
  1.80        0    3857.0     -2.61   0.7047
  1.80       27    3960.4      0.00   0.7023
  1.80       70    4103.5     +3.61   0.6983
  1.98        0    3860.8     -2.51   0.7043
  1.98       27    3964.4     +0.10   0.7018
  1.98       70    4107.7     +3.72   0.6978
  Drift in service +3.72% at 1.98 V, 70 C. Q from 0.6978 (1.98 V, 70 C) to 0.7047 (1.80 V, 0 C).

ss, res and cap low (corner ss_passives_low): fcode 4, qcode 3, trimmed at 27 C and 1.8 V to 3948.4 Hz
  vdd_v  temp_c     fc_hz  change_%        q
  1.62        0    3833.1     -2.92   0.7042
  1.62       27    3946.6     -0.05   0.7019
  1.62       70    4095.4     +3.72   0.6987
  1.80        0    3840.0     -2.75   0.7041
  1.80       27    3948.4      0.00   0.7019
  1.80       70    4099.3     +3.82   0.6984
  1.98        0    3842.4     -2.69   0.7039
  1.98       27    3952.3     +0.10   0.7015
  1.98       70    4103.5     +3.93   0.6979
  Drift in service +3.93% at 1.98 V, 70 C. Q from 0.6979 (1.98 V, 70 C) to 0.7042 (1.62 V, 0 C).

ff, res and cap high (corner ff_passives_high): fcode 28, qcode 3, trimmed at 27 C and 1.8 V to 3989.0 Hz
  vdd_v  temp_c     fc_hz  change_%        q
  1.62        0    3866.8     -3.06   0.7052
  1.62       27    3985.6     -0.08   0.7035
  1.62       70    4150.6     +4.05   0.7002
  1.80        0    3868.0     -3.03   0.7053
  1.80       27    3989.0      0.00   0.7031
  1.80       70    4154.8     +4.16   0.6998
  1.98        0    3871.8     -2.94   0.7048
  1.98       27    3992.9     +0.10   0.7026
  1.98       70    4158.9     +4.26   0.6993
  Drift in service +4.26% at 1.98 V, 70 C. Q from 0.6993 (1.98 V, 70 C) to 0.7053 (1.80 V, 0 C).

Every crossing meets the binding rows (fc, Q and drift).
```

![fc and Q against supply](supply_tt.png)

## Open items

These stand in signoff/pending, and the sign-off run prints them.

| Item | Reason |
|---|---|
| mim_overcount | tool: Magic's extraction counts the metal 4 top plate of a cap_mim_m3_1 over its metal 3 bottom plate as wiring (51.1 fF for a 24 um unit, 13.4 fF for a 12 um unit), so the core's extraction carries 408.7 fF too much on each of c1 and c2 and reads fc 3.5% low at tt. The sign-off judges that extraction as it is. make check-wiring judges c1 against c2 in its place, and the records of silicon (make record VIEW=silicon) take the over-count out with tools/silicon_core.tcl |
| gibcanal:spec:gain_mismatch | project row out of reach after three recorded attempts: the passband gain of 20 mismatch samples at tt reads -1.15 to +2.43 dB (sigma 1.01 dB, mean +0.35 dB) with the core and the output mirror extracted, against 1 dB either way. make sensitivity puts 0.67 dB of the spread in the pfet pairs of the input and output mirrors alone. Quadrupling their gates with the core's PA and PA2 gave sigma 0.64 dB but thd1k 2.33% at ss_cold, and quadrupling PA and PA2 with MIN, MOUT and the followers doubled gave 0.75 dB and 1.76% at ss_cold, both on the schematics (design notes, The passband gain spreads under mismatch) |
| code_range | unmet after three recorded attempts: a code to spare at both ends of the fc code range at the crossings of passives against transistors. On the silicon view at 27 C, 1 of 200 samples at ss with res and cap low trims to fcode 0 (3939 Hz) and 2 of 200 at ff with res and cap high to fcode 31 (4009 and 4024 Hz), though all 800 samples of the four cases trim inside 3.8 to 4.2 kHz. 28 fixed units left 17 of 60 at ff with res and cap high on code 31, 26 units gives the figures above, and 25 units raised the largest step to 3.83% at ss_cold over 20 samples while still too narrow by arithmetic for the crossings' tails, which ask for 24 units and a largest step of about 3.99% under mismatch (design notes, The code range pinned at the crossings) |

## About this datasheet

tools/datasheet.tcl writes this file (`make datasheet`), and it is committed with its generator. Change the generator or rerun it, never this file. It quotes the sign-off runs in build/signoff, the schematic runs in build/datasheet/schematic, the curves in build/curves, the budget in build/budget and the records in doc/records, each named where it is used.
