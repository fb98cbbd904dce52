# gibcanal datasheet

gibcanal is one channel of the analog filter bank in a cochlear-implant sound processor. It is a current-mode, second-order log-domain lowpass on SKY130 (sky130A), trimmed to a cut-off of 4 kHz and a Q of 0.707. A 5-bit fc code and a 3-bit Q code on static pins take out the spread of R, C and the slope factor. The channel takes a zero-mean signal current at iin, adds its own bias I_B of about 8 nA, filters the sum in a gate-domain biquad on two MIM capacitors, and returns the filtered signal current at iout, where it can drive the next section's iin.

The natural frequency is w0 = Ifc/(n UT C) and Q = Ifc/IQ. The reference gives Iref = UT ln(K)/R on res_xhigh_po, so UT drops out of w0 and the trim removes R, C and n at 27 C.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | Signal current, zero mean, up to the bias I_B in amplitude. A local loop holds the node near 0.45 V and clamps it inside the supply under overload. |
| iout | output | Filtered signal current, to the next section's iin. |
| fc4..fc0 | input | fc code, static CMOS levels. Ifc = Iu (28 + fcode), nominal 13. |
| q2..q0 | input | Q code, static CMOS levels. IQ = (21 + qcode)/14 Ifc, nominal 3. |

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

The extracted columns come from `signoff run signoff/gibcanal.toml` on 2026-12-24 11:27 UTC (verdict OPEN). In that run the core and the output mirror are their Magic extractions and the reference, trim array and input mirror are schematics. The schematic column comes from `signoff sim signoff/gibcanal.toml ac trim thd thd1k startup power noise stab overload model --corner tt --schematic --samples 0` on 2026-12-24 11:28 UTC. Mismatch rows run only in the sign-off run. The benches drive iin through 1 GOhm and 0.5 pF, feed the supply through 10 Ohm and the trim pins through 1 kOhm, and load iout with a second input mirror and reference on a supply of their own.

| Figure | Limit | tt, schematic | tt, 1.8 V, 27 C, extracted | ss, 1.62 V, 0 C, extracted | ff, 1.98 V, 70 C, extracted | Bench |
|---|---|---|---|---|---|---|
| fc at the nominal codes | 3.6 to 4.4 kHz at tt | 4210 Hz | 3938 Hz |  |  | ac |
| Passband gain at 100 Hz | -1 to +1 dB | +0.10 dB | +0.10 dB | -0.02 dB | +0.25 dB | ac |
| fc after trim, 27 C | 3.8 to 4.2 kHz | 4023 Hz | 4024 Hz | 4019 Hz | 3944 Hz | trim |
| fc after trim, 20 mismatch samples | 3.8 to 4.2 kHz (project row) |  | 3967 to 4040 Hz | 3972 to 4029 Hz | 3959 to 4059 Hz | trim |
| Q after trim, 0, 27 and 70 C | 0.6 to 0.85 | 0.692 to 0.707 | 0.704 to 0.720 | 0.692 to 0.709 | 0.695 to 0.705 | trim |
| fc drift from 0 to 70 C | 12% (stretch 5%) | 4.3% | 4.4% | 5.0% | 3.8% | trim |
| Largest fc step | 4% |  | 3.29% | 3.30% | 3.28% | trimsweep |
| Smallest fc step | 0% or more |  | 1.52% | 1.53% | 1.51% | trimsweep |
| Largest fc step, 20 mismatch samples | 4% |  | 3.24 to 3.38% |  |  | trimsweep |
| Smallest fc step, 20 mismatch samples | 0% or more |  | 1.45 to 1.56% |  |  | trimsweep |
| Untrimmed fc spread, 20 samples (sigma/mean) | reported |  | 2.2% |  |  | trimsweep |
| THD, 200 Hz at half the core's DC current | 2% | 0.19% | 0.20% | 0.26% | 0.19% | thd |
| THD, 1 kHz at 90% of the core's DC current | 2% (project row) | 1.72% | 2.03% | 2.70% | 1.57% | thd1k |
| Tail VDS of translinear group 1 | 200 mV (project row) | 220 mV | 220 mV | 211 mV | 235 mV | ac |
| Tail VDS of translinear group 3 | 200 mV (project row) | 216 mV | 216 mV | 208 mV | 230 mV | ac |
| Largest gain from 40 to 100 kHz | stretch -40 dB | -36.0 dB | -41.3 dB | -42.4 dB | -33.1 dB | ac |
| iin above vdd under a 1.5 I_B push | 300 mV (project row) | -1305 mV | -1305 mV | -1090 mV | -1528 mV | overload |
| Recovery after the push | 0.5 ms (project row) | 0.13 ms | 0.14 ms | 0.04 ms | 0.11 ms | overload |
| Reference at 90% after a 100 us ramp | 2 ms | 0.121 ms | 0.121 ms | 0.164 ms | 0.095 ms | startup |
| Reference loop gain | below 1 (project row) | 0.330 | 0.330 | 0.333 | 0.327 | startup |
| Worst loop phase margin | 45 deg | 65.8 deg | 65.8 deg | 67.1 deg | 64.2 deg | stab |
| Supply power, idle | 400 nW at tt (stretch 250 nW) | 343.0 nW | 343.0 nW |  |  | power |
| Output noise, 100 Hz to 8 kHz | reported | 22.9 pA rms | 22.7 pA rms | 18.2 pA rms | 29.4 pA rms | noise |
| Model fc against the transistors | 3% | 0.11% | 0.09% | 0.08% | 0.11% | model |
| Model gain against the transistors | 0.5 dB | 0.09 dB | 0.09 dB | 0.11 dB | 0.07 dB | model |

## Model against the transistors

The behavioural model (model/gibcanal_model.sv) is the input node's pole, the two log-domain integrators in their linear form and the load node's pole. The model bench fits it at each corner from block runs (the reference, trim array and input mirror for the bias currents and the input pole, the core alone for w0, Q and gain, the output mirror into the next section for the load pole), runs it in Icarus, and reads its fc and gain with the transistors' phase rule. The figures come from the same sign-off run.

| Corner | Channel fc | Model fc | Error | Channel Q | Model Q | Channel gain | Model gain | Error |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 3938 Hz | 3934 Hz | 0.09% | 0.711 | 0.710 | +0.10 dB | +0.01 dB | 0.09 dB |
| ss, 1.62 V, 0 C | 3032 Hz | 3030 Hz | 0.08% | 0.718 | 0.717 | -0.02 dB | -0.13 dB | 0.11 dB |
| ff, 1.98 V, 70 C | 5280 Hz | 5275 Hz | 0.11% | 0.709 | 0.708 | +0.25 dB | +0.18 dB | 0.07 dB |

At tt the fit gives fc 4007 Hz and Q 0.697 for the core alone, an input pole of 359 kHz and a load pole of 261 kHz. Each pole is the real pole that gives its block's phase lag at the core's natural frequency, since the input mirror's local loop peaks near 40 kHz.

## Drawn leaves

| Leaf | Row | Limit | tt, 1.8 V, 27 C | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | Area | Verdict |
|---|---|---|---|---|---|---|---|
| core | Q alone at its nominal currents | 0.6 to 0.85 | 0.724 | 0.735 | 0.717 | 50574 um2 | PASS |
| outmirror | Gain at 100 Hz | -0.5 to +0.5 dB | +0.13 dB | +0.08 dB | +0.22 dB | 910 um2 | PASS |

Both leaves come from `signoff run signoff/core.toml` and `signoff run signoff/outmirror.toml` in the same pass, which run Magic's DRC, the kit's KLayout deck, LVS and the extraction before the row. The guide Drawn leaves (doc/layout.rst) describes the layouts.

![core layout](core_layout.png)

## Curves

`make curves` makes the runs below and draws each plot with gnuplot. Each plot names its command, date and netlist.

### Response at the nominal codes

![Response at the nominal codes](response.png)

![Response at the nominal codes](response_phase.png)

- Run folder: build/curves/runs/response_schematic/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 8 --out build/curves/runs/response_schematic
- Date: 2026-12-24 11:28 UTC
- Netlist: schematic
- fc: tt 4210 Hz, Q 0.703, gain at 100 Hz +0.10 dB; ss_cold 3222 Hz, Q 0.710, gain at 100 Hz -0.03 dB; ff_hot 5685 Hz, Q 0.701, gain at 100 Hz +0.26 dB
- Run folder: build/curves/runs/response_extracted/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt,ss_cold,ff_hot --samples 0 -j 8 --out build/curves/runs/response_extracted
- Date: 2026-12-24 11:28 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- fc: tt 3938 Hz, Q 0.711, gain at 100 Hz +0.10 dB; ss_cold 3032 Hz, Q 0.718, gain at 100 Hz -0.02 dB; ff_hot 5280 Hz, Q 0.709, gain at 100 Hz +0.25 dB

### fc against the fc code at the nominal Q code

![fc against the fc code at the nominal Q code](fc_code.png)

- Run folder: build/curves/runs/fc_code/spec
- Command: signoff sim signoff/gibcanal.toml trimsweep --corner tt,ss_cold,ff_hot --samples 0 -j 8 --out build/curves/runs/fc_code
- Date: 2026-12-24 11:28 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- fc from code 0 to code 31: tt 2777.4 to 5454.5 Hz; ss_cold 2135.4 to 4207.6 Hz; ff_hot 3730.1 to 7299.3 Hz

### Trimmed fc against temperature

![Trimmed fc against temperature](drift.png)

- Run folder: build/curves/runs/trim/spec
- Command: signoff sim signoff/gibcanal.toml trim --corner tt,ss_cold,ff_hot --at temp=27 --samples 0 -j 8 --out build/curves/runs/trim
- Date: 2026-12-24 11:29 UTC
- Netlist: extracted core and outmirror, schematic ref, trim, inmirror
- Run folder: build/curves/runs/drift_tt/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner tt --at fcode=14 --at qcode=3 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 8 --out build/curves/runs/drift_tt
- Date: 2026-12-24 11:30 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Run folder: build/curves/runs/drift_ss_cold/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner ss_cold --at fcode=26 --at qcode=4 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 8 --out build/curves/runs/drift_ss_cold
- Date: 2026-12-24 11:30 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Run folder: build/curves/runs/drift_ff_hot/spec
- Command: signoff sim signoff/gibcanal.toml ac --corner ff_hot --at fcode=3 --at qcode=3 --at temp=0,10,20,27,30,40,50,60,70 --samples 0 -j 8 --out build/curves/runs/drift_ff_hot
- Date: 2026-12-24 11:30 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- tt, fcode 14, qcode 3: 3895.5 Hz at 0 C, 4024.3 Hz at 27 C, 4200.8 Hz at 70 C, largest change 4.38%
- ss_cold, fcode 26, qcode 4: 3873.6 Hz at 0 C, 4018.8 Hz at 27 C, 4218.1 Hz at 70 C, largest change 4.96%
- ff_hot, fcode 3, qcode 3: 3832.7 Hz at 0 C, 3944.0 Hz at 27 C, 4095.8 Hz at 70 C, largest change 3.85%

### Start-up of the reference

![Start-up of the reference](startup.png)

- Run folder: build/curves/runs/startup/spec
- Command: signoff sim signoff/gibcanal.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 8 --out build/curves/runs/startup
- Date: 2026-12-24 11:31 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- Each corner's deck was copied from the run folder with 'wrdata startup.table iref' added, and rerun by ngspice in build/curves/reruns/startup_CORNER. Its t90 equals the bench's.
- tt: final 7.94 nA, 90% (7.15 nA) at 0.121 ms
- ss_cold: final 6.19 nA, 90% (5.57 nA) at 0.164 ms
- ff_hot: final 10.87 nA, 90% (9.79 nA) at 0.095 ms

### Output noise at tt

![Output noise at tt](noise.png)

- Run folder: build/curves/runs/noise/spec
- Command: signoff sim signoff/gibcanal.toml noise --corner tt --samples 0 -j 8 --out build/curves/runs/noise
- Date: 2026-12-24 11:31 UTC
- Netlist: extracted core and outmirror, schematic ref, inmirror, trim
- The deck was copied from the run folder with 'wrdata noise.table onoise_spectrum' and a print of the DC current into the core added, and rerun by ngspice in build/curves/reruns/noise_tt. Its total equals the bench's.
- Output noise 22.70 pA rms from 100 Hz to 8 kHz (the written spectrum integrates to 22.71 pA rms)
- DC current into the core 7.74 nA, full scale 4.928 nA rms, dynamic range 46.7 dB
- The full scale is a tone of 90% of the DC current that enters the core, in rms. It is taken at the output unchanged, since the channel's passband gain at tt is within 0.2 dB of unity.
- The runs took 3.4 minutes with signoff sim -j 8.

### THD against modulation and a two-tone spectrum, model

![THD against modulation](thd_model.png)

![two-tone spectrum](twotone_model.png)

These come from `make model-record CORNER=tt` (2026-12-24 10:57 UTC), which fits the model at tt through the model bench and runs it in Icarus. The model carries the large-signal form of the input and load nodes alone, and the core's integrators in their linear form, so it reads about a third of the transistors' THD at 1 kHz and a fifth at 200 Hz. The transistors' two points come from the thd and thd1k benches in the same record. The records at ss_cold and ff_hot are in doc/records.

## fc error budget

`make budget` (2026-12-24 11:36 UTC) gives each source of fc error at each corner from a block run, and sums them worst case and root-sum-square against the specification's 5% and the channel's measured spreads.

```
fc error budget of gibcanal at 27 C, the trim temperature
Command: make budget CORES=8 (tclsh tools/budget.tcl 8)
Run on 2026-12-24 11:31 UTC, 4.5 minutes on 8 cores; runs in build/budget

Rows are changes of fc in percent against tt at the nominal codes (fcode 13, qcode 3); w0 = (Ifc/Iref) ln(K)/(n R C).
A shift is a corner's own change, counted anywhere between tt and the corner; a spread (+-) goes either way.
Rows multiply as factors of fc: the worst case takes every row's factor on one side, the root-sum-square (RSS)
the root of the sum of the squares of their logarithms.

                                                                tt           ss_cold            ff_hot   from
Pre-trim fc
  C, one 24 um x 24 um cap_mim_m3_1 unit                     +0.00            -11.02            +13.25   budget_cap: C_tt/C - 1
  Resistor, the reference's string                           +0.00            -10.78            +15.05   budget_res: R_tt/R - 1
  Reference apart from R (VR, output mirror)                 +0.00             -1.80             +1.84   budget_ref with budget_res: (Iref R)/(Iref R)_tt - 1
  Trim array, Ifc at code 13                                 +0.00             -0.05             +0.05   budget_trim: Ifc/Ifc_tt - 1 at Iref 8 nA
  Slope factor, nfet_01v8_lvt 8/4 at 8 nA                    +0.00             -0.03             +0.03   budget_slope: n_tt/n - 1
  Centring: fc at tt against 4 kHz                           -1.56             -1.56             -1.56   ac at tt: fc/4 kHz - 1
  Mismatch, 3 sigma over mean                               +-9.15            +-9.15            +-9.16   root-sum-square of the three below, 20 samples each
    core, fc at its nominal currents                        +-7.45            +-7.42            +-7.49   core bench (signoff/core.toml), extracted core with its MIM units
    trim array, Ifc at code 13                              +-2.02            +-2.02            +-2.03   budget_trim
    reference, Iref                                         +-4.91            +-4.96            +-4.86   budget_ref, resistors included
  Worst case                                       -10.57 to +9.15   -30.33 to +9.15  -10.58 to +44.96
  Root-sum-square                                   -9.27 to +9.15   -17.37 to +9.15   -9.27 to +23.08
  Code range at the corner                        -27.81 to +41.77  -28.03 to +42.15  -27.59 to +41.36   trimsweep: fc(13)/fc(highest) - 1 to fc(13)/fc(lowest) - 1
  Check: worst case inside the code range                   inside  OUTSIDE by 2.30%  OUTSIDE by 3.60%
  RSS inside the code range                                 inside            inside            inside
  Range of the trim array's Ifc                   -30.40 to +46.17  -30.40 to +46.19  -30.38 to +46.13   budget_trim: Ifc(13)/Ifc(31) - 1 to Ifc(13)/Ifc(0) - 1
  Worst case inside the trim array's range                  inside            inside            inside   the rows and the range both at w0's own sensitivity

Post-trim fc
  Trim step, half the largest                               +-1.65            +-1.66            +-1.63   trimsweep at the corner, no mismatch
  The search's own error                                    +-0.50            +-0.50            +-0.50   allowance of the plan (Budgets, Post-trim fc)
  Worst case                                        -2.14 to +2.15    -2.15 to +2.17    -2.13 to +2.14
  Root-sum-square                                   -1.72 to +1.72    -1.73 to +1.73    -1.71 to +1.71
  Specification                                     -5.00 to +5.00    -5.00 to +5.00    -5.00 to +5.00   fc after trim, 3.8 to 4.2 kHz
  Check: worst case within 5%                               within            within            within

Measured on the channel
  fc at the nominal codes (Hz)                              3937.5            3142.5            5079.8   ac
  Change against tt, measured                                +0.00            -20.19            +29.01   ac
  Change against tt, the block rows                          +0.00            -22.10            +32.80   product of C, resistor, reference, trim array and slope factor
  Core alone, change against tt                              +0.00             -9.17            +10.50   core bench at its nominal currents, against the C and slope rows
  Channel's response to the block rows                  none at tt             0.903             0.898   log of the measured change over log of the block rows' change
  Untrimmed spread, sigma over mean                           2.25              2.25              2.25   ac, 20 samples; the plan's aim is 3% or less
  Untrimmed spread, 3 sigma over mean                       +-6.74            +-6.75            +-6.74   ac, 20 samples, against the mismatch row
  fc after trim (Hz, fcode, qcode)                  4024.3 (14, 3)    4018.8 (26, 4)     3944.0 (3, 3)   trim, no mismatch
  Error after trim                                           +0.61             +0.47             -1.40   trim, against 4 kHz
  Trimmed fc under mismatch (Hz)                  3967.1 to 4039.9  3965.7 to 4034.7  3940.9 to 4059.8
  Largest error after trim under mismatch                    +1.00             +0.87             +1.50
  Inside the post-trim worst case                           inside            inside            inside
  Samples under mismatch, from                            20, trim       200, record       200, record   the trim bench at 27 C, or the record named below
  The record at ss_cold is doc/records/trim_ss_cold_200.txt, run on 2026-12-24 05:48 UTC, 200 of 200 samples inside 3.8 to 4.2 kHz.
  The record at ff_hot is doc/records/trim_ff_hot_200.txt, run on 2026-12-24 06:09 UTC, 200 of 200 samples inside 3.8 to 4.2 kHz.

The mismatch row covers the core (with its MIM units, in its own bench on the extraction), the trim array and the
reference (with its resistors). It leaves out the input and output mirrors, which set the poles outside the
integrator loop. The channel's own spread under mismatch is the measured row beneath it.
```

## Supply and crossings

fc and Q against supply at tt, with the codes trimmed at 1.8 V, from the record doc/records/supply_tt.txt (2026-12-24 11:15 UTC).

```
Supply sweep of the channel, generated by tools/supply.tcl (make supply)
Run on 2026-12-24 11:15 UTC at tt, 27 C, on the schematics of ref, inmirror, trim and the extractions of the other leaves
Trim: signoff sim signoff/gibcanal.toml trim --corner tt --samples 0 --at temp=27 -j 1 --out build/supply/trim
Sweep: signoff sim signoff/gibcanal.toml ac --corner tt --samples 0 --at temp=27 --at vdd=1.62,1.71,1.8,1.89,1.98 --at fcode=14 --at qcode=3 -j 2 --out build/supply/ac

Channel at the codes that the trim chose at 1.8 V (fcode 14, qcode 3)
vdd_v         fc_hz         q    gain_db    idd_na
1.62         3973.8    0.7213      0.019     188.9
1.71         3998.7    0.7170      0.054     190.3
1.80         4024.3    0.7125      0.100     191.7
1.89         4050.1    0.7081      0.147     193.1
1.98         4075.7    0.7038      0.192     194.4

fc: +7.05 %/V (fitted slope over fc at 1.8 V), +2.53% from 1.62 to 1.98 V
Q:  -6.82 %/V (fitted slope over Q at 1.8 V), -2.45% from 1.62 to 1.98 V

Each block alone on its schematic at tt, 27 C, fed by bench currents (make supply runs benches/blocks/supply.sp)
figure                        1.62_V      1.80_V      1.98_V       %/V
ref.iref_na                   7.8735      7.9674      8.0598     +6.50
ref.ibin_na                   7.8735      7.9674      8.0598     +6.50
ref.ibout_na                  7.8735      7.9674      8.0598     +6.50
ref.branch_na                 3.9171      3.9584       3.999     +5.74
ref.resistor_mv               65.968       66.64      67.299  +3.695/V
ref.pgate_v                  0.77364     0.95304      1.1325  +0.997/V
trim.ifc_na                   9.2032       9.208      9.2126     +0.29
trim.sum_na                   9.6551      9.6562      9.6573     +0.06
trim.ifc_over_sum            0.95319     0.95358     0.95396     +0.22
trim.iq_over_ifc              1.7109      1.7109      1.7108     -0.00
trim.load_unit_vsd_v         0.18718     0.18718     0.18718  +0.000/V
trim.copy_unit_vsd_v         0.18716     0.18811       0.189  +0.005/V
inmirror.passed_na            7.8115      7.8036      7.7939     -0.63
inmirror.gain_db            0.032689    0.066944    0.099171  +0.185/V
inmirror.lag_4k_deg          0.66369     0.66317     0.66324  -0.001/V
core.fc_hz                      4296      4304.4      4312.2     +1.04
core.q                       0.70023     0.69081     0.68166     -7.47
core.gain_db                 -0.1577    -0.14605    -0.13477  +0.064/V
core.lag_4k_deg               84.365       84.29      84.228  -0.381/V
core.tail1_vds_mv             221.41      221.82      222.21  +2.228/V
core.tail3_vds_mv             218.09      218.11      218.12  +0.092/V
outmirror.gain_db            0.14769     0.18385     0.23579  +0.252/V
outmirror.lag_4k_deg         0.41638     0.47987     0.49702  +0.213/V

Shares of the channel's fc slope
reference, Iref                                +6.50 %/V
trim array, Ifc at a fixed Iref                +0.29 %/V
core, fc at fixed Ifc and IQ                   +1.04 %/V
input and output mirrors, lag at 4 kHz         -0.26 %/V
sum of the blocks                              +7.56 %/V
channel, measured                              +7.05 %/V
```

The trim at the crossings of process, supply and temperature that the corners leave out, from the record doc/records/crossings.txt (2026-12-24 11:19 UTC).

```
Trim at the supply crossings, generated by tools/crossings.tcl (make crossings)
Run on 2026-12-24 11:19 UTC, on the schematics of ref, trim, inmirror and the extractions of the other leaves
Each run trims at 27 C with the corner's process, res and cap at the given vdd, then measures at 0 and 70 C with the codes held.
Command: signoff sim signoff/gibcanal.toml trim --corner ss_cold --at vdd=1.62 --at temp=27 --samples 0 -j 1 --out build/crossings/ss_cold_1.62
Command: signoff sim signoff/gibcanal.toml trim --corner ss_cold --at vdd=1.98 --at temp=27 --samples 0 -j 1 --out build/crossings/ss_cold_1.98
Command: signoff sim signoff/gibcanal.toml trim --corner ff_hot --at vdd=1.62 --at temp=27 --samples 0 -j 1 --out build/crossings/ff_hot_1.62
Command: signoff sim signoff/gibcanal.toml trim --corner ff_hot --at vdd=1.98 --at temp=27 --samples 0 -j 1 --out build/crossings/ff_hot_1.98

proc vdd_v fcode qcode    fc_0c   fc_27c   fc_70c    q_0c   q_27c   q_70c drift_%  rows
ss    1.62    26     4   3873.6   4018.8   4218.1  0.7094  0.7010  0.6918    4.96  meets every row
ss    1.98    24     3   3859.7   3996.2   4186.7  0.7143  0.7074  0.6996    4.77  meets every row
ff    1.62     4     3   3839.2   3955.9   4112.1  0.7260  0.7178  0.7111    3.95  meets every row
ff    1.98     3     3   3832.7   3944.0   4095.8  0.7052  0.6986  0.6950    3.85  meets every row

Every crossing meets the rows: trimmed fc 3800 to 4200 Hz, drift under 12%, Q 0.6 to 0.85 at 0, 27 and 70 C.
```

![fc and Q against supply](supply_tt.png)

## Open items

These stand in signoff/pending, and the sign-off run prints them.

| Item | Reason |
|---|---|
| gibcanal:spec:thd1k | unmet at tt (2.03%) and ss_cold (2.70%) on the extracted core, 1.57% at ff_hot, best 1.72% and 2.34% on the schematic. Three attempts are recorded in the design notes: regular-VT input and output diodes for tail headroom, an active input in the input mirror, and group 1 of the core cut to two units. What remains is set by the gate and wiring capacitance of the core's input node at the tone's trough |
| mim_overcount | tool: Magic's extraction counts the metal 4 top plate of a cap_mim_m3_1 over its metal 3 bottom plate as wiring (51.1 fF for a 24 um unit, 13.4 fF for a 12 um unit), so the core's extraction carries 408.7 fF too much on each of c1 and c2 and reads fc 3.5% low at tt. make check-wiring judges c1 against c2 in its place |

## About this datasheet

tools/datasheet.tcl writes this file (`make datasheet`), and it is committed with its generator. Change the generator or rerun it, never this file. It quotes the sign-off runs in build/signoff, the schematic runs in build/datasheet/schematic, the curves in build/curves, the budget in build/budget and the records in doc/records, each named where it is used.
