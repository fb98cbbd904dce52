Drawn leaves
============

Two leaves of gibcanal are drawn, the output mirror and the core, and the rest stay schematic. ``layout/draw.tcl`` draws both in Magic with the kit's own device generators (the MOSFET, MIM capacitor, guard ring and contact procedures of ``sky130A.tcl``) and writes them to ``build/layout``. Each leaf is signed off alone with a configuration of its own.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - What it does
   * - ``make layout``
     - Draws every drawn leaf and writes ``build/layout/outmirror.gds`` and ``build/layout/core.gds``.
   * - ``signoff run signoff/outmirror.toml``
     - Signs off the output mirror alone. It runs Magic's full DRC and the kit's KLayout deck, the LVS, the extraction, and the row outmirror_gain at tt, ss_cold and ff_hot on the extracted netlist.
   * - ``signoff run signoff/core.toml``
     - Signs off the core alone in the same way, with the rows core_q, group_vds, span_group_vds, span_q and span_gain, and plants the layout fault ``tests/faults/core_pa_open.patch``, which the LVS must catch.
   * - ``make check-wiring``
     - Extracts the core with ``signoff extract`` into ``build/extracted/core.spice``, prints the wiring of each of its nets, and checks the budgets of the section Core wiring.
   * - ``make pictures``
     - Draws ``doc/outmirror_layout.png`` and ``doc/core_layout.png`` from the GDS files with KLayout (``klayout -zz -r tools/layout_png.py``, 1200 pixels wide).

Output mirror
-------------

.. image:: outmirror_layout.png

The pfet pair (MPD, MPO) sits in an n-well ring tied to vdd, and the nfet pair (MNB, MNO) sits with the cascode MKO in a substrate ring tied to vss. Each pair is split into two fingers of half width, W = 4 um for the pfets and W = 1 um for the nfets, in one shared diffusion in the order D A B B A D. A is the diode (MPD or MNB), B is the copy (MPO or MNO), and D is a dummy. The pair is therefore common-centroid, and every active finger has a finger of the same length on both sides.

Every gate of a row, and the diffusion strips of the diode net, join on metal 1 bars above and below the row. The dummies share the end diffusions, which lie on the diode net, so their gate, drain and source all sit on that net and carry no current. The sign-off's LVS drops a dummy only when its gate, drain and source share one net, so a dummy with its gate on the rail and its diffusion on the diode net would not match. The sources reach the rings on metal 2, and the copy's drain (strip 3) reaches MKO on metal 2.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Place
   * - vdd
     - metal 1
     - Top side of the n-well ring.
   * - vss
     - metal 1
     - Bottom side of the substrate ring.
   * - in
     - metal 2
     - Left edge, upper line.
   * - ib
     - metal 2
     - Left edge, lower line.
   * - out
     - metal 2
     - Right edge.

.. list-table:: Results of ``signoff sim signoff/outmirror.toml outmirror`` on 2026-12-24, on the extracted netlist
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_db (limit -0.5 to +0.5 dB)
     - +0.126
     - +0.079
     - +0.218
   * - DC output current, nA (-0.3 nA nominal)
     - -0.12
     - -0.05
     - -0.03

The cell measures 53.3 um by 17.1 um, 910 um2, with 44 fF of wiring. The verdict is SIGNOFF PASS, with both DRC decks clean and 5 devices and 5 ports matched.

The bench ``benches/outmirror.sp`` feeds in with 7.7 nA, the core's DC output at tt, and ib with 8 nA, each beside 1 GOhm and 0.5 pF returned to a source held at the node's operating voltage. It loads out with the next section's input mirror (the ``inmirror`` leaf) on a supply of its own, with its ib fed by 8 nA. It uses no reference, so it does not restore the res_xhigh_po coefficient.

Core
----

.. image:: core_layout.png

The core holds its 92 transistors and 37 capacitors in a cell of 222.6 um by 305.4 um, 67,983 um2, of which the capacitor array takes 27,790 um2. The array lies at the bottom. CDF, CDB, CSINK_OUT, CMILLER_IN and CVK sit in a band above it, and eight rows of transistors stack above them, four nfet rows in substrate rings and four pfet rows in n-well rings. Every row's ring spans the same 220 um, set by the row P1, whose sixteen units and two cascodes need 216.7 um.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Place
   * - vdd
     - metal 1
     - Top side of the highest n-well ring.
   * - vss
     - metal 1
     - Bottom side of the lowest substrate ring, just above the band of small capacitors.
   * - in
     - metal 3
     - Left end of the input's track, under MA1 in the row of the translinear groups, inside the cell.
   * - ifc
     - metal 3
     - Left edge, the highest of the three lines.
   * - iq
     - metal 3
     - Left edge, the line below the three ifc lines.
   * - out
     - metal 3
     - Right edge, in the row of the cascodes.

The input's port lies inside the cell, because a track that ran to an edge would cross the c1 or c2 spine and add to the input's capacitance. You reach it from above on metal 4.

Rows and wiring
~~~~~~~~~~~~~~~

Every transistor is one kit device of one finger, as the schematic has it, so the extraction holds each unit with its own size. The gates of neighbouring devices in a row lie 1.5 um apart. Each terminal runs on a metal 2 stub to a metal 3 track of its net beside the row, and metal 4 spines join the tracks of different rows. A row owns its tracks, so the stubs of two rows never meet. Each row has a guard ring of its own, and the rings of neighbouring rows share a side, so that no diffusion lies farther than 15 um from a tap (the latch-up rules LU.2 and LU.3). The rail tracks end on the rings' sides. A shield is a further rail track that carries no stub and runs from one ring side to the other, between the tracks of the input level and those of the output level.

.. list-table:: Rows, bottom first
   :header-rows: 1
   :widths: 12 48 40

   * - Row
     - Devices in order
     - Matching
   * - N1
     - D NQ2A NQ2B NQ NQB NQ2C NQ2D D, D MSINK_OUT D MSINK_IN D
     - The diode units NQ and NQB sit at the centre of their four copies. A dummy keeps the two sinks apart.
   * - N2
     - D ME1 MF1 MF2 ME2 ME3 MF3 D MD1 D MA1 MB1 MC1 MC2 MB2 MA2 D MIN D MOUT D MFOLLOW_IN0 D MFOLLOW_OUT0 D MFOLLOW_OUT1 D MFOLLOW_IN1 D
     - Group 1 reads A B C C B A, which puts the centroids of MA, MB and MC at the middle of the group. Group 3 reads E F F E E F, the closest that six units in a row come to a common centroid. MD1, MIN and MOUT are the groups' own unit in the same row and orientation, each between dummies. The four followers read I O O I, so both levels' followers share a centroid.
   * - N3
     - MT3, MKE, MD2, D MKA MKC D, MT1, MOC
     - MKA and MKC are interdigitated between two dummies. The tails MT1 and MT3, the cascodes MKE and MOC and the diode MD2 stand alone.
   * - N4
     - D MDIODE_IN0 MDIODE_OUT0 MDIODE_OUT1 MDIODE_IN1 MDIODE_IN2 MDIODE_OUT2 MDIODE_OUT3 MDIODE_IN3 D
     - The two strings read I O O I I O O I, so both have their centroid at the middle of the row.
   * - P1
     - D PE2+PKE2 PE+PKE D, D PA PA2 D, D PQ2C PQA PQ2A PQ2B PQB PQ2D D
     - Each pair lies side by side between dummies, and PE2 and PE each carry their cascode on the right. PQ2A and PQ2B sit between the two diode units PQA and PQB, and PQ2C and PQ2D outside them.
   * - P2 to P4
     - D PFEED_OUT0 PDIODE_OUT PFEED_OUT1 PDIODE_IN PFC1+PKFC1 PDIODE_OUT1 PFEED_IN0 PDIODE_IN1 PFEED_IN1 D, D PF1+PKF1 PB1+PKB1 PF2+PKF2 PB2+PKB2 PV+PKV PB3+PKB3 PF3+PKF3 PB4+PKB4 PF4+PKF4 D, D PFEED_IN2 PDIODE_IN2 PFEED_IN3 PDIODE_OUT2 PFC2+PKFC2 PDIODE_IN3 PFEED_OUT2 PDIODE_OUT3 PFEED_OUT3 D
     - The 27 units of Ifc form a 3 by 9 block with PV at its centre. Every other unit has its mirror image through the centre in a unit of the same group, so each group's centroid lies at the centre. P2 and P4 each hold the feeds of one level in each half, and each is its own mirror image with the levels exchanged, so every feed of one level has a feed of the other at its mirror image. Every unit carries its cascode on its right, so the cascodes form the same pattern one step to the right.

A unit written U+K carries its short cascode K on its drain. Thirteen pfet units have one, PFC1, PFC2, PB1 to PB4, PF1 to PF4, PV, PE and PE2, each 4 um by 0.5 um with its gate on its unit's gate. The cascode sits right of its unit, and the unit's drain strip is the cascode's source, so the net between them (kfc1, kfc2, kb1 to kb4, kf1 to kf4, kv, ke, ke2) is that one diffusion strip with its contacts and carries no stub. The cascode's gate joins the unit's on a metal 1 bridge between their gate contacts on the side away from the gate's track, and its drain takes the stub that the unit's drain had before. Each shared strip carries a label with its net's name, because the LVS cannot tell apart the cascoded units of a group, and the extraction then names each net as the schematic does.

A dummy (D) has its gate, source and drain on the rail of its ring, so the LVS drops it as a shorted dummy. The translinear units take their drains and sources on stubs that rise alike from every unit, and only their gates differ in side. MIN's drain goes down to the input's track while MOUT's goes up to x, so the two units differ only in their stubs.

The input's track runs from MA1 to MIN, 41 um, below the row of the translinear groups. The vss track of that row lies between it and the devices, so that the lower gate contacts of MB, MC and MOUT face grounded metal, and the ring's side lies below it. No other track of that row reaches the input's span, and no spine crosses it. The spines of the level nets stand right of the input at x = 40 to 85 um, the out-level's group (sink_out at 40, level_out at 61 and bias_out at 65 um) 10 um apart from the in-level's (sink_in at 75, level_in at 81.4 and bias_in at 85 um). In every row that carries both levels a shield or the row itself separates their tracks. In N2 the output followers' drains rise to sink_out above the row and the input followers' fall to sink_in below it, in N4 the bias_in string takes its tracks above the row and the bias_out string below it, and in P2 and P4 the input level's tracks lie above the row and the output level's below it. The sink_out spine stands left of every sink_in track of the nfet rows, and the halves of P2 and P4 keep the sink tracks of P2 clear of the other sink's spine, so the two sinks' spines cross the other's track once in all.

vk carries the states' signal, since it is a diode stack on s1. Its spine stands at x = -100 um, left of every row's devices, where it crosses only the rails, iq and ifc, and CVK sits on it at the left of the band. Its track lies above N3, where the row separates it from out and a shield from the bias_out string of N4, and above P3 under the vdd track. In P3 a shield also keeps db off ifc.

Capacitor array
~~~~~~~~~~~~~~~

C1 (A) and C2 (B) are eight cap_mim_m3_1 units of 24 um by 24 um each, as XC1A to XC1H and XC2A to XC2H of the schematic. They sit in a 4 by 4 array inside a ring of 20 units, 6 by 6 units at a pitch of 27.06 um by 25.60 um, 180.0 um by 154.4 um with the trunks and the lower buses. The ring holds the filters of the two bias strings, CBOUT0 to CBOUT7 (O) on the left and CBIN0 to CBIN7 (I) on the right, and four dummies (D).

.. list-table:: Pattern, top row first
   :widths: 16 16 16 16 16 16

   * - O
     - O
     - D
     - D
     - I
     - I
   * - O
     - A
     - A
     - B
     - B
     - I
   * - O
     - B
     - B
     - A
     - A
     - I
   * - O
     - B
     - B
     - A
     - A
     - I
   * - O
     - A
     - A
     - B
     - B
     - I
   * - O
     - O
     - D
     - D
     - I
     - I

Both centroids lie at the middle, and both capacitors have the same second moments in x, y and xy, so linear and quadratic gradients cancel. The ring gives every unit of C1 and C2 the same neighbours as before, units of the same size. Every bottom plate lies on one metal 3 sheet on vss. Each dummy's top plate is bridged on metal 4 to its own bottom plate contact, so that the LVS drops it as a shorted dummy.

The top plates join on metal 5 lines that run in the gaps between rows and never over a plate. A plate in the left half reaches the gap above it, and a plate in the right half the gap below, on a metal 4 tab with a via4 beside the plate. Each net has a trunk on both sides of the array, with C1 outermost on the left and C2 outermost on the right, so that no line crosses a trunk of the other net. The core takes c1 from the left trunk and c2 from the right trunk, which rise on metal 4 to the rows.

The filter units join on metal 4 alone, because the lines of C1 and C2 fill the gaps beside the side columns. Each unit of a side column is bridged to the one above it across the gap, under two lines of C1 and two of C2 in each column, so the bridges load both capacitors alike. The filter units of the top and bottom rows tab to buses of their net just above and below the array, since a unit's bottom plate contact blocks metal 4 between two neighbours in a row. The bias_in spine meets its upper bus at x = 85 um, and the bias_out spine meets its own at x = 65 um, 1.5 um higher, over the tabs of bias_in.

CDB and CDF (12 um), CSINK_OUT and CMILLER_IN (10 um) and CVK (16 um) sit on the metal 4 spines of their top plates in the band between the array and the rows. CMILLER_IN's bottom plate reaches the level_in spine through the kit's bottom plate contact at its right side. Four metal 3 straps tie the array's sheet and the bottom plates of CDB, CDF, CSINK_OUT and CVK to the lowest substrate ring.

Core wiring
~~~~~~~~~~~

The nodes inside the integrator loop set Q through their poles, so each keeps its wiring under 100 fF, and so does the input. The difference between the wiring of c1 and that of c2, and the coupling between them, each stay under 1% of C1, so that the ratio of the two capacitors holds. The input's coupling to out, x, c1, c2, level_out and sink_out stays under 0.5 fF in all. The signal nets of the input level (in, level_in, sink_in) couple to those of the output side (out, x, level_out, sink_out) by under 2 fF in all, because about 2 fF between the two sides alone floors the stopband near -45 dB. ``make check-wiring`` checks these budgets on Magic's extraction and prints the coupling of the bias lines, which it does not judge. The levels, the bias lines and the nets between the pfet units and their cascodes lie outside the integrator loop, so their wiring is printed and not judged.

.. list-table:: Wiring of ``build/extracted/core.spice`` from ``make check-wiring`` on 2026-12-25, to all other nets
   :header-rows: 1
   :widths: 25 25 50

   * - Node
     - Wiring
     - Largest share
   * - pa, pe
     - 13.7, 23.7 fF
     - vdd
   * - da, dc, de
     - 10.7, 8.0, 11.9 fF
     - vss and the neighbouring tracks
   * - s1, s3
     - 21.6, 18.0 fF
     - vss
   * - db, df
     - 72.5, 72.3 fF
     - vss, of which 13.4 fF is the over-count of CDB or CDF below
   * - in
     - 17.0 fF
     - vss, 12.9 fF
   * - level_in, sink_in, bias_in
     - 40.1, 75.2, 585.0 fF
     - vss and vdd, 12.3 fF from level_in to sink_in, and for bias_in the over-count of its eight filter units
   * - level_out, sink_out, bias_out
     - 16.7, 66.9, 583.4 fF
     - vss and vdd, and for bias_out the over-count of its eight filter units
   * - vk, nv
     - 85.8, 7.9 fF
     - vss, with CVK's over-count, and 8.4 fF from vk to c1
   * - c1, c2
     - 597.7, 643.8 fF
     - vss, of which 408.7 fF is the over-count of the eight units below
   * - c1 to c2
     - 37.7 fF, 0.40% of C1
     - the array's lines
   * - c1 less c2
     - -46.2 fF, -0.50% of C1
     - the tracks of c2 to PKE2 and to the drains of NQ2A to NQ2D
   * - kfc1, kfc2
     - 1.1 fF each
     - ifc, 0.9 fF
   * - kb1 to kb4, kf1 to kf4, kv
     - 1.1 fF each
     - ifc, 0.5 fF, and db, df or vk, 0.4 fF
   * - ke, ke2
     - 1.1 fF each
     - pe, 0.9 fF for ke, and pe 0.5 fF and c2 0.4 fF for ke2

.. list-table:: Couplings of the input and of the two levels, same run
   :header-rows: 1
   :widths: 50 25 25

   * - Pair
     - Coupling
     - Budget
   * - in to out
     - 0.000 fF
     -
   * - in to x
     - 0.000 fF
     -
   * - in to c1
     - 0.085 fF
     -
   * - in to c2
     - 0.030 fF
     -
   * - in to level_out, sink_out
     - 0.000 fF
     -
   * - in to the six nets above, in all
     - 0.115 fF
     - 0.5 fF
   * - in, level_in, sink_in to out, x, level_out, sink_out
     - 1.073 fF
     - 2 fF
   * - bias_in to bias_out
     - 6.883 fF
     - printed only

Trial decks at tt that took single couplings out of the extraction found the gain at 100 kHz most sensitive to the coupling between sink_in and sink_out, about 0.2 dB for each 0.1 fF. The couplings of level_in to level_out and to sink_out came next, each 0.15 to 0.25 dB at 0.3 to 0.4 fF, and that between db and ifc raised the gain by 0.6 dB at 11 fF. The drawing therefore keeps the two sinks to one crossing of spine and track, level_out's spine off level_in's tracks, and db behind a shield from ifc. That left 0.13 fF between the sinks, 0.10 fF between the levels, 0.32 fF from level_in to sink_out and 1.8 fF from db to ifc, and the gain at 100 kHz within 0.4 dB of the schematic's.

The coupling between bias_in and bias_out comes from the gates of the interleaved bias units, which face each other across their contacts. Each bias node now carries 9.3 pF of filter, and in a trial deck at tt on an earlier form of this drawing, taking every coupling of bias_in and bias_out out of the extraction moved the gain at 100 kHz by 0.14 dB, so it is printed and not judged.

Magic counts the metal 4 top plate of a cap_mim_m3_1 over its metal 3 bottom plate as wiring, although the MIM's own top plate lies between them and screens them. Extracted alone, a 24 um unit carries 51.1 fF of it and a 12 um unit 13.4 fF. In the core that adds 408.7 fF to each of c1 and c2, 4.4% of the kit's 9.33 pF, the same to each of bias_in and bias_out, 23.3 fF to vk and 13.4 fF to each of db and df. In a trial on the first drawn core, which read fc and Q where the phase lagged 90 degrees, taking these capacitors out of the extraction moved fc at tt from 3673 to 3804 Hz (3.5%) and Q from 0.727 to 0.732. The error raises C1 and C2 alike, so their ratio holds, and the fc trim absorbs it. It stays in the extraction that the sign-off simulates.

Core results
~~~~~~~~~~~~

The bench ``benches/core.sp`` feeds in with 7.7 nA and the AC stimulus, sinks 3.73 nA from ifc (half of Ifc at the nominal fc code) and 2.67 nA from iq (a quarter of IQ at the nominal Q code), each source beside 1 GOhm and 0.5 pF returned to a hold that follows its node at DC through a 1e9 s lowpass (``benches/include/core_fixture.sp``). The bench loads out with the output mirror (the ``outmirror`` leaf's schematic), whose ib takes 8 nA through the same impedance and whose out is held at 0.9 V, and it measures the current into the mirror's in through a 0 V source. Its parameter feed scales Ifc and IQ together, and the span rows run it at 0.15 and 2.2. ``benches/post/response.tcl`` reads fc and Q as the natural frequency and pole Q of the dominant pole pair fitted to the AC table's magnitude, and the passband gain at 100 Hz.

.. list-table:: Core at its nominal currents, from ``signoff sim signoff/core.toml core --corner tt,ss_cold,ff_hot --at feed=1 --samples 0`` on the extracted core on 2026-12-25 21:27 UTC, with the same command and ``--schematic`` for comparison
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - q, extracted (limit 0.6 to 0.85)
     - 0.713
     - 0.712
     - 0.715
   * - q, schematic
     - 0.705
     - 0.703
     - 0.706
   * - fc_hz, extracted
     - 3780
     - 3675
     - 3743
   * - fc_hz, schematic
     - 4003
     - 3869
     - 3993
   * - gain_db, extracted
     - +0.080
     - +0.007
     - +0.124
   * - gain_100k_db, extracted
     - -54.7
     - -54.8
     - -55.2
   * - gain_100k_db, schematic
     - -55.3
     - -55.5
     - -55.6
   * - group_vds_mv, extracted (at least 150)
     - 266.1
     - 305.9
     - 204.5

fc and Q are the natural frequency and pole Q of the dominant pole pair. The extraction reads fc about 6% below the schematic, from the MIM's over-count and the real wiring, and the gain at 100 kHz 0.4 to 0.7 dB above it. At tt and ff_hot the first operating point misses the working state on the extraction, and the fixture retakes it from its start-up transient, which reaches it. The sign-off run of ``signoff/core.toml`` adds Magic's DRC, the kit's KLayout deck, the LVS, the planted fault and the span rows at 0.15 and 2.2 of the nominal currents, and the datasheet gives its figures.

Channel with the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the channel's rows that the core's drawing sets at the nominal codes, from ``signoff sim signoff/gibcanal.toml ac``, ``thd1k`` and ``supply`` with ``--corner tt,ss_cold,ff_hot --samples 0`` on 2026-12-25 between 20:39 and 21:00 UTC. In these runs the core and the output mirror are their extractions, and the reference, trim array and input mirror are schematics. The schematic lines come from the same benches with ``--schematic`` at 21:28 UTC.

.. list-table:: Channel at the nominal codes, extracted core
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - fc_hz
     - 3808
     - 2936
     - 5110
   * - q
     - 0.713
     - 0.710
     - 0.717
   * - gain_db
     - +0.327
     - +0.195
     - +0.493
   * - gain_100k_db (at most -45 dB)
     - -49.4
     - -53.1
     - -46.3
   * - gain_100k_db, schematic
     - -50.4
     - -53.9
     - -47.0
   * - thd_pct, thd1k (at most 2%)
     - 1.50
     - 1.78
     - 1.27
   * - thd_pct, thd1k, schematic
     - 1.28
     - 1.50
     - 1.10
   * - fc_slope_pct_v, supply (-1.5 to +1.5 %/V)
     - +0.82
     - +1.04
     - +0.68
   * - fc_slope_pct_v, supply, schematic
     - +0.80
     - +1.02
     - +0.66
   * - q_slope_pct_v, supply (-1.5 to +1.5 %/V)
     - -0.55
     - -0.59
     - -0.49
   * - q_slope_pct_v, supply, schematic
     - -0.55
     - -0.57
     - -0.49

The fc row at the nominal codes is judged at tt alone, and the stopband stretch row (-40 dB from 40 to 100 kHz) misses at ff_hot on the schematic as well as on the extraction, so neither is a figure of the drawing. The extraction reads thd1k 0.17 to 0.27 points above the schematic, the cost of the input's 17 fF of wiring and of the levels' wiring. The cascodes hold fc and Q against the supply on the extraction as on the schematic, since each net between a unit and its cascode carries about 1 fF of wiring.
