Design notes
============

Each note records a failure met while designing the channel, its cause and its fix. Figures come from the leaves' own benches or from ``signoff sim`` runs at tt unless a note says otherwise.

lvt drain voltage moves the passband gain
-----------------------------------------
The first core gave a passband gain of +1.6 dB and a Q of 0.81 where 0 dB and 0.707 were expected. An nfet_01v8_lvt in weak inversion carries about 13% more current at a VDS of 0.9 V than at 0.35 V, whatever its length, and the first core compared the input diode, the output reader and the translinear groups at such different drain voltages. The input is now a stack of two lvt diodes whose top sets the gate of a cascode on the output reader, the R current returns through an nfet mirror, and cascodes on MA, MC and ME hold their drains at the level of MB and MF. The gain is now within 0.25 dB at every corner.

cap_mim_m3_1 ignores its mult parameter
---------------------------------------
The first core ran 7 times too fast. The kit's cap_mim_m3_1 subcircuit uses mult only in its mismatch term, so a single instance with mult = 8 gave one unit. Each capacitor is now eight separate 24 um units.

The trim array's gate line settled slowly
-----------------------------------------
With a plain iref diode, the 3600 um2 gate line of the fc array took 556 us to settle at tt and 735 us at ss, 0 C. A follower from iref onto the line, with a diode link that damps it, now charges the line at three times Iref and settles it in under 250 us at every corner checked.

Wide single devices break the unit ratios
-----------------------------------------
The kit bins its models by width, so a single W = 56 um fixed block carried 10% more current per um than the 2 um units and drifted 3% against them over temperature. Every fixed block in the trim array is now a row of unit instances. In the reference, the 2x output mirror is set by halving the length at equal width for the same reason.

The core's forcing loops had no phase margin
--------------------------------------------
Without compensation, both local loops that force a translinear device to Ifc had a phase margin near 0 degrees, because the source node of each group holds about 140 fF. An 8 um by 8 um cap_mim_m3_1 on each loop's high-impedance node (db, df) sets the unity-gain frequency near 200 kHz with 64 degrees of margin or more.

Trapezoidal integration rang on the trim array
----------------------------------------------
Transients of the whole channel stopped with "Timestep too small" on cascode nodes of the trim array, and the trim bench's ammeter current swung by 1% from step to step. The benches now use Gear integration.

The THD tone missed its modulation
----------------------------------
The THD bench first set the tone from the core's current at an operating point taken before the source's return was held at iin's voltage, so the 1 GOhm leak was counted, and it ignored the input mirror's gain of about 1.02. The tone is now set after the return is held, and scaled by the mirror's gain from a 1% DC step, which brings the modulation to 0.500 at every corner.

The input mirror could latch off
--------------------------------
At one mismatch sample of the trim sweep, fc at code 3 read 10.8 kHz with a passband gain of -55 dB. The next section's input mirror had settled with no current. Its cascode MKS took its gate from the mirror's own output, so with no current the output fell, the cascode shut off the I_B sink, and the input diode stayed off. MKS now takes its gate from the top of a two-diode ib input (MKB over MNB), which the reference drives whatever the mirror does. All 20 samples then stepped monotonically, with steps from 1.34 to 3.26%.

The reference needs 67 mV across its resistor string
----------------------------------------------------
With K = 8 the plan expected UT ln 8 = 54 mV across the string. In this kit's models one unit's current falls 8 times only for 67 mV of source rise, of which the drain-voltage effect explains 4%, so the string is 16.8 MOhm and not 13.4. The drop still tracks absolute temperature within 0.3% from 0 to 70 C.

The output mirror's bench saw no working state at ff_hot
--------------------------------------------------------
The first run of the outmirror bench on the extracted layout stopped at ff_hot with "operating point is not in the working state", where tt and ss_cold passed. The bench expected the DC output within 0.4 nA of 0.5 nA (8.5 nA in less 8 nA of bias). At ff_hot the mirror's own offset leaves 0.14 nA in the schematic, and the layout's dummies add pdiff on in, whose junction leaks another 0.06 nA at 70 C, so the output read 0.08 nA. The check now accepts 1.5 nA either side, still far from the values of a failed operating point, and it also bounds the voltages of in and ib.

Magic refused a via4 over a MIM top plate
-----------------------------------------
The first capacitor array put a via4 on each top plate, which Magic's full DRC flagged 32 times ("Can't overlap those layers" and "This layer can't abut or partially overlap between subcells"), because the kit's unit fills its top plate with the via3 array of the MIM contact. Each plate now reaches its via4 on a metal 4 tab into the gap beside it.

Metal 5 lines over the plates coupled C1 to C2
----------------------------------------------
The first array ran a metal 5 line for each net across each row, over the plates of the other net, and with a via on each plate. The extraction gave 110 fF from C1 to C2, 1.1% of C1, between the two state nodes. The pattern now keeps each half row on one net (A A B B over B B A A), which still cancels linear and quadratic gradients, and the lines run in the gaps between rows, so the coupling fell to 28 fF (0.29%).

Magic counts a MIM's top plate twice
------------------------------------
Extracted alone, one 24 um unit gives the kit's capacitor and another 51 fF from its metal 4 top plate to its metal 3 bottom plate, 4.6% of the unit's 1.166 pF. The MIM's own top plate lies between the two metals and screens them, so the 51 fF is an error of the kit's extraction rules for Magic, which count metal 4 over metal 3 there as if nothing lay between. It is not fixed here. It raises C1 and C2 alike, so their ratio holds, and the fc trim absorbs it. In the drawn core it adds 408.7 fF to each of c1 and c2 and 13.4 fF (for a 12 um unit) to each of db and df, and the extraction reads fc at tt 3.5% lower than it does with these capacitors taken out (3673 Hz against 3804 Hz). The wiring check therefore judges c1 against c2, which the error raises alike, and not against the kit's model.

The trim array's pfet mirror set the fc spread
----------------------------------------------
The untrimmed fc spread under mismatch was 7.8% (sigma over mean), and a 1 mV sweep of every device put 2.6% of it in each half of the pfet mirror that copies the DAC sum into the q mirror. A pfet_01v8 of 4 um by 3 um in weak inversion has n UT near 57 mV, so its 1.7 mV of VT sigma moves its current by 3%. Each half of that mirror is now ten 4 um by 20 um units, the q mirror's units are 8 um by 18 um, and both start-up links are 12 um long. The units stay 4 um wide, because the kit's model bin for wider pfets at long L moves the current by about 10% per volt of drain voltage, and the copy's drain sits up to 0.6 V away from the load's. The larger gates slow the trim outputs at start-up. The supply ramp lifts the 3.6 pF load line to vdd, and only the DAC current pulls it down, so Ifc reaches 90% later while the reference itself starts as before. The table gives the spreads over 100 mismatch samples of the trim block bench at tt, the trim array's share of the channel's fc spread from the 1 mV sweep, and the start-up of Ifc at ss_cold.

=============================================  =======  =======
Figure                                         Before   After
=============================================  =======  =======
Ifc at fcode 13, sigma over mean               4.14%    0.76%
IQ/Ifc at qcode 3, sigma over mean             0.83%    0.25%
Trim array's share of the channel's fc spread  3.73%    0.60%
Ifc at 90% after the supply ramp, ss_cold      0.34 ms  1.07 ms
=============================================  =======  =======


One substrate ring left the core's middle rows beyond a tap
-----------------------------------------------------------
The first drawn core put all three nfet rows in one substrate ring and all three pfet rows in one n-well ring. Magic's full DRC flagged 42 places where n-diffusion lay farther than 15 um from a p-tap (LU.2) and 10 where p-diffusion lay as far from an n-tap (LU.3), in the middle of the translinear row and of the wide pfet row, because the tracks beside each row push the rings apart. Each row now has a ring of its own, and neighbouring rings share a side, so that every diffusion lies within about 10 um of a tap.

The input's track ran beside c2
-------------------------------
In the first drawn core the track of in ran next to the track of c2 below the translinear row, and the extraction gave 12.7 fF from in to c2, a quarter of the input's wiring. A vss track now runs between them, and the coupling fell under 2 fF. In the same way the tracks of in and out no longer lie side by side on their way to the right edge, which took their coupling from 6.4 fF to 2.1 fF.

An input overload lifted iin above the supply
---------------------------------------------
Pushing 1.5 I_B into iin for 0.5 ms drove iin 435 mV above vdd at tt and 498 mV above it at ss, 1.62 V, 0 C. Once the pushed current exceeds the I_B sink, the input diode MPI turns off and nothing holds iin until the drain junctions on it forward bias. A pfet clamp, MCLAMP, now takes the excess from iin to vss. Its gate sits one drop of the diode MCLAMPDIODE below vdd and it has 256 times that diode's W/L, so it sinks 0.5 I_B with iin 0.17 to 0.2 V inside vdd. Its nwell stays on vdd, so its current falls by a decade for every 60 to 70 mV that iin moves down. At 0.1 I_B, the deepest trough of the THD runs, it leaks 0.3 pA through its channel and 1.6 pA through its source junction at ff, 1.98 V, 70 C, where 1% of I_B is 114 pA. The diode runs on about I_B/8 copied from MNB, which adds 1.1 nA to the block's 16.2 nA at tt. A pfet of W = 1 um also falls in the broken ss bin when L is 6 um or more, so the diode is 2 um wide and 16 um long. The overload bench gives the figures below.

================  ==================  ==================  =============  =============
Corner            iin above vdd, old  iin above vdd, new  Recovery, old  Recovery, new
================  ==================  ==================  =============  =============
tt                435 mV              -180 mV             0.25 ms        0.20 ms
ss, 1.62 V, 0 C   498 mV              -169 mV             0.36 ms        0.29 ms
ff, 1.98 V, 70 C  326 mV              -198 mV             0.15 ms        0.12 ms
================  ==================  ==================  =============  =============

Recovery counts from the end of the push until the output stays within 5% of I_B of its idle value. Most of it is the core's own return from zero input current, since the input mirror alone brings its output back within 46 us at tt on its own bench. At tt the clamp moved fc from 4014 to 4012 Hz and the THD at 200 Hz from 0.345% to 0.346%.

The diode input distorted a 1 kHz tone
--------------------------------------
With the redesigned core, a 1 kHz tone at 90% modulation gave 2.5% THD at tt, and the current that the input mirror sent into the core already carried 1.7%. The input was a pfet diode, so iin moved with the logarithm of the current, 108 mV over the tone. The bench's 0.5 pF then drew C dv/dt, up to 3% of I_B near the trough where the diode is slowest, and the 1 GOhm beside the source drew a share that followed the logarithm too. The same node put the input pole at 53 kHz at tt and 43 kHz at ss, 1.62 V, 0 C.

A local loop now holds iin still. MSENSE, an nfet at the current density of MNB, senses iin and drives the gate of MPASS, a common-gate nfet that passes the current from the mirror diode MPI down into iin. With 0.9 I_B pushed in, iin now moves by 0.1 mV. The sinks take about 1.55 I_B, and MBYPASSA to MBYPASSD feed the extra current into the diode node, so that MPI still carries I_B + i_in. The extra current keeps MPASS above 0.6 I_B at the trough of the tone, and with it the pole of iin, which sets the loop's second pole. CDRIVE, a 7 um by 7 um MIM on the loop's gate node, puts the unity gain at 21 to 45 kHz. The phase margin is 67 to 73 degrees at I_B and 52 to 59 degrees at the trough, 0.1 I_B into the core. A larger source capacitance lowers the pole of iin and with it the margin, which at ff, 1.98 V, 70 C falls to 55 degrees with 1 pF and to 43 degrees with 2 pF.

What distortion remains comes from MPI's gate, which still moves with the logarithm of the current and so draws C dv/dt from the signal. MPI and MOUT are therefore small, 4 um by 2 um, the gate area of the output mirror's pair. Smaller devices lower the distortion further, for example to about 0.11% at tt with 1 um by 2 um, but the mirror gain then spreads by 14% (one sigma) where 4 um by 2 um gives 6.6% and the old 24 um by 0.75 um diode gave 5.5%.

Since the sinks take the 1.5 I_B push of the overload bench, the loop no longer saturates there, and iin stays more than 1 V inside vdd. Beyond about 1.55 I_B, MCLAMP takes the excess as before, for example holding iin 156 mV inside vdd at 2 I_B at tt. The clamp diode's gate node now also biases MSENSELOAD and the four MBYPASS devices, and with 16 um lengths it took 0.5 ms to fall from vdd after a supply ramp at ss, 1.62 V, 0 C. The diode and its copies are now 2 um by 4 um, and MCLAMP is 64 um wide to keep its 256 times the diode's W/L. The input mirror then reaches 90% of its output current 0.39 ms after the start of the ramp, against 0.15 ms with the diode input, while the core output settles within 5% at 0.87 ms as before.

The block draws 22.1 nA at tt, against 17.3 nA, and the channel 326 nW, against 319 nW. The figures below come from ``signoff sim`` runs with the redesigned core. The input pole is read on the block bench, where the reference's current is given at its corner value, as the frequency where the current into the core falls 3 dB.

==================  =================  =================  =================
Figure              tt                 ss, 1.62 V, 0 C    ff, 1.98 V, 70 C
==================  =================  =================  =================
thd1k, old to new   2.51% to 1.41%     2.83% to 2.06%     2.22% to 1.11%
Mirror's own THD    1.74% to 0.20%     2.03% to 0.26%     1.46% to 0.16%
Input pole          53 to 119 kHz      43 to 92 kHz       66 to 156 kHz
Q at nominal codes  0.839 to 0.822     0.830 to 0.814     0.850 to 0.833
Overload recovery   0.20 to 0.17 ms    0.17 to 0.20 ms    0.15 to 0.13 ms
==================  =================  =================  =================

At ss, 1.62 V, 0 C the row still reads over 2%. The core alone, fed by an ideal current at the same DC level and modulation, gives 1.90% there, against 1.22% at tt and 0.93% at ff, 1.98 V, 70 C, so the input mirror cannot bring that corner under 2% with margin on its own.

The translinear tails had no headroom
-------------------------------------
The first core put the tails of both translinear groups at 60 and 48 mV of VDS at tt, because the states c1 and c2 stood one nfet_01v8_lvt VGS above vss and the groups' own VGS took the rest. A 1 kHz tone at 90% modulation drove them into triode and gave 6.2% THD. The input diode MIN and the output reader MOUT are now regular-VT nfet_01v8 of 1 um by 12 um, while the groups stay lvt. The states then stand one regular VGS up, and the tails keep 208 to 234 mV at the operating point, against 4 UT plus the 80 mV log swing of 90% modulation (174 to 198 mV from 0 to 70 C). The drains of the groups sit level with db, because the tails MT1 and MT3 became regular-VT too and the cascodes take a level from vk.

The cascodes carried the input signal past the filter
-----------------------------------------------------
The output cascode MOC and the group cascodes took their gates from the core's input node, which carries the input signal at every frequency. The response therefore floored at -38 dB from 40 kHz up. The cascodes now take their gates from vk, the top of a lvt diode MK stacked on the IQ diode NQ, which carries no signal. The upper input diode, which only set the old cascode level, is gone. With the floor gone the stopband falls with the filter, to -52 dB at 100 kHz even at ff, 1.98 V, 70 C, where the nominal codes put fc at 5.1 kHz. The feedthrough had also lifted the phase near fc, so the measured Q rose from 0.72 to about 0.80 at the nominal codes. The Q trim's fixed part grew from 18 to 21 q-units, which brings the nominal Q code back to 0.70 to 0.72 at every corner.

The wide pfet bin skewed the Ifc and reference mirrors
------------------------------------------------------
The Ifc mirror of the core (PFC, PB, PF) was first drawn as three 16 um by 16 um pfets. In the kit's bin for pfets 7 um and wider the current moves about 10% per volt of drain voltage, and the copies' drains sit 0.5 V below the diode's, so the core's Ifc read 4.6% above the trim array's. Each of the three is now four 4 um by 16 um units, and the copies read 0.4% above the diode. The reference's mirror and outputs, which had grown to 16 um for matching, are four 4 um units each for the same reason.

The input node's capacitance sets the 1 kHz distortion
------------------------------------------------------
Once the tails had headroom, the 1 kHz tone at 90% modulation still gave 1.7% at tt and 2.4% at ss, 1.62 V, 0 C on the schematic. The input diode MIN is a 40 MOhm node at the tone's trough, and the gates of the group 1 devices MA on that node draw a current that the logarithm never sees. Three units of MA gave 2.40% at ss, 1.62 V, 0 C, two gave 2.20%, and the figure falls by about 0.2% for each 32 um2 unit. MA must share its width and length with MB and MC to keep the gain exact, so group 1 is now two units of 8 um by 4 um each, and group 3, which only sees the capacitors, keeps three. Two other ways were tried and dropped. Half-width MA units with a 2 to 1 mirror PA2 to PA kept the gain exact and gave 0.96% at ff, 1.98 V, 70 C, but the operating point then settled with c1 near 0.78 V and MB in triode at tt and ss, a dead state that the start-up rule forbids. Units of 4 um by 2 um gave 1.94% at ss, 1.62 V, 0 C, but moved the gain by -2.5 to -4.3 dB through the shorter channel and raised the fc spread to 3.6%. On the extraction the input node carries another 50 fF of wiring, and the row thd1k reads 2.03% at tt, 2.71% at ss, 1.62 V, 0 C and 1.57% at ff, 1.98 V, 70 C. It stood open until the revision described under The input diode and the output reader had the wrong slope, which meets it.

Every device passed ngspice's model check
-----------------------------------------
The sign-off's start-up file turns ngspice's model check off, which hid the broken ss bin of XMSENSE at 0.42 um. XMSENSE is now 2 um wide, and the whole channel's operating point was run once with the model check on at tt, ss, 1.62 V, 0 C and ff, 1.98 V, 70 C. Every device passed, and an aborted run would have printed no idd.

A one-pole fit at 45 degrees missed the input mirror
----------------------------------------------------
The first fit of the behavioural model read each block's pole where its phase lags 45 degrees, as for an RC. The input mirror's local loop peaks by 20% near 40 kHz, so its 45 degree point lay at 63 kHz while its lag at 4 kHz was that of a 359 kHz pole. The model then read fc 3.7% low at tt. Each pole is now the real pole that gives its block's lag at the core's natural frequency, which a true one-pole block fits the same way, and the model reads fc within 0.2% at every corner (0.20%, 0.10% and 0.13% at tt, ss_cold and ff_hot in the sign-off run of 2026-12-25).

Instance arrays hide the trim units from ngspice's vectors
----------------------------------------------------------
xschem netlists an instance array such as MOUT[3:0] as separate instances, XMOUT[3] to XMOUT[0], and ngspice reads them and gives each its own mismatch draw. A vector such as @m.xmout[3].msky130_fd_pr__pfet_01v8[id] then fails, because ngspice takes the bracket as an index. The sensitivity run of ``make sensitivity`` reaches every unit through such a vector, so the trim array stays a schematic of named instances, typed out by ``xschem/trim_generate.tcl``, and says so on its sheet.
The reference's current rose with the supply
--------------------------------------------
With the codes that the trim chose at 1.8 V held, fc rose by 3.05% from 1.62 to 1.98 V at tt, a slope of +8.5%/V. ``make supply`` sweeps each block alone, fed by bench currents, and put +6.5%/V in the reference, +1.9%/V in the trim array and +1.0%/V in the core. In the reference, MN2's drain sat on pgate, one pfet VSG below vdd, so its VDS followed the supply while MN1's stayed at its own VGS. The kit's nfet_01v8 in weak inversion carries about 10% more current per volt of drain voltage, whatever its length (7% from 0.42 to 1.1 V at L = 16 um, 9% at L = 4 um), so the drop across the resistor string rose by 3.7 mV/V and Iref with it.

An lvt cascode, MKN2, now holds MN2's drain at ngate. Its gate sits on MKN1, a diode of the same size stacked on MN1, and MSTART injects into the top of that stack. MKN2 keeps 0.26 V of VDS at ss, 1.62 V, 0 C and MP1 keeps 0.76 V. The cascode alone took 3.1% off Iref at tt, because MN2 no longer gains from its drain voltage. That moved the trim to fcode 15 at tt and raised thd1k to 2.10% at tt, 2.77% at ss, 1.62 V, 0 C and 1.64% at ff, 1.98 V, 70 C, since every bias current fell with Iref. RX and RH are therefore 3% shorter (888 um and 9840 um), and the string of 16.3 MOhm with 64.7 mV across it brings Iref back to 7.97 nA. The table gives ``signoff sim`` runs of one bench at one corner each, on the extracted core and output mirror, with the trim at 27 C. The slopes come from ``make supply``.

==============================  ========================  ========================  ========================
Figure                          tt                        ss, 1.62 V, 0 C           ff, 1.98 V, 70 C
==============================  ========================  ========================  ========================
fc slope against vdd            +8.48 to +3.49 %/V
Iref slope, reference alone     +6.50 to +1.27 %/V
fc at the nominal codes         3936 to 3939 Hz           3023 to 3063 Hz           5286 to 5237 Hz
fc after trim (fcode, qcode)    4023 (14, 3) to 4026      4003 (26, 4) to 3978      3957 (3, 3) to 4038
                                (14, 3) Hz                (25, 4) Hz                (4, 3) Hz
Q after trim, 0 to 70 C         0.704-0.720 to            0.691-0.709 to            0.695-0.705 to
                                0.704-0.720               0.690-0.708               0.696-0.707
Drift, 0 to 70 C                4.23 to 4.04%             4.85 to 4.52%             3.66 to 3.59%
Tails' VDS                      220, 216 to 220, 216 mV   211, 208 to 211, 208 mV   234, 230 to 234, 229 mV
Worst phase margin              65.8 to 65.8 deg          67.1 to 67.1 deg          64.2 to 64.2 deg
Reference at 90%                0.121 to 0.155 ms         0.164 to 0.219 ms         0.095 to 0.115 ms
Reference loop gain             0.330 to 0.339            0.333 to 0.340            0.327 to 0.338
thd1k                           2.03 to 2.03%             2.71 to 2.67%             1.57 to 1.58%
Supply power, idle              342.9 to 343.2 nW
==============================  ========================  ========================  ========================

The drift fell a little at every corner, because the string's drop no longer carries a part that follows the supply rather than temperature. The trim moved one code nearer the middle at ss and at ff, where the first cut used codes up to 31 and down to 1 under mismatch.

The K-branch cascode was later backed out. In the datasheet's run of the trimmed channel against temperature (``make curves``, 2026-12-24), the ac bench at tt, 10 C, fcode 14 read fc as 81 Hz, because its operating point had settled in the same false state of the res_xhigh_po body that the note on the reference's pfet cascodes below describes. Without the cascode the same run reads 3945 Hz. The reference therefore keeps its first form, and Iref moves by +6.5%/V again. Its output resistance could only be raised by a change that keeps the false state out of reach of ngspice's operating point, which was not found here.

The trim array's pfet copy and boosters followed the supply
-----------------------------------------------------------
With the reference cascoded, the trim array gave the largest share of the fc slope, +1.87%/V of Ifc at a fixed Iref of 8 nA. Of that, +1.30%/V came from the pfet mirror that copies the DAC sum into the q mirror. The copy's drain sits on q_cascode, so its VSD followed vdd from 0.85 to 1.21 V while the load's stayed at its own VSG of 0.85 V. The other +0.57%/V came from the two start-up boosters, whose drains sat on vdd. A booster carries more current at a higher VDS, so the link beside it took a smaller share of Iref and the diode a larger one.

Each load and copy unit now sits over a short cascode on the same gate (pfet_01v8, 4 um by 0.5 um, one per unit). The cascode's VSG is about 0.18 V below the unit's, which holds the VSD of every unit near 0.18 V on both sides, at least 0.178 V at every corner and temperature. The load line stays one VSG below vdd, so Mfc_cascode keeps its headroom. Each booster's drain now goes to vdd through an lvt cascode whose gate is on the booster's own gate, which leaves the booster 0.156 V of VDS at ss, 1.62 V, 0 C. The lower VDS moved more of Iref into the link and took 1.5% off Ifc, so the Iref diode is 31.96 unit widths against 32.45 before, and Ifc at fcode 13 is 9.21 nA as it was. The cascodes draw no current of their own, and the block's supply current is 21.16 nA against 21.14 nA. The channel's operating point was run once with ngspice's model check on at tt, ss, 1.62 V, 0 C and ff, 1.98 V, 70 C, and none of the new devices drew a warning.

Ifc at a fixed Iref now moves by +0.29%/V. Ifc over the DAC sum also rises 0.2% more from 0 to 70 C than before, which adds about 0.15% to the drift at each corner. The trim block bench gives its own figures at tt below, and the channel's figures come from ``signoff sim`` runs of one bench at one corner each, after the reference's cascode.

==============================  ========================  ========================  ========================
Figure                          tt                        ss, 1.62 V, 0 C           ff, 1.98 V, 70 C
==============================  ========================  ========================  ========================
fc slope against vdd            +3.49 to +2.05 %/V
Ifc slope, trim array alone     +1.87 to +0.29 %/V
Ifc at fcode 13, block bench    9.207 to 9.211 nA
Lowest headroom, block bench    0.254 to 0.163 V
Ifc settled within 1%           719 to 775 us
Largest, smallest step          3.55/1.71 to 3.55/1.72%
fc at the nominal codes         3939 to 3941 Hz           3063 to 3072 Hz           5237 to 5231 Hz
fc after trim (fcode, qcode)    4026 (14, 3) to 4027      3978 (25, 4) to 3994      4038 (4, 3) to 4026
                                (14, 3) Hz                (25, 4) Hz                (4, 3) Hz
Q after trim, 0 to 70 C         0.704-0.720 to            0.690-0.708 to            0.696-0.707 to
                                0.704-0.720               0.691-0.708               0.696-0.707
Drift, 0 to 70 C                4.04 to 4.18%             4.52 to 4.63%             3.59 to 3.77%
Tails' VDS                      220, 216 to 220, 216 mV   211, 208 to 211, 208 mV   234, 229 to 234, 229 mV
Worst phase margin              65.8 to 65.8 deg          67.1 to 67.1 deg          64.2 to 64.2 deg
Reference at 90%                0.155 to 0.155 ms         0.219 to 0.219 ms         0.115 to 0.115 ms
thd1k                           2.03 to 2.03%             2.67 to 2.66%             1.58 to 1.59%
Supply power, idle              343.2 to 343.3 nW
==============================  ========================  ========================  ========================

The reference's pfet cascodes let the operating point fail
----------------------------------------------------------
After the two cascodes above, the reference alone still moves Iref by +1.27%/V. MP1's drain sits on ncascode and the outputs' drains on their receiving diodes, so their VSD follows vdd while MP2's stays at its VSG. MP1's share gives +0.51%/V through the loop and the outputs' own share +0.77%/V. A short cascode on pgate under each of the twenty pfet units (pfet_01v8, 4 um by 0.5 um, as in the trim array) was tried, with RX and RH at 882 um and 9776 um to keep Iref at 7.98 nA. It held every unit's VSD near 0.18 V, and near 0.15 V at the outputs, and brought the reference alone to +0.25%/V and the channel to +1.04%/V (0.37% from 1.62 to 1.98 V). The ac, trim, stab, startup, thd1k, thd, trimsweep and power benches held their figures at every corner within 0.5% of those after the trim array's cascodes, and the 20-sample trims at ss, 1.62 V, 0 C and ff, 1.98 V, 70 C all landed from 3950 to 4052 Hz.

The 20-sample code sweep at tt then failed in samples 16 and 19. In sample 19 the operating point at fcode 26 put nmid, the node between RX and RH, at 14.4 kV and pgate at -0.6 V, and the channel read fc as 85 Hz. The operating point converged there from zero without gmin stepping, and again when run alone. The kit's res_xhigh_po body multiplies its resistance by a voltage term that turns negative at about 6 kV across the body, so the model has a false solution there, and the added nodes let Newton's iteration reach it. ``option noopiter`` or ``option rshunt = 1e15`` in that deck found the working state, but neither removes the false solution, so the benches were left alone. The cascodes are backed out, because they cost the rows trim_step_mismatch and trim_monotonic_mismatch, and the reference keeps the +1.27%/V above. With the two cascodes that stay, the same 20-sample sweep steps from 1.49 to 3.40% in every sample.

The reference's cascodes are back, on a checked operating point
----------------------------------------------------------------
Both cascodes of the reference are restored as they were tried: the lvt K-branch cascode MKN2 over the eight MN2 units with its diode MKN1 stacked on MN1, where MSTART now injects, and a short pfet_01v8 cascode of 4 um by 0.5 um under each of the twenty pfet units, its gate on pgate. The cascodes take away what MN2 and the pfet units gained from their drain voltage, so RX and RH are 882 um and 9776 um, 3.7% shorter than before, and the reference's block bench reads Iref as 7.98 nA at tt, 1.8 V, 27 C again. The planted start-up fault moves with MSTART onto ncascode.

The false state of the res_xhigh_po body came back with them. With ngspice's plain operating point the 20-sample code sweep at tt failed in samples 16 (fcodes 4 and 27) and 19 (fcode 26), and the channel with the K-branch cascode alone reached 14.06 kV on nmid at tt, 10 C, fcode 14, in the AC analysis that follows the fixture's own operating point. Each way of taking the operating point was tried on these cases.

===========================================  ==============================================================
Operating point                              Result
===========================================  ==============================================================
Newton's iteration (ngspice's default)       False state in the cases above
``option noopiter`` (gmin stepping first)    Working state in samples 16 and 19, but the K-branch case's
                                             first operating point at 14.06 kV
Source stepping alone                        Working state, with Iref 0.7% away from the same deck's other
                                             operating points
Start-up transient, 50 us steps              False state at tt, 27 C, fcode 13 (15 uA out of iref)
Start-up transient, 10 us steps, 4 ms        False state in 3 of about 690 operating points of the
                                             20-sample sweep, each at that end time alone
Start-up transient, 10 us steps, 3 ms,       Working state in every sample of the 20-sample sweep, with one
checked and taken again once when missed     point taken again (sample 1, where xloadref had reached 14.4 kV)
===========================================  ==============================================================

Every analysis of a deck that holds a reference now runs through ``benches/include/analysis.ctl``. It takes the operating point by Newton's iteration with gmin and source stepping, and where those fail from ngspice's start-up transient (one raised-cosine ramp of every source over 4 ms, at steps of 10 us at most) rather than ngspice's 10 us fallback. It checks the working state at that very operating point, and when the check misses it takes the point once more from a start-up transient alone, one ramp over 6 ms at 5 us steps. ngspice starts that transient from the state that the last analysis left, so a retake after a miss inherited the false state until a 2 ps transient from zero with initial conditions cleared it. At first every operating point came from the start-up transient, which made the 20-sample trim at tt cost 44 minutes of CPU. Newton's iteration first brought it to 18 minutes with the same figures within 0.1 Hz, and in those 20 samples three points landed in the false state, were refused by the check and were taken again.

The start-up transient first ramped the sources over 200 us in a run of 3 ms, and the retake over 300 us in 4 ms. ngspice's ramp is (1 - cos(pi t / ramp)) / 2 at every step of the run, not only up to the ramp time, so the supply swung between zero and full every 400 us and the run ended wherever the cosine stood. The 3 ms run ended at full supply, 200 us after a ramp from zero, and the 4 ms retake ended at 0.75 of it. ngspice also keeps the last factor for the analyses that follow, so after a retake every later operating point of the same deck ran the channel, its trim pins and the load at 1.35 V. In the 20-sample code sweep at tt one sample took a retake at fcode 28, and fcodes 29 to 31 then read 1.4% low, which failed the monotonic row with a step of -1.01%. Each ramp now lasts its whole run and ends at full supply. The same code sweep with the retake forced at fcode 28 reads 5187.6, 5273.1 and 5358.4 Hz at fcodes 28 to 30, as a fresh run does, and the ac bench at ss, 1.62 V, 0 C reads 2922.4 Hz both by Newton's iteration and from the 4 ms start-up transient alone.

The check, ``benches/include/reference.ctl``, bounds each reference from both sides. Every net of the reference and its three outputs must lie between vss and its supply within 10 mV, and Iref within 30% of the corner's nominal. The nominal comes from the kit's sheet resistances of the two bodies (sw_sky130_fd_pr__res_xhigh_po_rs and sw_sky130_fd_pr__res_high_po_rs), each body's temperature coefficients from the card and the temperature that the res_high_po body reports, with the string's drop proportional to absolute temperature. It reads 7.98, 6.22 and 10.97 nA at tt, ss, 1.62 V, 0 C and ff, 1.98 V, 70 C against 7.97, 6.32 and 10.76 nA in the reference's block bench. A miss prints an error and stops ngspice, so that no figure follows, and ``signoff`` voids a run whose log holds a line that begins with Error. The Tcl test ``tests/reference.test`` starts Newton's iteration of the reference alone at tt, 10 C at the false state of the review's case (nmid 14.31 kV, pgate -0.63 V), and shows that the check fails there and no figure follows. The channel with the revised core no longer lands there from such a start, so the case runs the reference alone.

The start-up transient brought three hazards of its own. It reads each source's transient value, so the THD benches' 1% DC step went in as the offset of the source's sine. Once Newton's iteration took the point first, the step went unseen, the input mirror's gain read 1.8e-5, the tone came out about 55000 times too large and the THD rows read 29 to 214%. The step now goes in both as the source's DC value and as the offset of its sine. With the operating points kept as plots, the noise analysis's plots are numbered after its own operating point, so the noise bench and the noise curve go to them by position. ngspice announces every such operating point with "Transient op finished", so the project's log check now takes "source stepping failed", which precedes a fallback to it, as the sign of a failed operating point. The reference's block bench also rang by 2% from step to step on its ammeters with trapezoidal integration, and now uses Gear like the channel's benches.

A start-up transient costs about 2 s an operating point, and is now taken only where Newton's iteration fails or the check refuses its state. ``make supply``'s block deck takes only the reference's operating point this way. The trim array, input mirror, core and output mirror there are fed by bench currents, hold no reference, and were still 30% from their operating point after 3 ms of start-up transient, so they keep Newton's.

The runs below are ``signoff sim`` runs of one bench at a time, on the schematics of the reference, trim array and input mirror and the extractions of the core and output mirror. The reference's own figures come from its block bench through ``signoff sim benches/blocks/blocks.toml ref_block``.

==========================================  ================  ================  ================
Figure                                      tt                ss, 1.62 V, 0 C   ff, 1.98 V, 70 C
==========================================  ================  ================  ================
Iref, block bench                           7.976 nA          6.322 nA          10.770 nA
Supply current of the reference             31.9 nA           25.3 nA           43.1 nA
Lowest VSD of a pfet unit (output units)    0.169 V           0.156 V           0.187 V
VDS of MKN2, MN2                            0.531, 0.357 V    0.260, 0.397 V    0.838, 0.301 V
Reference at 90%, startup bench             0.158 ms          0.223 ms          0.117 ms
Reference loop gain, startup bench          0.339             0.340             0.339
Iref slope, reference alone                 +0.25 %/V
fc slope, channel trimmed at 1.8 V          +1.04 %/V
Code sweep, 20 samples, steps               3.22 to 3.41%
Code sweep, 20 samples, smallest steps      1.44 to 1.53%
fc at 10 C, fcode 14 (ac bench)             3965.6 Hz
==========================================  ================  ================  ================

Q falls with the supply in the core
-----------------------------------
At the codes trimmed at 1.8 V, the channel's Q falls from 0.722 to 0.704 between 1.62 and 1.98 V, -7.0%/V, before and after the cascodes above. The core alone at fixed Ifc and IQ gives -7.5%/V on its schematic and -7.0%/V on its extraction (the core bench at 1.62 and 1.98 V), while IQ over Ifc out of the trim array holds within 0.01%. The IQ mirror of the core (PQA to PQD and PQ2) is built of 8 um pfets, which fall in the kit's bin for 7 um and wider, where the current moves about 10% per volt of drain voltage. PQ2's drain sits on vk, which does not follow vdd, so the IQ that reaches NQ rises with the supply and Q falls. A copy of the core's schematic with each of these pfets split into two 4 um units, run by ``make supply``'s block deck on 2026-12-24, gave Q of 0.692, 0.693 and 0.695 at 1.62, 1.8 and 1.98 V (+0.7%/V) against 0.700, 0.691 and 0.682, and moved the core's fc slope from +1.0 to +1.4%/V. The core was drawn, so the change waited for the revision after the drawn core, which made it. The Q row keeps a wide margin, since the trimmed Q stays from 0.686 to 0.729 at every crossing and mismatch sample run.

The supply rows miss at every corner
------------------------------------
The supply bench holds the nominal codes (fcode 13, qcode 3) and steps the channel's supply to 1.62, 1.8 and 1.98 V at the corner's process and temperature. The trim pins follow the supply, and the next section stays on its own. Its rows fc_supply_slope and q_supply_slope allow 1.5%/V either way, and they miss at every corner. The table gives ``signoff sim signoff/gibcanal.toml supply --corner X`` on 2026-12-24, with the core and the output mirror extracted and the other leaves as schematics.

=========================  ==========  ==========  ==========
Figure                     tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========
fc at 1.62, 1.8, 1.98 V    3888 Hz     3032 Hz     5158 Hz
                           3938 Hz     3074 Hz     5220 Hz
                           3988 Hz     3117 Hz     5280 Hz
Q at 1.62, 1.8, 1.98 V     0.720       0.718       0.724
                           0.711       0.709       0.716
                           0.702       0.699       0.709
fc slope                   +7.06 %/V   +7.68 %/V   +6.51 %/V
Q slope                    -6.82 %/V   -7.49 %/V   -5.82 %/V
=========================  ==========  ==========  ==========

The causes are those of the notes above. Iref follows the supply through the drain voltage of the reference's MN2 and of its pfet units, and the IQ that reaches the core follows it through the drain voltage of the core's 8 um IQ mirror pfets. The fix is the reference's K-branch and pfet unit cascodes, with an operating point that keeps ngspice out of the false state of the res_xhigh_po model, and the core's IQ mirror split into 4 um units. In the trials above these took fc to about +1%/V and Q to about +0.7%/V. Both are now in, and the sign-off run of 2026-12-24 23:36 UTC reads fc at +0.55, +0.44 and +1.39 %/V and Q at -0.22, -0.18 and +0.26 %/V at tt, ss, 1.62 V, 0 C and ff, 1.98 V, 70 C on the extracted core, so both rows are met.

The crossings record hid the drift in service
---------------------------------------------
``make crossings`` trimmed each crossing at its own supply and read fc only at that supply, so it never measured a part trimmed at 1.8 V and run at either end of the supply, and it never ran the crossings of passives against transistors. It read 3.85 to 4.96% of drift, inside the 5% stretch. The tool now trims each crossing once at 27 C and 1.8 V with the production trim, then holds the codes in the ac bench at 1.62, 1.8 and 1.98 V and at 0, 27 and 70 C, and adds ss with res and cap low and ff with res and cap high as corners of a configuration of its own. Its run of 2026-12-24 16:31 UTC, on the extracted core and output mirror and the other leaves' schematics, gives the drift in service below. Each worst point is at 1.98 V and 70 C, where the rise of fc with temperature and with the supply add up.

===========================  =====  =====  ================  ===============
Crossing                     fcode  qcode  Drift in service  Q over 9 points
===========================  =====  =====  ================  ===============
ss, res and cap high         25     3      +6.10%            0.701 to 0.735
ff, res and cap low          4      3      +5.20%            0.696 to 0.726
ss, res and cap low          3      3      +5.37%            0.697 to 0.731
ff, res and cap high         27     3      +5.80%            0.698 to 0.729
===========================  =====  =====  ================  ===============

Every crossing meets the 12% row and misses the 5% stretch. At 1.8 V alone the ss crossing with res and cap high already drifts +4.89% at 70 C, so a supply slope held to the 1.5%/V of the architecture's Supply budget (Revision after the drawn core) would leave its drift in service near 5.2% by arithmetic (not run), still above the stretch.

With the reference's cascodes back and the core revised as the sections below describe, the run of 2026-12-25 00:57 UTC gives drift in service of +4.07% (ss, res and cap high, fcode 28), -2.39% (ff, res and cap low, fcode 6), -2.69% (ss, res and cap low, fcode 4) and +3.28% (ff, res and cap high, fcode 29), with Q from 0.693 to 0.710 over every point. Every crossing now meets the 5% stretch as well.

After the core's drains were stood on its levels and the code range widened to 26 fixed units, the run of 2026-12-25 11:47 UTC gives +4.61% (ss, res and cap high, fcode 27), +3.72% (ff, res and cap low, fcode 5), +3.93% (ss, res and cap low, fcode 4) and +4.26% (ff, res and cap high, fcode 28), each at 1.98 V and 70 C, with Q from 0.698 to 0.706 over every point. Every crossing still meets the 5% stretch.

The input diode and the output reader had the wrong slope
---------------------------------------------------------
MIN and MOUT were regular-VT nfet_01v8 of 1 um by 12 um, in moderate inversion with a slope factor near 1.73, while the translinear groups run near 1.25. The slopes cancel at DC but not through the filter's phase at 1 kHz, and the row thd1k stayed at 2.03% at tt and 2.70% at ss, 1.62 V, 0 C on the extraction. Both are now the groups' own nfet_01v8_lvt unit of 8 um by 4 um. An lvt diode at vss would leave the states one lvt VGS up and the tails with about 50 mV, so each device sits on a level of its own, level_in under MIN and level_out under MOUT, about 0.22 V above vss. Each level is a flipped voltage follower (the CDTA paper, Section 2.1): MFOLLOW, an lvt unit at the groups' current density, holds its source one lvt VGS below bias, the top of a stack of four regular 1 um by 20 um diodes, and MSINK takes whatever current the level receives. A level therefore sits one regular VGS less one lvt VGS above vss and follows the tails' own VGS across the corners. The tails keep 246 to 276 mV on the schematic.

Three forms failed on the way. One level shared by MIN and MOUT passed the input current straight into the reader's source above the follower's bandwidth, and the response came back up to -9 dB at 100 kHz. Two levels on one bias diode coupled through the followers' gates and reached -25 dB at 100 kHz with 0.47 pF on the bias node. Two levels with their own diodes but an input follower fed 4.6 nA held level_in so loosely at 100 kHz that the input node moved 2.4 times as far as MIN's diode alone, and the ff, 1.98 V, 70 C corner read -44.8 dB at 100 kHz. The input follower now runs at Ifc (four feed units), and the output follower at Ifc / 2. Left alone the input follower's loop had 20 degrees of margin, since level_in carries the input node's capacitance through MIN. A shunt capacitor on sink_in that gave 50 degrees cost 0.3% of THD at ss, 1.62 V, 0 C, and a Miller capacitor from sink_in to level_in (CMILLER_IN, 10 um) gives 62 to 66 degrees with less loss.

The levels sit on separate devices, so their offsets add to the gain's spread. Over 60 mismatch samples at tt the passband gain spreads by 0.87 dB (sigma) against 0.82 dB before, since the lvt reader no longer attenuates the offset between MA and MC by 1.25/1.73 as the regular one did. Larger bias stacks (four series devices of 1 um by 20 um against two of 0.5 um by 20 um) changed it by less than the estimate's own scatter.

The IC sink ran through two mirrors
-----------------------------------
MC's current reached c1 through the pfet diode PC, the copy PC2, the nfet diode NR and the copy NR2. Every one of those nodes runs at the current of MC, which falls to about a tenth at the trough of a 90% tone, and their poles then fall into the band. MKC's drain now sits on c1, so MC sinks IC from c1 itself and PC, PC2, NR and NR2 are gone, which also saves about 10.7 nA. On the schematic with the other changes of this revision, thd1k fell from 1.49, 1.84 and 1.24% to 1.21, 1.49 and 1.00% at tt, ss, 1.62 V, 0 C and ff, 1.98 V, 70 C. MKC keeps 126 to 134 mV of VDS. The measured Q at the nominal codes fell from about 0.73 to 0.69, since two poles inside the loop went, and the Q trim's fixed part went from 21 to 20 units.

The integrator loop's opened form then has no DC operating point of its own, because c1 integrates IA less IC with no mirror's output conductance to load it. Its loop gain, read by the Tian probe at MC's gates, starts at -180 degrees at 0.1 Hz with 60 dB of gain and rises towards -90 degrees, the mark of one real pole in the right half plane. The closed loop is stable, since the gain exceeds 1 at the start and the curve turns once counter-clockwise round -1, and the margin at the 2.7 kHz crossing is 69 degrees. The margin reader now accepts a loop that starts within 45 degrees of -180 only when its gain exceeds 1 there and its phase rises by more than 45 degrees before the crossing, and refuses every other start away from 0 degrees as before.

The Ifc and IQ diodes carried their full currents
-------------------------------------------------
PFC and PQA to PQD only turn the trim array's sinks into sources. The trim array now sends half of Ifc into two PFC units and a quarter of IQ into two PQ units, and the core's mirrors restore both. The q mirror of the trim array has 56 units of 2 um by 18 um in its diode, 28 at ifc and 20 + qcode at iq, so its switched units carry a quarter of their old current. Each still leaks under 0.4% of its own current at ff, 1.98 V, 70 C, and no fc unit changes. Ifc was fed at half and not a quarter, because one PFC unit against four PB units raised the untrimmed fc spread over 60 samples at tt from 2.7% to 3.4%. Two units of each diode made of series pairs would have kept the area, but the pair's current differed from the parallel units' by 17%. The IQ mirror is built of 4 um units, which keeps it out of the kit's bin for pfets 7 um and wider, and the channel's Q now moves by +0.87%/V with the supply at the nominal codes at tt on the schematic, against -6.8%/V. The channel draws 324.3 nW at tt on the schematic (``signoff sim signoff/gibcanal.toml power --corner tt --schematic``), of which the core takes 89.6 nA, against 343 nW and 100.2 nA before. The two followers take 18.4 nA of what the other changes give back.

The two levels of the drawn core coupled the input to the output
----------------------------------------------------------------
The first drawing of the core with its two flipped-follower levels read the gain at 100 kHz at -38.2 dB at tt on the extraction, against -54.4 dB with every wiring capacitor taken out. The input's own track was clean (no coupling to out, x, level_out or sink_out, and under 0.1 fF to c1 and c2). Trial decks at tt that took single couplings out of the extraction found the path between the levels instead. sink_in, which carries the input's logarithm, coupled to sink_out by 10.8 fF where their tracks ran side by side in the rows of the sinks, the followers and the level feeds, and without that pair the gain read -53.3 dB. level_in coupled to level_out by 4.5 fF, and the bias strings' tracks by 19.6 fF along the whole row.

The tracks of the input level and of the output level now lie apart, with a shield (a rail track that carries no stub) between them in every row that holds both. The spines of the output level stand 10 um from those of the input level, a dummy separates MSINK_IN from MSINK_OUT and each follower from the next, and in the row of the bias strings the bias_in string takes its tracks above the row and the bias_out string below it. The couplings fell to 0.48, 0.36 and 3.2 fF, and the gain at 100 kHz at tt to -54.6 dB. A later order of the feed rows put the sink_in track beside the ifc gate contacts of every feed unit (16.4 fF), and the gain rose again to -52.7 dB, because ifc also biases the output level's feeds. The sink tracks of those rows now lie above the row beyond the vdd track, which left 3.2 fF from sink_in to ifc and -53.8 dB. ``signoff sim signoff/gibcanal.toml ac --corner tt,ss_cold,ff_hot -j 2`` then read -53.8, -57.2 and -49.6 dB, against -54.1, -58.9 and -48.5 dB on the schematic.

The core bench's schematic run at tt settled off its working state
--------------------------------------------------------------------
``signoff sim signoff/core.toml core --corner tt --schematic`` stopped with "operating point is not in the working state". Newton's direct iteration from zero left the core off its working state, dynamic gmin, true gmin and source stepping from there failed, and ngspice's short transient fallback then settled with the core sinking -98 nA at out where about 7.7 nA is expected. The extraction reached the working state at tt only through the same fallback. The bench took three operating points, since it held each source's 1 GOhm return at its node's voltage by altering a source after each, and the second and third failed in the same way once the Ifc and IE mirrors were cascoded. A start-up transient as the operating point (``optran``) settled off the working state too. The bench now returns each 1 GOhm and 0.5 pF to a node that follows its own node through a 1e9 s lowpass, so that one operating point holds no DC leak, returns each bench current to ground, and starts from gmin stepping (``option noopiter``). It converges with no transient fallback at every corner, on the schematic and on the extraction.

Under mismatch, as the fc budget runs it with 20 samples a corner, gmin stepping failed in 10 of 60 samples (8 at ff, 27 C and 2 at ss, 27 C), source stepping failed after it, and ngspice's own transient fallback then settled in a false state where the core sank 119 to 310 nA at out. That transient starts each 1e9 s hold at 0 V, so the holds leaked about 0.5 nA from in and 1 nA from ifc as well. The check also refused four samples that sank 9.70 to 9.82 nA, true states whose gain sits about 2 dB high through the levels' offsets. The bench now skips source stepping and takes a 4 ms start-up transient where gmin stepping fails. The check accepts a factor of 2 either side of the input current and refuses a hold that leaks 100 pA or more, and a refused state is taken again from an 8 ms start-up transient with each hold following within 1 ms, which stays still from 160 Hz up. Rerun by hand from their run folders, all ten samples reach the working state on the retake with 5 to 6 pA left on the holds. The core bench and the model bench's core deck now share the fixture (benches/include/core_fixture.sp) and this operating point with its check (benches/include/core_op.ctl). Whether gmin stepping converges is fragile here: with the fixture's currents given as parameters in place of literal values, the nominal ss run at 27 C no longer converges by it, and neither does the model's core deck at tt, so those runs take the retake too, while ``signoff run signoff/core.toml`` converges by it at all three corners, ss, 1.62 V, 0 C included. The model's fc error at tt moved from 0.11% to 0.20% with the retake. The retake leaves about 5 pA on the holds, and the holds follow below 160 Hz, which the phase rule's 1 Hz reference sees through the 1 GOhm returns only, against the core's few MOhm. A state refused twice prints an error.

The revised core's fc followed the supply at ff, 1.98 V, 70 C
--------------------------------------------------------------
With the reference's cascodes in, the supply bench on the schematic read fc slopes of +1.40, +1.37 and +2.04 %/V at tt, ss, 1.62 V, 0 C and ff, 1.98 V, 70 C, the last over the 1.5 %/V of the row fc_supply_slope. The core alone at ff, 70 C, fed by bench currents (``make supply``'s block deck at that corner), moved fc by +2.0 %/V against +1.3 %/V for the core before this revision, while the reference moved Iref by +0.19 %/V and the trim array Ifc by +0.28 %/V. The levels and the states held within 0.1 mV, so the cause lies in the copies whose drains follow vdd. The Ifc copies PB and PF carried +0.6 %/V, PA2 +2.1 %/V and PE2 +0.7 %/V. A short cascode alone under PA and PA2 left fc's slope as it was, since IA and IC balance at DC. Short cascodes of 4 um by 0.5 um on the unit's own gate under PFC, PB and PF took the channel to +1.48 %/V at ff, 70 C, and with PE and PE2 as well to +0.49, +0.42 and +1.27 %/V, with Q at -0.19, -0.18 and +0.17 %/V. Cascoding the IQ mirror too gave nothing more. The core keeps the cascodes on PFC, PB, PF, PE and PE2, the same form as the trim array's units.

The levels lifted the groups' sources but not their drains
----------------------------------------------------------
The flipped-follower levels raised c1, c2, s1 and s3 by about 0.22 V, while db and df stayed one VGS of the tails MT1 and MT3 above vss and da, dc and de one cascode VGS below vk, which stood on the IQ diode. Both drain references fell with current and with temperature, and the sources did not. s1 even rises at low currents, because the input diode keeps I_B while MA's current follows Ifc. The core fixture at ff, 1.98 V, 70 C gave MB, ME and MF 126, 100 and 140 mV at the nominal currents, and at a fifth of Ifc and IQ MB and ME fell to 2 mV, Q to 0.088 and the gain to -18.4 dB.

The drains now follow the states. vk is the top of a diode stack on s1 (MD1, the groups' own unit, under MD2, a diode at MKA's current density) fed by Ifc / 4 from PV, so that da and dc sit within about 20 mV of c1 at every corner and current, and de follows, since c1 is ME's gate. MKC, on the same vk, is nearly closed, so MC's VDS is MB's VGS at Ifc, which falls only as slowly as the states do. The tails MT1 and MT3 are long and narrow (0.5 um by 20 um), so their VGS holds db and df above the drains down to a fifth of Ifc. MOC takes vk too, and CVK, a 16 um MIM on vk, keeps the states' signal off MOC's gate above about 20 kHz, where it would reach the output past the filter. With MOUT's drain following the states at 1 kHz, thd1k fell by about 0.1%, and MK, the old cascode diode, is gone.

Three forms failed on the way, each in the core fixture and the channel on the schematics.

- Cascodes on MB and MF as well, with followers that lift the tails' gates, gave every device 158 to 306 mV and matched every drain to c1 within 20 mV. But a transient from c1 at 1.5 V at ss, 1.62 V, 0 C stayed there, with s1 at 1.0 V, vk at the rail and the output at 11.9 uA, because MB's cascoded drain followed s1 upward and left MA and MC both off. The present tails cap s1 below db, and the same transient settles in the working state from every start tried.
- vk on a diode stack over level_out kept the sources and drains apart at the nominal currents but left MB and ME at 115 and 109 mV at a fifth of Ifc at ff, 70 C, because s1 rises against the level there while the drains do not.
- MC's drain straight on c1, with no MKC, gave the same headroom, but neither ngspice's gmin stepping in the channel nor the core fixture reached an operating point at any corner, and every deck fell back to a start-up transient. MKC on vk keeps gmin stepping converging in the channel at every corner.

The run of ``signoff run signoff/core.toml`` on 2026-12-25, on the extracted core, gives the least VDS of MA to MF below. The nominal row of the channel is group_vds (150 mV) and the rows of the core alone at both ends of the span are span_group_vds (4 UT, 118 mV at 70 C), span_q and span_gain.

=====================  ======  ===============  ================
Least VDS of MA to MF  tt      ss, 1.62 V, 0 C  ff, 1.98 V, 70 C
=====================  ======  ===============  ================
0.15 of Ifc and IQ     221 mV  267 mV           155 mV
Nominal                272 mV  308 mV           214 mV
2.2 of Ifc and IQ      294 mV  302 mV           240 mV
=====================  ======  ===============  ================

With fc following Ifc again, the largest trim step at ff, 1.98 V, 70 C fell from 3.68% to 3.29% at the nominal part and from 3.46 to 4.01% to 3.19 to 3.38% over the 20 samples of the locked row (``signoff sim signoff/gibcanal.toml trimsweep --corner ff_hot --samples 20 --schematic``). At ss, 1.62 V, 0 C the same samples read 3.21 to 3.44%. The wider code range (The code range pinned at the crossings, below) raises every step by about 7%, and the sign-off run of 2026-12-25 on the extracted core reads 3.44 to 3.73%, 3.44 to 3.75% and 3.44 to 3.69% over the 20 samples at tt, ss_cold and ff_hot.

The core's working-state check accepted a dead core
---------------------------------------------------
The core bench accepted any output within a factor of 2 of its input, which the dead core of the note above passed with 8.67 nA out for 7.7 nA in, and the channel's decks checked the references but not the core. benches/include/core_state.ctl now holds every translinear device to 4 UT of drain-to-tail voltage at the deck's temperature, each level within 30 mV of its nominal (0.22 V at the nominal currents, and as the core bench sets it away from them) and every node read inside the supply. Every deck of the channel runs it after the references' check, with the same retake, and the core fixture runs it beside its own bounds. The test dead_state of tests/core_state.test keeps the core before this revision as a fixture, and the check refuses it at ff, 1.98 V, 70 C with its Ifc and IQ at a fifth, with MB at 2.1 mV.

The levels raised the output noise
----------------------------------
Each level was one VGS of a follower below a string of four 1 um by 20 um diodes fed at Ifc / 4, and the output level's follower ran at Ifc / 2. A level's noise moves the current of the device above it by v / (n UT), so the output level's adds to the output with no filtering and the input level's passes the filter. At tt on the schematics the strings gave 16.3 pA rms of the 31.0 pA rms from 100 Hz to 8 kHz, more than the core's own devices, and the dynamic range read 44.0 dB.

A string's noise voltage falls as one over the square root of its current, and a filter on it must reach below 100 Hz to help across the band. Sixteen of the capacitor array's twenty ring units, 9.3 pF on each string, filtered the strings at Ifc / 4 and took 2.2 pA rms off at ss, 1.62 V, 0 C, but the bias then charged for 2 ms after power-up, and ngspice's transient operating point, which the core fixture takes wherever gmin stepping fails, ran for minutes. Each string now runs at Ifc through four 4 um by 20 um diodes fed by four units, with eight ring units (9.3 pF) on it, so that its corner lies near 4 kHz and it charges in 0.9 ms. The output follower runs at Ifc on two units like the input follower, so that the two levels stay alike. The IQ diode runs at half of IQ (four PQ2 copies into NQ and NQB), and the input mirror's clamp diode, whose copies MBYPASSA to MBYPASSD add half of I_B to the input's signal path, runs on four units instead of one. Larger output followers cost distortion: at twice Ifc thd1k rose from 1.51 to 1.62% at ss, 1.62 V, 0 C.

The split below comes from ``make noise-split`` on the schematics at tt, on the channel before this revision and on this one (doc/records/noise_split_tt.txt). The quarter of the core's own noise power is 7.4 pA rms, and the strings (5.8 pA rms), the followers (7.3 pA rms of the 8.0 with their sinks and feeds) and the fed-down diodes (7.0 pA rms) each stay under it. The noise bench prints the dynamic range as dr_db, the row dynamic_range, which the sign-off run of 2026-12-25 reads at 45.6, 45.3 and 46.2 dB at tt, ss_cold and ff_hot on the extracted core.

=============================  ==============  ==============
Block                          Before          After
=============================  ==============  ==============
Levels' bias strings           16.27 pA rms    5.83 pA rms
Levels' followers and sinks    10.12 pA rms    8.04 pA rms
Fed-down Ifc and IQ diodes     7.94 pA rms     7.02 pA rms
Core's own devices             14.21 pA rms    14.79 pA rms
Input mirror                   11.28 pA rms    9.75 pA rms
Output mirror                  10.81 pA rms    10.84 pA rms
Trim array                     7.42 pA rms     8.42 pA rms
Reference                      5.32 pA rms     5.29 pA rms
Total                          31.04 pA rms    26.12 pA rms
=============================  ==============  ==============

The passband gain spreads under mismatch
----------------------------------------
``make sensitivity`` now gives each device's share of the passband gain spread as well. At tt on the schematics of this revision it adds up to 0.925 dB (sigma), of which the output mirror's pfet pair MPD and MPO give 0.36 dB each, the input mirror's MPI and MOUT 0.30 dB each, the core's IA mirror PA and PA2 0.29 dB each, MIN and MOUT 0.24 dB each, and MA, MC and the four follower units 0.12 dB each. The levels' strings give under 0.04 dB a device. Three sizings were run over the 20 samples of the row gain_mismatch at tt on the schematics (``signoff sim signoff/gibcanal.toml ac --corner tt --samples 20 --schematic``), each with thd1k at ss, 1.62 V, 0 C, which the larger gates raise.

=============================================================  ==================  =======  ===========
Sizing                                                         Gain of 20 samples  Sigma    thd1k at ss
=============================================================  ==================  =======  ===========
This revision                                                  -1.40 to +2.88 dB   1.01 dB  1.48%
PA, PA2 and both mirrors' pfet pairs at four times the area    -0.82 to +1.50 dB   0.64 dB  2.33%
PA and PA2 at four times, MIN, MOUT and the followers doubled  -1.02 to +1.84 dB   0.75 dB  1.76%
=============================================================  ==================  =======  ===========

The pfet mirrors of the input and output mirrors alone give 0.67 dB, more than the 0.45 dB that every one of 20 samples within the 1 dB of function_gain needs, and each enlargement of their gates draws C dv/dt from the signal's logarithm, the distortion that set their sizes. The row gain_mismatch therefore stays open with its best figure, and the channel keeps the sizes that meet thd1k.

The code range pinned at the crossings
--------------------------------------
The trim array sets Ifc = Iu (F + fcode), with F fixed units and the five binary-weighted fc units. The largest step is the first, Iu over F Iu, and the channel's fc follows Ifc with an exponent of about 0.91. With F at 28 the range was 2.11 to 1, and a trim of 60 mismatch samples at ff with res and cap high left 17 on fcode 31. F is now 26, which widens the range to 2.19 to 1. The runs below were read at 90 degrees of lag, before the note The benches read fc below the natural frequency, with a 32.2-unit Iref diode that put the nominal parts of the two crossings of passives against transistors on codes 3 and 26 of the silicon view. The sign-off run of 2026-12-25 read the largest step at 3.73%, 3.75% and 3.69% over the 20 samples of trim_step_mismatch at tt, ss_cold and ff_hot. The 200-sample code sweep at ss, 1.62 V, 0 C (``make record BENCH=trimsweep CORNER=ss_cold SAMPLES=200 TEMP=0``, 2026-12-25 12:53 UTC) stepped monotonically in every sample, with its largest step at 3.75%.

The 200-sample trims on the silicon view (``make record BENCH=trim VIEW=silicon SAMPLES=200 TEMP=27``, each at its corner's supply) gave the codes below. Every one of the 800 samples trimmed to within 3.8 to 4.2 kHz.

==============================  ==========  ================  ==================  ======================
Case                            fc codes    Samples at 0, 31  Trimmed fc          Run (UTC)
==============================  ==========  ================  ==================  ======================
ss, 1.62 V, res and cap high    20 to 29    0, 0              3963 to 4039 Hz     2026-12-25 09:35
ff, 1.98 V, res and cap low     1 to 6      0, 0              3936 to 4062 Hz     2026-12-25 10:22
ss, res and cap low             0 to 6      1, 0              3938 to 4065 Hz     2026-12-25 11:47
ff, res and cap high            21 to 31    0, 2              3965 to 4034 Hz     2026-12-25 11:47
==============================  ==========  ================  ==================  ======================

The sample on code 0 trimmed to 3939 Hz and the two on code 31 to 4009 and 4024 Hz, so each end code was the nearest code to 4 kHz, and none of the three was cut off by the range. They did use an end code, though, and the range covered the extreme corners with a code to spare but not the tails of the two crossings.

A range that holds both crossings' samples with a code to spare needs (F + 30) / (F + 1) of at least the span that the samples ask for. Ifc is Iu times a whole number of units, so the records give that span by arithmetic. The sample on code 0 asks for about 26.4 Iu and the one on code 31 at 4009 Hz for about 56.9 Iu, taking fc as Ifc to the 0.91, a span of 2.15 to 1, which asks for F at 24 or less. A copy of the trim array with F at 25 (``signoff sim signoff/gibcanal.toml trimsweep --corner ss_cold,ff_hot --samples 20`` on the extracted core) raised the largest step at ss, 1.62 V, 0 C to 3.71% at the nominal part and 3.83% over the 20 samples, against 3.56% and 3.75% at 26. F at 24 scales these by 25/24 to about 3.87% and 3.99% by arithmetic (not run), with no margin left to the 4% row. The range therefore stays at 26 fixed units, and the code to spare at the crossings' tails stays open in signoff/pending.

The benches read fc below the natural frequency
-----------------------------------------------
Every bench, the production trim, the budget and the model read fc where the phase of iout over iin lags its 1 Hz value by 90 degrees, and Q as the gain there over the gain at 1 Hz. The core lags beyond its biquad with no change of magnitude, by 2.9, 5.9 and 11.8 degrees at 1, 2 and 4 kHz against the fitted pair in the ac run at the nominal codes at tt on the extraction (2026-12-25 20:39 UTC), so that point lay 11 to 14% below the natural frequency of the dominant pole pair and read Q about 0.09 high. The fixed parts of the codes had been centred on that reading, so the benches agreed with one another while the trimmed channel's natural frequency sat near 4.66 kHz.

fc and Q are now the natural frequency and pole Q of the dominant pole pair, which ``response::pole_pair`` fits to the magnitude (1/|H|^2 as a quadratic in f^2 from fc/100 to 1.5 fc), so that an all-pass lag moves nothing. With that reading and the trim array as it was, the ac bench at the nominal codes on the extraction at tt read 4426 Hz and a pole Q of 0.611, where the 90 degree rule read 3799 Hz and 0.700, and the row function_fc missed. A pole Q of 0.611 is what Q = Ifc/IQ = 14/23 gives at Q code 3, so the circuit followed its equations and only the reading was wrong.

The fix re-centres the codes on the natural frequency. The Iref diode has 37.6 unit widths in place of 32.2, which lowers Iu by about 13%, and the Q array has 17 fixed units in place of 20, so that the nominal Q code gives 14/20. A first diode of 38.1 units put the nominal codes at 3757 Hz at tt, 1.1% below the centring that the code range had. At 37.6 units they read 3808 Hz at tt, 2936 Hz at ss, 1.62 V, 0 C and 5110 Hz at ff, 1.98 V, 70 C (``signoff sim signoff/gibcanal.toml ac --corner tt,ss_cold,ff_hot --samples 0``), against 3799, 2952 and 5062 Hz before by the old rule. The crossings trim to fc codes 26, 5, 4 and 28 (``make crossings``, 2026-12-25 20:42 UTC), against 27, 5, 4 and 28 before. The sign-off run of 2026-12-26 00:14 UTC trims tt, ss_cold and ff_hot to 3998, 4006 and 3961 Hz on codes 15/3, 26/3 and 5/3, with pole Q from 0.709 to 0.718 at 0, 27 and 70 C. Read this way the fc steps are larger, and the largest step over 20 mismatch samples reads 3.88% where the 90 degree rule read 3.75%.

The lower Ifc slowed the core bench at 0.15 of its nominal currents. At ss, 1.62 V, 0 C its 16 ms start-up transient left the levels' filters short of their charge, and the core sank 2.2 nA for 7.7 nA in. The retake now lasts 40 ms, and 24 ms was the shortest that settled.

The trims of 100 mismatch samples on the silicon view at 27 C (``make record BENCH=trim VIEW=silicon SAMPLES=100 TEMP=27``, 2026-12-25 21:43 UTC) take fc codes 1 to 5 at ss with res and cap low and 22 to 30 at ff with res and cap high, with none pinned, and every sample trims inside 3.8 to 4.2 kHz. Their first run failed on 7 of about 140 samples. The fit then stopped only when fc moved by under 1 part in a million, and where a table point entered and left its window in turn it cycled between two fits 0.03% apart. The fit now stops once fc moves by under 0.1%. The 200-sample trims at ss_cold and ff_hot, the 200-sample code sweep at ss_cold and ``make sensitivity`` were not run again after the re-centring, and their records are withdrawn.
