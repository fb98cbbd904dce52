Drawn leaves
============

Two leaves of gibcanal are drawn, the output mirror and the core, and the rest stay schematic. ``layout/draw.tcl`` draws both in Magic with the kit's own device generators (the MOSFET, MIM capacitor, guard ring and contact procedures of ``sky130A.tcl``) and writes them to ``build/layout``. The output mirror is complete and signed off alone. The core's capacitor array is drawn as a trial cell, ``core_capacitors``, and waits for the core's transistors.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - What it does
   * - ``make layout``
     - Draws every drawn leaf and writes ``build/layout/outmirror.gds`` and ``build/layout/core_capacitors.gds``.
   * - ``signoff run signoff/outmirror.toml``
     - Signs off the output mirror alone. It runs Magic's full DRC and the kit's KLayout deck, the LVS, the extraction, and the row outmirror_gain at tt, ss_cold and ff_hot on the extracted netlist.
   * - ``make check-capacitors``
     - Checks the trial capacitor array with Magic's full DRC, counts its extracted units, measures C1 and C2 at tt with ngspice, and runs the kit's KLayout deck.
   * - ``make pictures``
     - Draws ``doc/outmirror_layout.png`` and ``doc/core_capacitors_layout.png`` from the GDS files with KLayout (``klayout -zz -r tools/layout_png.py``, 1200 pixels wide).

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

.. list-table:: Results of ``signoff run signoff/outmirror.toml``, on the extracted netlist
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_db (limit -0.5 to +0.5 dB)
     - -0.069
     - -0.063
     - -0.080
   * - DC output current, nA (0.5 nA nominal)
     - 0.35
     - 0.63
     - 0.08

The cell measures 53.3 um by 17.1 um, 910 um2, with 44 fF of wiring. The verdict is SIGNOFF PASS, with both DRC decks clean and 5 devices and 5 ports matched.

The bench ``benches/outmirror.sp`` feeds in with 8.5 nA and ib with 8 nA, each beside 1 GOhm and 0.5 pF returned to a source held at the node's operating voltage. It loads out with the next section's input mirror (the ``inmirror`` leaf) on a supply of its own, with its ib fed by 8 nA. It uses no reference, so it does not restore the res_xhigh_po coefficient.

Core capacitor array
--------------------

.. image:: core_capacitors_layout.png

C1 (A) and C2 (B) are eight cap_mim_m3_1 units of 24 um by 24 um each, as XC1A to XC1H and XC2A to XC2H of the core. They sit in a 4 by 4 array inside a ring of 20 dummy units, 6 by 6 units at a pitch of 27.06 um by 25.60 um. The trial cell measures 180.0 um by 152.4 um with the trunks, 27,430 um2.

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

The top plates join on metal 5 lines that run in the gaps between rows and never over a plate. A plate in the left half reaches the gap above it, and a plate in the right half the gap below, on a metal 4 tab with a via4 beside the plate. Each net has a trunk on both sides of the array, with C1 outermost on the left and C2 outermost on the right, so that no line crosses a trunk of the other net. The core connects to c1 and c2 on either side.

.. list-table:: Results of ``make check-capacitors``, tt
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Units on c1, on c2, shorted dummies
     - 8, 8, 20
     - 8, 8, 20
   * - Magic's DRC, the kit's KLayout deck
     - clean, clean
     - clean
   * - C1, C2
     - 9.852 pF, 9.851 pF
     - reported
   * - C1 against C2
     - +0.008%
     - 1%
   * - Coupling from C1 to C2
     - 28.4 fF, 0.29% of C1
     - 1%
   * - Routing, against eight units as Magic extracts them
     - +0.98%
     - 2%
   * - One unit as Magic extracts it, against the kit's model (1.166 pF)
     - +4.6%
     - reported

Magic counts the metal 4 top plate over the metal 3 bottom plate as wiring, 51 fF for each unit, although the MIM's own top plate lies between them and screens them. The extracted C1 and C2 are therefore about 4.6% above the kit's model. The error is the same for both capacitors, so the ratio holds, and the fc trim absorbs it, but an extracted core reads fc about 4% low.
