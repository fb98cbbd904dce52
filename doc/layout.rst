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
     - Signs off the core alone in the same way, with the row core_q, and plants the layout fault ``tests/faults/core_pa_open.patch``, which the LVS must catch.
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

The core holds its 72 devices in a cell of 180.4 um by 280.4 um, 50,574 um2, of which the capacitor array takes 27,430 um2. The array lies at the bottom, CDB and CDF sit above it, and eight rows of transistors stack above them, three nfet rows in substrate rings and five pfet rows in n-well rings.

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
     - Bottom side of the lowest substrate ring, just above CDB and CDF.
   * - in
     - metal 3
     - Right edge, the lower of the two lines.
   * - ifc
     - metal 3
     - Left edge, the lower of the two lines.
   * - iq
     - metal 3
     - Left edge, the upper line.
   * - out
     - metal 3
     - Right edge, the upper of the two lines.

Rows and wiring
~~~~~~~~~~~~~~~

Every transistor is one kit device of one finger, as the schematic has it, so the extraction holds each unit with its own size. The devices of a row sit at a pitch of their length plus 1.5 um. Each terminal runs on a metal 2 stub to a metal 3 track of its net beside the row, and metal 4 spines join the tracks of different rows. A row owns its tracks, so the stubs of two rows never meet. Each row has a guard ring of its own, and the rings of neighbouring rows share a side, because one ring around all the rows left diffusion farther than 15 um from a tap (the latch-up rules LU.2 and LU.3). The rail tracks end on the rings' sides.

.. list-table:: Rows, bottom first
   :header-rows: 1
   :widths: 12 48 40

   * - Row
     - Devices in order
     - Matching
   * - N3
     - D NQ2A NQ2B NQ NQ2C NQ2D D
     - The diode NQ sits at the centre of its four copies.
   * - N2
     - D MA1 MB1 MC1 MC2 MB2 MA2 D, MT1, MT3, D ME1 MF1 MF2 ME2 ME3 MF3 D
     - Group 1 reads A B C C B A, which puts the centroids of MA, MB and MC all at the middle of the row. Group 3 reads E F F E E F, the closest that six units in a row come to a common centroid.
   * - N1
     - D NR NR2 D, D MKA MKC D, MK, MKE, MOC, D MOUT MIN D
     - Each pair is interdigitated between two dummies. MK, MKE and MOC are cascodes and stand alone.
   * - P1
     - D PA PA2 D, D PC PC2 PE2 PE D
     - Each pair lies side by side, and every active device has a neighbour of its own size on both sides.
   * - P2 to P4
     - D PFC1 PB1 PF1 PFC2 D, D PB2 PF2 PF3 PB3 D, D PFC3 PF4 PB4 PFC4 D
     - The twelve 4 um units of PFC, PB and PF form a 3 by 4 block in which each device's four units have their centroid at the block's middle.
   * - P5
     - D PQA PQB PQ2 PQC PQD D
     - The copy PQ2 sits at the centre of the four diode units.

A dummy (D) has its gate, source and drain on the rail of its ring, so the LVS drops it as a shorted dummy. The translinear units take their drains and sources on stubs that rise alike from every unit, and only their gates differ in side.

Capacitor array
~~~~~~~~~~~~~~~

C1 (A) and C2 (B) are eight cap_mim_m3_1 units of 24 um by 24 um each, as XC1A to XC1H and XC2A to XC2H of the schematic. They sit in a 4 by 4 array inside a ring of 20 dummy units, 6 by 6 units at a pitch of 27.06 um by 25.60 um, 180.0 um by 152.4 um with the trunks.

.. list-table:: Pattern, top row first
   :widths: 16 16 16 16 16 16

   * - D
     - D
     - D
     - D
     - D
     - D
   * - D
     - A
     - A
     - B
     - B
     - D
   * - D
     - B
     - B
     - A
     - A
     - D
   * - D
     - B
     - B
     - A
     - A
     - D
   * - D
     - A
     - A
     - B
     - B
     - D
   * - D
     - D
     - D
     - D
     - D
     - D

Both centroids lie at the middle, and both capacitors have the same second moments in x, y and xy, so linear and quadratic gradients cancel. Every bottom plate lies on one metal 3 sheet on vss. Each dummy's top plate is bridged on metal 4 to its own bottom plate contact, so that the LVS drops it as a shorted dummy.

The top plates join on metal 5 lines that run in the gaps between rows and never over a plate. A plate in the left half reaches the gap above it, and a plate in the right half the gap below, on a metal 4 tab with a via4 beside the plate. Each net has a trunk on both sides of the array, with C1 outermost on the left and C2 outermost on the right, so that no line crosses a trunk of the other net. The core takes c1 from the left trunk and c2 from the right trunk, which rise on metal 4 to the rows.

CDB and CDF, 12 um by 12 um each, sit on the metal 4 spines of db and df between the array and the rows. Two metal 3 straps tie the array's sheet and the bottom plates of CDB and CDF to the lowest substrate ring.

Core wiring
~~~~~~~~~~~

The nodes inside the integrator loop set Q through their poles, so each keeps its wiring under 100 fF, and so does the input. The difference between the wiring of c1 and that of c2, and the coupling between them, each stay under 1% of C1, so that the ratio of the two capacitors holds. ``make check-wiring`` checks these budgets on Magic's extraction.

.. list-table:: Wiring of ``build/extracted/core.spice``, to all other nets
   :header-rows: 1
   :widths: 25 25 50

   * - Node
     - Wiring
     - Largest share
   * - pa, pc, pe
     - 10.6, 17.8, 18.3 fF
     - vdd
   * - nr
     - 20.7 fF
     - vss
   * - da, dc, de
     - 11.9, 8.5, 12.0 fF
     - vss and the neighbouring tracks
   * - s1, s3
     - 17.3, 16.2 fF
     - vss
   * - db, df
     - 54.0, 50.1 fF
     - vss, of which 13.4 fF is the over-count of CDB or CDF below, and 11 fF from db to the quiet ifc line
   * - in
     - 45.1 fF
     - vss, 30 fF
   * - c1, c2
     - 581.3, 599.4 fF
     - vss, of which 408.7 fF is the over-count of the eight units below
   * - c1 to c2
     - 27.8 fF, 0.30% of C1
     - the array's lines
   * - c1 less c2
     - -18.1 fF, -0.19% of C1
     - the drains of NQ2A to NQ2D on c2

A vss track runs between the input's track and the c2 track in the row of the translinear groups, which cuts the coupling from in to c2 from 12.7 fF to under 2 fF.

Magic counts the metal 4 top plate of a cap_mim_m3_1 over its metal 3 bottom plate as wiring, although the MIM's own top plate lies between them and screens them. Extracted alone, a 24 um unit carries 51.1 fF of it and a 12 um unit 13.4 fF. In the core that adds 408.7 fF to each of c1 and c2, 4.4% of the kit's 9.33 pF, and 13.4 fF to each of db and df. In a trial on the first drawn core, taking these capacitors out of the extraction moved fc at tt from 3673 to 3804 Hz (3.5%) and Q from 0.727 to 0.732. The error raises C1 and C2 alike, so their ratio holds, and the fc trim absorbs it. It stays in the extraction that the sign-off simulates.

Core results
~~~~~~~~~~~~

The bench ``benches/core.sp`` feeds in with 7.7 nA and the AC stimulus, sinks 9.2 nA from ifc and 15.7 nA from iq, each source beside 1 GOhm and 0.5 pF returned to a source held at the node's operating voltage. These are the currents that the channel gives the core at tt at the nominal codes, with IQ = 24/14 Ifc at qcode 3. The bench loads out with the output mirror (the ``outmirror`` leaf's schematic), whose ib takes 8 nA through the same impedance and whose out is held at 0.9 V, and it measures the current into the mirror's in through a 0 V source. ``benches/post/response.tcl`` reads fc, Q and the passband gain from the AC table with the project's phase rule.

.. list-table:: Results of ``signoff run signoff/core.toml`` in the CI run of 2026-12-24, with the schematic for comparison
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - q, extracted (limit 0.6 to 0.85)
     - 0.724
     - 0.735
     - 0.717
   * - q, schematic
     - 0.718
     - 0.730
     - 0.712
   * - fc_hz, extracted
     - 3835
     - 3769
     - 3766
   * - fc_hz, schematic
     - 4077
     - 3984
     - 4029
   * - gain_db, extracted
     - -0.196
     - -0.216
     - -0.183
   * - gain_db, schematic
     - -0.196
     - -0.216
     - -0.183

The verdict is SIGNOFF PASS, with both DRC decks clean, 72 devices and 6 ports matched, and the planted fault caught by the LVS. The extraction reads fc 6% below the schematic, of which the MIM's over-count gives about 3.5% and the real wiring the rest. You get the schematic's figures with ``signoff sim signoff/core.toml core --corner tt --schematic``.
