Buffer layout
=============

The whole buffer core is one drawn cell: bias, stage 1, stage 2, the FVF,
stage 3, the two plates of Cm1, Cm2 and the FVF's capacitor Cy. The ladder
stays schematic. ``layout/buffer.tcl`` draws it in Magic from the kit's device
generators and writes ``build/layout/buffer.gds`` (``make layout``). It places
the devices and draws its own straight wires.

.. figure:: buffer_layout.png

   The drawn buffer, 305 x 58 um. Made by ``make layout-plot`` from
   ``layout/buffer.tcl`` at commit e4105ea.

Floorplan
---------

We put the devices in two rows that face a routing channel:

- The PMOS devices sit in the upper row, in one n-well at VDD. The NMOS
  devices sit in the lower row. Each stage has its own guard ring, n-taps at
  VDD above and p-taps at VSS below, and VDD and VSS run as metal1 rails along
  the outer sides of the rings.
- Gate contacts face the channel. Every terminal that is not on its ring's
  net drops one straight stub to its net's metal2 track in the channel,
  metal3 from the upper row and metal4 from the lower row.
- Each row lands on its own half of the channel. A net with stubs in both
  rows has a track in each half, and the two tracks are joined once, left of
  the rows. A stub therefore never crosses a track where another net's via
  stack sits.
- Sources on the ring's net run straight out on metal1 to the ring and rail.
- The MIM plates sit right of the rows, away from the input pair.

Every device is drawn as units of the schematic's finger width and length,
and LVS merges parallel units back into the schematic's device.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - XM1, XM2 (input pair)
     - eight units of two fingers in the order ABBAABBA (common centroid),
       one dummy finger at each end
   * - XM3, XM4 (fold mirror)
     - eight single-finger units, ABBAABBA, one dummy at each end
   * - XM7A, XM7B (fold sources)
     - eight single-finger units, ABBAABBA, one dummy at each end
   * - XM12, XM13A to XM13D (output mirror)
     - 20 single-finger units, the four of XM12 in the middle
   * - XM9 (FVF follower)
     - its own p-well over deep n-well, ring and body at X, deep n-well ring
       at VDD
   * - all others
     - one unit each, the two halves of XMN1 beside XMN0

A dummy has its gate, drain and source on its ring's net, so LVS drops it as
a shorted dummy and the schematic does not list it. Below 0.26 um the kit's
generator alternates the gate contacts of a multi-finger device between its
ends, so the 0.25 um output mirror is drawn in single fingers.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - w = l (um)
     - Top plate (metal4)
     - Bottom plate (metal3)
   * - XCM1A, XCM1B
     - 27.2
     - V1
     - VOUT
   * - XCM2
     - 15.7
     - V1
     - X
   * - XCY
     - 15
     - Y
     - VSS

The bottom plate carries the larger parasitic, so it is placed on the
low-impedance node. The schematic lists the top plate first, as LVS expects.

Labels and extracted names
--------------------------

The ports (VIN, VFB, VOUT, IBIAS, VDD, VSS) and the inner nets that benches
probe (V1, V2, X, Y, A1, A2, D2, TAIL, VBP, VBN, D11) are labelled on their
metal2 tracks in the top cell. The extracted netlist is flat and keeps the
schematic's net names, with a slash in the path written as an underscore:

.. list-table::
   :header-rows: 1

   * - Schematic, inside ``buffer``
     - Extracted netlist
   * - v1, v2, x, y, vbp, vbn
     - v1, v2, x, y, vbp, vbn
   * - xstage1.a1, xstage1.a2, xstage1.d2, xstage1.tail
     - xstage1_a1, xstage1_a2, xstage1_d2, xstage1_tail
   * - xstage3.d11
     - xstage3_d11

A bench that probes ``v(xbuffer.v1)`` reads the same node on either netlist.
Devices are renumbered, so a device's operating point (``@m...[vdsat]``)
exists only on the schematic.

Results
-------

``signoff run signoff/buffer.toml`` at commit e4105ea passed every check:

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC, KLayout and Magic decks
     - no violation
   * - LVS
     - match
   * - Area of the cell
     - 17,668 um2
   * - Extracted wiring capacitance
     - 1,235 fF
   * - Open-loop DC gain at 0.3 V, tt / ss_hot / ff_cold
     - 119.3 / 116.1 / 121.0 dB (at least 75 dB)
   * - Planted fault (track join via left out)
     - caught by LVS

The loop and settle benches at tt give these figures on the extraction at
commit e4105ea, with the buffer listed in ``signoff/rouse_ladder.toml``,
against the schematic of commit 4e41312 with its estimated wire loads
(``signoff sim signoff/rouse_ladder.toml loop --corner tt`` and the same for
settle, 20 pF, code 128 for the loop):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Loop unity-gain frequency
     - 24.8 MHz
     - 23.9 MHz
   * - Phase margin
     - 72.3 deg
     - 70.5 deg
   * - FVF peaking
     - 1.92 dB
     - 2.17 dB
   * - Settling, code 0 to 255
     - 38.6 ns
     - 39.5 ns
   * - Settling, code 255 to 0
     - 38.7 ns
     - 50.1 ns

Caveats
-------

- Magic extracts 65 fF of metal3 to metal4 capacitance between the plates of
  a 27.2 um MIM, beside the MIM device itself. Every extracted run sees the
  capacitors about 4 % larger than drawn, which lowers the loop's unity-gain
  frequency by about as much.
- The fold nodes A1 and A2 carry about 60 fF each in the extraction, against
  5 fF in the old estimate, most of it from the tall drain columns of the
  mirror and the pair. The falling step at tt into 20 pF now undershoots by
  about 11 LSB instead of 1.5 LSB and settles 11 ns later. On the first
  drawn version, which undershot by 12.5 LSB, taking the wiring capacitance
  of A1 and A2 out of a copy of the extracted settle run cut the undershoot
  to 4 LSB.
- The headroom bench reads device operating points by their schematic names,
  which the extraction does not have, so its rows do not run on the drawn
  buffer.
