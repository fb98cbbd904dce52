Design review
=============

The plan of gibcanal was reviewed against the specification before any design work, by reviewers who had no part in it, working concrete cases by hand. A second review read the plan again later, and its cases are numbered from S1. The first whole channel was then reviewed from its netlists, waveforms and sign-off logs, and those cases are numbered from D1. The channel with its core and output mirror drawn was reviewed from its netlists, extraction and sign-off logs, and those cases are numbered from E1. The revised channel, with flipped-follower levels under the input diode and the output reader, was reviewed with trial decks of the core at scaled currents and with mismatch runs, and those cases are numbered from F1. This table keeps each failing case, how serious it is, what was done, and the test or run that now covers it. Where a cover is a bench row, it is judged by ``signoff run`` in CI at every corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Trim units sized on the code 0 to 1 step leave the 1 to 2 and 3 to 4 carries under 3 sigma of the 4% row, worst at 0 C.
     - Serious
     - Every switched fc unit is a separate 2 um by 18 um nfet_01v8 instance (sigma(I)/I under 2% at 0 C). Fixed units and the iref diode are separate unit instances too, because the kit bins its models by width.
     - Rows trim_step_mismatch and trim_monotonic_mismatch (20 samples at tt), and the 200-sample code sweep at ss, 1.62 V, 0 C in doc/records, run outside CI with ``make record BENCH=trimsweep``.
   * - R2
     - Reading fc 90 degrees behind the 100 Hz phase biases it by 2.5%, and an RC never reaches 90 degrees.
     - Serious
     - fc and Q are the natural frequency and pole Q of the pole pair fitted to the magnitude (row F7), which no phase offset moves and which fails on an RC. The trim measures fc again after the Q search.
     - Tcl tests pole_pair_biquad, pole_pair_allpass, pole_pair_inverted, pole_pair_one_pole and rc_trim_search.
   * - R3
     - Printing fc_hz at three temperatures judges the trimmed-fc row at 70 C, and printing q once never judges Q cold or hot.
     - Serious
     - The trim bench prints fc_hz once, at 27 C after both searches, q at 0, 27 and 70 C, and the other temperatures under fc_0c_hz and fc_70c_hz.
     - The trim bench's output at every corner (rows fc_trimmed, q_trimmed, drift).
   * - R4
     - A model of the bare biquad leaves out the iin and load poles and misses the channel's fc by 3.5% at tt.
     - Serious
     - The model carries one real pole for iin and one for the load node, fitted from the mirror block runs at the same corner.
     - Rows model_fc and model_gain at every corner, and ``make model-check``.
   * - R5
     - The reference's loop never crosses unity gain, so a phase margin measured on it finds nothing.
     - Minor
     - The stab bench probes the two local forcing loops of the core, its integrator loop and the input mirror's loop, each cut in a generated copy of its leaf. The start-up bench prints the reference's loop gain.
     - Row stability. Tcl tests never_unity, never_falls and positive_feedback. Project row ref_loop (gain below 1).
   * - R6
     - ngspice drops the res_xhigh_po temperature coefficient, which also depends on the corner's sheet resistance.
     - Minor
     - Each corner carries xhigh_tc1, and every bench restores tc1 and tc2 on each res_xhigh_po body and prints the value used.
     - Project row xhigh_tc_card (R(T)/R(27 C) against the model card within 0.2% at every corner).
   * - R7
     - The 1 GOhm beside the input source, returned to vss, leaks DC and lowers the THD tone's modulation.
     - Minor
     - The source's 1 GOhm and 0.5 pF return to a node held at iin's operating voltage. The THD tone is set from the DC current that enters the core, read after that node is set, and scaled by the input mirror's measured gain.
     - Project row thd_modulation (0.50 within 1%).
   * - R8
     - An unbiased load clips iout, and a load on the channel's supply adds to its power.
     - Minor
     - The load is a second input mirror biased by a second reference, both on a supply of their own. The power bench prints the channel and the load apart.
     - Row power, with load_na printed beside p_nw.
   * - R9
     - Half a picofarad on a node inside the integrator loop raises Q beyond the trim range.
     - Minor
     - Nodes inside the loop hold under 0.15 pF. The nominal qcode is 3, which leaves four codes for an upward Q error, and the trim bench prints the chosen qcode.
     - Row q_trimmed and the printed qcode.
   * - R10
     - Halving the reference alone does not reach the 250 nW stretch.
     - Minor
     - None yet. The channel draws 314.3 nW at tt with the core and output mirror extracted (``signoff run signoff/gibcanal.toml``), after the savings of E6. The stretch still needs I_B at 4 nA.
     - Stretch row power_stretch, printed at every run.
   * - S1
     - A start-up row read at the first crossing of 90% can pass on the supply ramp's current pulse, and a threshold relative to the run's own final value passes a reference that never starts.
     - Serious
     - t90_ms counts from the last time iref is below 90% of its operating-point value at that corner, and the run must end within 2% of that value.
     - Row startup, project row startup_settled, and the planted fault startup_disconnected.
   * - D1
     - The translinear tails sat at 60 and 48 mV of VDS, under 4 UT, because the states stood one lvt VGS above vss. A 1 kHz tone at 90% modulation gave 6.2% THD at tt.
     - Serious
     - The states stand on raised levels so that each tail keeps 0.2 V or more. The first fix used regular-VT nfet_01v8 for the input diode and output reader, which E1 replaced by the groups' lvt unit on flipped-follower levels. The input mirror has an active input, and group 1 is two units to keep the input node light. The 1 kHz row is now met at every corner on the extraction (see E1).
     - Project rows tail1_headroom and tail3_headroom (200 mV at least) and thd1k (2% at most), at every corner on the extracted core.
   * - D2
     - The untrimmed fc spread under mismatch was 7.8%, and a quarter of the extreme-corner samples pinned an fc code at 0 or 31.
     - Serious
     - Sized from a 1 mV sensitivity run of every device: bias mirrors outside the loop grew for matching alone (the trim array's pfet mirror, the core's Ifc and IQ mirrors, the reference), the loop's mirrors grew as far as their poles allow, and the fc codes are centred on the ss and ff corners' spread at 27 C. The sensitivity run of 2026-12-25 (``make sensitivity``) gives 2.9% in all, against 8.1% before.
     - Project row fc_trimmed_mismatch (20 samples at every corner, 3800 to 4200 Hz), the reported row fc_spread, ``make sensitivity``, and the 200-sample records in doc/records.
   * - D3
     - Pushing 1.5 I_B into iin lifted it 0.5 V above vdd, and the output took 0.45 ms to settle after the release.
     - Serious
     - The input mirror's sinks take the push and a pfet clamp holds iin inside the supply beyond that.
     - Project rows iin_overload (300 mV above vdd at most) and overload_recovery (0.5 ms at most), at every corner.
   * - D4
     - The stopband floored at -38 dB from 40 to 100 kHz, through the output cascode whose gate sat on the input node.
     - Minor
     - Every cascode of the core takes its gate from vk, a quiet level stacked on the IQ diode, so no gate carries the input signal. The measured Q rose with the feedthrough gone, and the Q trim was re-centred at IQ = (21 + qcode)/14 Ifc. It is now (20 + qcode)/14 Ifc, since E1 took two poles out of the loop.
     - Stretch row stopband (largest gain from 40 to 100 kHz, at most -40 dB), printed at every run.
   * - D5
     - ``make sim BENCH=ac CORNER=ss TEMP=70`` printed its figures and then failed, because the tt-only function row was judged at ss.
     - Minor
     - make sim prints the figures and exits 0 whenever the simulation ran. Judging is the sign-off's.
     - The command itself.
   * - D6
     - XMSENSE at W 0.42 um fell in an ss model bin with a negative channel-length modulation, which the sign-off's settings hide.
     - Minor
     - XMSENSE is 2 um wide. Every device of the channel was run once with ngspice's model check on at tt, ss and ff.
     - Row startup at every corner, and the model-check run noted in the design notes.
   * - D7
     - The nets between the leaves carried no wire load.
     - Minor
     - The channel top loads iref, ibin, ibout, ifc, iq and the core's input and output with 2 fF plus 0.1 fF for each um of the expected route.
     - Every row of the channel.
   * - E1
     - The input diode and output reader were regular-VT devices with a slope factor near 1.73 against 1.25 in the translinear groups. With IC sunk through four mirror nodes whose poles fall into the band at the trough of the tone, the 1 kHz row read 2.03% at tt and 2.70% at ss, 1.62 V, 0 C on the extraction.
     - Serious
     - MIN and MOUT are the groups' own lvt unit, each on a flipped-follower level of its own that carries no signal. MC sinks IC from c1 directly. The extraction now reads 1.40, 1.72 and 1.13% at tt, ss_cold and ff_hot (``signoff run signoff/gibcanal.toml``), and the open item is closed.
     - Project row thd1k (2% at most), tail1_headroom and tail3_headroom, at every corner on the extracted core.
   * - E2
     - A plain operating point with the reference's K-branch cascode, at tt, 10 C, fcode 14, landed at 14 kV on the string and passed the working-state check, which only asked for Iref above 2 nA. The cascodes were backed out for it and fc moved by +7.05%/V with the supply.
     - Serious
     - The K-branch cascode and the pfet unit cascodes are back, and the core's Ifc and IE copies are cascoded too. Every deck takes Newton's operating point first and a checked start-up transient where Newton fails or the check refuses its state. The check holds Iref within 30% of its corner's nominal and every node of the reference inside the supply, and a refused state prints an error and no figure.
     - Project rows fc_supply_slope and q_supply_slope (-1.5 to +1.5 %/V), which read +0.55, +0.44 and +1.39 %/V for fc and -0.22, -0.18 and +0.26 %/V for Q at tt, ss_cold and ff_hot. Tcl test false_state_newton on the review's case.
   * - E3
     - make crossings trimmed each crossing at its own supply, which hid the drift in service, and the crossings of passives against transistors were never run.
     - Minor
     - make crossings trims once at 27 C and 1.8 V, holds the codes at 1.62 and 1.98 V and at 0 and 70 C, and runs the ss and ff crossings with low and high passives as well.
     - The crossings record in doc/records, run outside CI.
   * - E4
     - The extraction floored the gain at 100 kHz at -42 dB against -47.5 to -57.3 dB on the schematic.
     - Minor
     - The redrawn core keeps the input level's tracks apart from the output level's, with a shield between them in every row, and the sink tracks of the feed rows away from the ifc gates.
     - Project row gain_100k (at most -45 dB), which reads -53.8, -57.0 and -50.1 dB at tt, ss_cold and ff_hot on the extraction.
   * - E5
     - The fc codes were centred on an extraction that counts the MIM top plate over its bottom plate and reads fc 3.5% low, so a part in silicon would run about one code high.
     - Minor
     - tools/silicon_core.tcl takes the over-count out of the core's extraction, and the trim array's Iref diode has 34 unit widths so that the fc codes centre on that view. The sign-off still judges the extraction as Magic gives it (pending item mim_overcount).
     - The 200-sample trim records at ss_cold and ff_hot on the silicon view, with the codes used, run outside CI with ``make record VIEW=silicon``.
   * - E6
     - The core's Ifc and IQ diodes carried their full currents for no signal.
     - Minor
     - The trim array feeds the Ifc diode at half and the IQ diode at a quarter, and each switched Q unit still leaks under 0.4% of its own current at ff, 1.98 V, 70 C. Ifc stays at half, because a quarter raised the untrimmed fc spread from 2.7% to 3.4%.
     - Row power (314.3 nW at tt), with the breakdown by leaf that the power bench prints, and the sensitivity record.
   * - F1
     - The levels lifted the translinear groups' sources but not their drains. At ff, 1.98 V, 70 C ME and MC kept under 4 UT in the channel, and at a fifth of Ifc and IQ MB and ME fell to 2 mV, Q to 0.088 and the gain to -18.4 dB.
     - Serious
     - vk is a diode stack on s1 (MD1, the groups' unit, under MD2), so the cascodes hold da, dc and de near c1 and follow the states over corners and currents. MKC is nearly closed, so MC keeps MB's VGS. The tails MT1 and MT3 are 0.5 um by 20 um, so db and df stand above the drains down to a fifth of Ifc. The core is redrawn.
     - Project row group_vds (150 mV at the nominal codes, every corner), and the rows span_group_vds (118 mV), span_q and span_gain of signoff/core.toml, at 0.15 and 2.2 of the nominal Ifc and IQ at every corner on the extracted core.
   * - F2
     - The core bench's check accepted the dead core of F1, which sank 8.67 nA for 7.7 nA in, and the channel's decks did not check the core.
     - Minor
     - benches/include/core_state.ctl holds each translinear device to 4 UT of drain-to-tail voltage and each level within 30 mV of its nominal, and every deck of the channel and the core fixture run it with the references' retake. A refused state prints an error and no figure.
     - Tcl test dead_state of tests/core_state.test, on the core before this revision at ff, 1.98 V, 70 C with its Ifc and IQ at a fifth.
   * - F3
     - The levels raised the output noise by a third, from 22.7 to 30.7 pA rms at tt on the extraction, and the dynamic range fell to 44.1 dB.
     - Minor
     - The levels' strings run at Ifc through 4 um units with 9.3 pF of the capacitor ring on each, the output follower runs at Ifc on two units, the IQ diode at half of IQ, and the input mirror's clamp diode on four units. The strings, the followers and the fed-down diodes each stay under a quarter of the core's own noise power at tt on the schematics.
     - Project row dynamic_range (45 dB at every corner), printed by the noise bench as dr_db, and the split by block from ``make noise-split`` in doc/records.
   * - F4
     - The largest trim step reached 4.01% at ff, 1.98 V, 70 C in one of 20 mismatch samples, because the core's fc rose faster than Ifc where its devices left saturation.
     - Serious
     - F1's fix. Over the same 20 samples on the schematics the steps read 3.19 to 3.38% at ff, 1.98 V, 70 C and 3.21 to 3.44% at ss, 1.62 V, 0 C. The code range then widened from 28 to 26 fixed units (F5), which raises every step by about 7%.
     - The locked rows trim_step_mismatch and trim_monotonic_mismatch, now 20 samples at every corner.
   * - F5
     - A trim of 60 mismatch samples at ff with res and cap high left 17 on fcode 31, the end of the range.
     - Minor
     - The fc range has 26 fixed units in place of 28, which widens it from 2.11 to 2.19 to 1, and the Iref diode has 32.2 unit widths, which centres the crossings of passives against transistors on the silicon view (nominal parts on codes 3 and 26). Every one of the 800 samples at the four cases trims inside 3.8 to 4.2 kHz, but 1 of 200 at ss with res and cap low takes code 0 and 2 of 200 at ff with res and cap high take code 31. A range wide enough for them would take the first step to the 4% row, so the code to spare stays open in signoff/pending (design notes, The code range pinned at the crossings).
     - The 200-sample trim records on the silicon view at ss_cold, ff_hot and the two crossings of passives against transistors, at 27 C, run outside CI with ``make record VIEW=silicon``.
   * - F6
     - The passband gain spread by 0.70 dB (sigma) over 20 samples at tt, against the 1 dB of function_gain.
     - Minor
     - ``make sensitivity`` gives each device's share of the gain spread. The pfet pairs of the input and output mirrors give 0.67 dB of it, and every enlargement of them or of the core's loop devices that was run took thd1k over its row at ss, 1.62 V, 0 C (design notes, The passband gain spreads under mismatch). The row is open, with its best figure, in signoff/pending.
     - Project row gain_mismatch (every one of 20 samples at tt within 1 dB), open.
   * - F7
     - fc was read at 90 degrees of lag, 14% below the trimmed natural frequency.
     - Serious
     - fc and Q are the fitted pole pair's. Iu is 13% lower and the Q array has 17 fixed units.
     - Rows fc_trimmed, q_trimmed, function_fc and model_fc.
