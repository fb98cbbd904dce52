fc error budget
===============

``make budget`` checks the plan's budgets for fc (architecture, Budgets, Pre-trim fc and Post-trim fc) against simulations, at tt, ss_cold and ff_hot, all at 27 C, the trim temperature. Before trim, the corners' shifts of fc and the spread under mismatch must stay inside the range that the fc code can correct. After trim, half a code step and the search's own error must stay inside the specification's 5% row. Since w0 = (Ifc/Iref) ln(K)/(n R C), each factor has a row of its own, taken from a small deck of that block. ``tools/budget.tcl`` runs the decks through ``signoff sim``, so that the sign-off supplies each corner's models, reads their logs and response tables with ``tcl/budget.tcl``, and writes the table to ``build/budget/budget.txt`` and the rows to ``build/budget/rows.txt``. CORES (default 6) sets signoff sim's -j. The run fails, and exits non-zero, when any run fails or a figure that a row needs is missing. A check that finds the budget exceeded prints OUTSIDE or OVER, and does not fail the run.

The decks and their configuration, ``benches/budget/budget.toml``, sit outside ``signoff/``. That configuration takes its corners from the locked limits. ``signoff run`` runs no bench that no row names. A copy of a configuration with such a bench added showed it only as a note, "not run, as no row uses them". The budget therefore adds nothing to the sign-off's run. The first run took 8.9 minutes on 2 cores, half of it in the 20 trims under mismatch at tt, and the latest 4.8 minutes on 7 cores.

.. list-table:: Rows
   :header-rows: 1
   :widths: 18 52 30

   * - Row
     - Simulation
     - Change of fc
   * - C
     - ``cap.sp``: the core's unit XC1A, one 24 um by 24 um cap_mim_m3_1, at the corner's cap setting.
     - C_tt/C - 1
   * - Resistor
     - ``res.sp``: XRX and XRH as ``build/netlist/ref.spice`` holds them, the res_xhigh_po body and the res_high_po section, at the reference's 64.7 mV and the corner's res setting, with the res_xhigh_po coefficient restored as the benches do.
     - R_tt/R - 1, since Iref goes as 1/R
   * - Reference apart from R
     - ``ref.sp``: the reference at its operating point, feeding nfet diodes.
     - (Iref R)/(Iref R)_tt - 1, the share of its offset VR and its output mirror
   * - Trim array
     - ``trim.sp``: the trim array's own fixture at fcode 13 and qcode 3, with Iref held at 8 nA.
     - Ifc/Ifc_tt - 1
   * - Slope factor
     - ``slope.sp``: the core's XMA1, nfet_01v8_lvt W 8 L 4, with its source at 257 mV and its drain at 440 mV (the core's levels at tt). The gate is swept, and the deck reads n = I/(UT dI/dVGS) at 8 nA.
     - n_tt/n - 1
   * - Centring
     - The ac bench at tt, on the extracted core and output mirror.
     - fc/4 kHz - 1, the same at every corner
   * - Mismatch
     - 20 samples at the corner of the core's own bench (``signoff/core.toml``, extracted core with its MIM units, fc as the fitted pole pair's natural frequency from ``core.table``), of ``trim.sp`` and of ``ref.sp`` (with its resistors).
     - plus or minus 3 times the root-sum-square of their sigma over mean
   * - Trim step
     - The trimsweep bench at the corner, without mismatch.
     - plus or minus half the largest step
   * - Search
     - The plan's allowance for the trim search's own error.
     - plus or minus 0.5%

The runner checks that each device deck holds the very instance line of the netlist, continuation lines joined, so that a change of the core or the reference shows before the decks run. The mismatch row covers the core, the trim array and the reference. It leaves out the input and output mirrors, which the sensitivity run of 2026-12-25 13:58 UTC, before the codes were centred on the natural frequency, put at 0.24% and 0% of the fc spread (sigma).

A shift row is the corner's own change, and it counts anywhere between tt and its corner, on its own side. A spread goes either way. Since fc is a product of the factors, the rows multiply: the worst case takes every row's factor on one side, and the root-sum-square (RSS) takes the root of the sum of the squares of their logarithms. Two checks are printed. The pre-trim worst case must lie inside the code range that the code sweep measures at the corner, from fc(13)/fc(highest) - 1 to fc(13)/fc(lowest) - 1. The post-trim worst case must stay within 5%. Beside them the table prints the channel's own figures: fc at the nominal codes and its change against tt (ac), its spread over 20 samples (ac), fc after trim (trim), and the trimmed fc under mismatch. That comes from 20 samples of the trim bench at 27 C where ``doc/records`` holds no record of the corner, and otherwise from the 200-sample record, which the table names.

The latest run is kept in ``doc/records/budget.txt``, and the datasheet quotes it whole.

.. literalinclude:: records/budget.txt
   :language: text

The paragraphs below discuss the first run, of 2026-12-24 08:25 UTC, made before the trim array's mirror was cascoded against the supply and before the core's revisions, when fc was read at 90 degrees of lag. The record above, of 2026-12-25 22:47 UTC, reads fc as the natural frequency of the dominant pole pair, with the codes centred on it. It reads the blocks' mismatch at 9.2% (3 sigma), the core's 7.8% the largest part, and the channel's own 20 samples at 2.2% sigma over mean. Its worst case misses the code sweep's range by 0.99% at ss_cold and the trim array's own range by 0.58%, while the RSS lies inside at every corner. The code sweep now corrects -31% to +48% at every corner. The 20 samples of the trim bench trim to within 1.5% of 4 kHz at every corner. The design notes (The benches read fc below the natural frequency) give the trims at the crossings of passives against transistors.

C and the resistor carry the pre-trim budget. The slope factor moves by only 0.03% between the process corners at 27 C, against the plan's allowance of about 5%. The reference adds 1.8% beyond its resistor. The blocks' mismatch comes to 9.2% (3 sigma), the core's 7.4% the largest part. The channel's own 20 samples give 7.5% (2.5% sigma over mean, inside the 3% aim).

The pre-trim worst case reaches past the code sweep's range by 2.7% at ss_cold and by 4.3% at ff_hot, and the RSS lies inside at every corner. Part of that check's shortfall is in how it compares. The code sweep corrects -28% to +42%, where the trim array's Ifc spans -30.4% to +46.1% (the plan's 0.69 to 1.46), because the channel's fc follows Ifc with an exponent of about 0.9. It follows the corners in the same way: the ac bench moves 20.5% and 29.4% where the block rows give 22.4% and 33.3%. The core alone, at its nominal currents, moves 9.2% and 10.5% where its C and slope rows give 11.0% and 13.3%. Capacitance on c1 and c2 that does not follow the MIM corner (the extraction's wiring, Magic's over-count of the units, the translinear gates) and the poles outside the loops are the likely causes, and this budget does not separate them. The check thus sets rows at w0's full sensitivity against a range measured at the channel's. Against the trim array's own range, where both are at w0's sensitivity, the worst case is inside at ff_hot and 0.32% outside at ss_cold. The 200-sample trim at ss_cold pinned one sample at code 31, which agrees.

After trim, half the largest step (1.63 to 1.66%) and the search's 0.5% give 2.1% in the worst case, within the 5% row. The measured trimmed fc under mismatch lies within 1.1% at tt and within 1.5% in the 200-sample records at ss_cold and ff_hot.
