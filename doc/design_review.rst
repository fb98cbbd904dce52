Design review
=============

The plan of gibcanal was reviewed against the specification before any design work, by reviewers who had no part in it, working concrete cases by hand. A second review read the plan again later, and its cases are numbered from S1. This table keeps each failing case, how serious it is, what was done, and the test or run that now covers it. Where a cover is a bench row, it is judged by ``signoff run`` in CI at every corner unless the row says otherwise.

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
     - Rows trim_step_mismatch and trim_monotonic_mismatch (20 samples at tt). The 200-sample trimsweep at ss, 0 C outside CI has not been run yet.
   * - R2
     - Reading fc 90 degrees behind the 100 Hz phase biases it by 2.5%, and an RC never reaches 90 degrees.
     - Serious
     - fc is read where the phase lags its 1 Hz value by a lag given as a parameter (90 degrees for the channel, 45 for one pole). Q is abs(H(fc))/abs(H(1 Hz)). The trim measures fc again after the Q search.
     - Tcl tests biquad_corner, biquad_q, biquad_inverted, rc_trim_search and rc_no_quarter_turn.
   * - R3
     - Printing fc_hz at three temperatures judges the trimmed-fc row at 70 C, and printing q once never judges Q cold or hot.
     - Serious
     - The trim bench prints fc_hz once, at 27 C after both searches, q at 0, 27 and 70 C, and the other temperatures under fc_0c_hz and fc_70c_hz.
     - The trim bench's output at every corner (rows fc_trimmed, q_trimmed, drift).
   * - R4
     - A model of the bare biquad leaves out the iin and load poles and misses the channel's fc by 3.5% at tt.
     - Serious
     - The model is to carry one real pole for iin and one for the load node, fitted from the mirror block runs. The model is not built yet.
     - The model bench, not built yet (rows model_fc and model_gain stand in signoff/pending).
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
     - None yet. The channel draws about 326 nW at tt with the active input. The stretch still needs I_B at 4 nA.
     - Stretch row power_stretch, printed at every run.
   * - S1
     - A start-up row read at the first crossing of 90% can pass on the supply ramp's current pulse, and a threshold relative to the run's own final value passes a reference that never starts.
     - Serious
     - t90_ms counts from the last time iref is below 90% of its operating-point value at that corner, and the run must end within 2% of that value.
     - Row startup, project row startup_settled, and the planted fault startup_disconnected.
