Buffer layout
=============

The whole buffer core is one drawn cell: bias, stage 1, stage 2 with C2, the
FVF with Cy, stage 3, the two plates of Cm1 and the two of Cm2 with the
switches of the second range, and the feedback block (the divider with its
tap capacitor, the feedback select and foot switches and the RANGE decode).
The ladder stays schematic. ``layout/buffer.tcl`` draws the cell in Magic
from the kit's device generators and writes ``build/layout/buffer.gds``
(``make layout``). It places the devices and draws its own straight wires.

The layout is drawn to the resistance budgets of the architecture (sections
"The drawn core, as built and as it must be" and "Second output range"),
since the sign-off extracts capacitance only. The figures below show how far
each budget is met.

.. figure:: buffer_layout.png

   The drawn buffer, 344.0 x 85.5 um. Made by ``make layout-plot`` from
   ``layout/buffer.tcl`` at commit 36d3693.

Floorplan
---------

We put the amplifier's devices in two rows that face a routing channel, and
the feedback block in a channel of its own right of the Cm1 plates:

- The PMOS devices sit in the upper row, in one n-well at VDD, and the NMOS
  devices in the lower row. Each group has its own guard ring, and every
  source on a ring's net runs straight out on metal1 to the ring and to a
  metal1 rail along the ring's outer side.
- Gate contacts face the channel. Every other terminal drops one straight
  stub to its net's metal2 track, metal3 from the upper row and metal4 from
  the lower row. Each row lands on its own half of the channel, so a stub
  never passes another net's via stack.
- A net with stubs in both rows has a track in each half. The two are joined
  by metal3 columns with via arrays at places where no stub of either row
  passes. V1 joins at ten such places under the fold sources, Y, V2 and
  VOUT twice beside their upper devices, and V1, Y, V2 and VOUT once more
  just right of the rows. The other shared nets join once.
- The compensation nets (V1, VOUT, X, Y, V2) have 2 um tracks. X and Y
  also run on 1.6 um metal3 over their lower tracks as far as their
  capacitors, and V1 runs on a 2 um metal5 strap over its upper track, tied
  to it by via towers at every join and at the other free places along the
  track.
- V2's metal3 ends at the Y joins (x = 169 um), 22 um short of C2. The
  script breaks a metal3 strap wherever another net's join crosses it and
  keeps only the pieces on which a stub or join of its own net lands, and no
  V2 stub lands between the Y joins and C2.
- Cy, C2 and the two Cm2 plates sit in the pocket right of the lower row,
  under their tracks. The Cm2 switches stand on the second Cm2 plate.
- The two Cm1 plates are stacked right of the rows, XCM1A at the end of the
  VOUT and FB tracks and XCM1B at the foot of the cell. The Cm1 switches
  stand in the 9.4 um gap between them.
- The feedback block (x = 282 to 337 um) is right of the Cm1 plates. FB and
  VFB reach it on the top two tracks of its channel, which run on over the
  upper Cm1 plate to the end of the main channel.

The main channel holds these tracks, 0.4 um wide unless marked:

.. list-table::
   :header-rows: 1

   * - Half
     - Tracks, bottom to top
   * - Lower
     - VDD, IBIAS, VBP, VBN, D11, X (2 um), Y (2 um), V2 (2 um), VSS, A1,
       A2, VSS, D2 (2 um), V1 (2 um), VSS, VOUT (2 um)
   * - Upper
     - VOUT (2 um), VSS, D2 (2 um), V1 (2 um), VSS, A1, A2, VSS, V2 (2 um),
       Y (2 um), D11, VBN, VBP, TAIL, VDD, VIN, FB, VDD

Supplies
~~~~~~~~

- Each ring's metal1 rail is about 4 um wide and carries via arrays up to metal4
  over its whole length. The main VDD and VSS straps run on metal2, metal3
  and metal4 along the outer side of each row.
- The output stage (the output mirror XM12, XM13A to XM13D, and the
  feedforward device XMFF) has its own rails, which stop at metal2. They meet
  the main strap's metal3 only through one via array, and the VDD and VSS
  pins are labelled on that array. The main straps' metal3 and metal4 run on
  over the output rails to the feedback block, with no via on the way.
- The feedback block's rings have rails of their own on the same bands. The
  RANGE decode's n-channel ring has its rail on the VDD side, so it reaches
  the VSS strap down a metal4 column at the block's right edge.
- The Cm1 switches' ring reaches VSS on metal1 through the feedback block's
  first ring, and the Cm2 switches' ring on metal1 and a metal4 column down
  to the VSS strap. Neither carries current at rest.
- The deep n-well of the FVF follower has a tap ring with contacts and metal1
  all round, tied to the main VDD strap by via arrays and a 1 um metal4
  strap.
- Cy and C2 have their bottom plates joined to the VSS strap on metal3 over
  their whole width.
- The lower VDD track serves only the drain of XM8. It is tied at
  x = -4 um, where the metal4 column from the VDD strap reaches down through
  the channel to it. Computed as in section "Compensation paths", the feed
  from the strap to XM8's drain is about 47 Ohm: 115 um of the track
  (36 Ohm), single via2 and via3 cuts at the tie (6.8 Ohm) and the 0.6 um
  column (4.6 Ohm). At rest XM8's gate sits at V2, well under threshold, so
  the track carries no static current.

Pairs and shields
~~~~~~~~~~~~~~~~~

The two sides of each pair (VIN and FB, A1 and A2, D2 and V1) sit on
adjacent tracks of the same width, in the same order in both halves, between
two shield tracks of one supply. A stub that crosses one side of a pair then
crosses the other, and each side has the same neighbours. The A1 and A2
joins sit left of the rows, side by side between two VSS columns. The VDD
column at x = -4 um runs down between them on metal4 and overlaps the edge
of the A2 join, so there the two sides see different neighbours. VIN runs
as far as FB. In the arrays below, the units of the right half mirror the
order of their terminals, so every stub of one side has the same neighbours
as its twin.

Feedback
~~~~~~~~

The buffer has eight ports. The pair's feedback gate is the inner net FB,
which the feedback block drives from VFB (RANGE = 0) or from the divider's
tap (RANGE = 1), and VFB is the sense input, tied to VOUT at the level
above. VFB stays a port so that the loop testbench can break the loop
between VOUT and VFB outside the cell.

The FB track runs from the pair's gates to 4 um short of the upper Cm1
plate. The VOUT pin is labelled on the plates' bottom-plate bar, and the VFB
pin on a short piece of metal2 right beside it, just past the end of the FB
track.
The level above joins the two pins there with no wire of its own, so the
feedback is taken at the Cm1 plate, and all of VFB's wiring (to the top of
the divider, the tap capacitor's bottom plate and XSD) is in the extraction.
FB and VFB rise on metal3 beside the pins and run over the upper Cm1 plate
on the top two tracks of the feedback block's channel. They join their
tracks in the block's lower half left of the block.

Feedback block
~~~~~~~~~~~~~~

The block has its own channel between two rows:

- Below the channel, one ring holds the foot switch XSF (four single
  fingers) and the select switches XST and XSD, side by side with mirrored
  terminals. The next ring holds the divider, and the tap capacitor XCT sits
  right of it. Their stubs land on the channel's lower half.
- Above the channel, the RANGE decode's p-channel and n-channel devices
  have a ring each, on the upper row's outer edge and VDD strap. Their stubs
  land on the channel's upper half.
- NARROW and WIDE, which have tracks in both halves, join on metal3 columns
  just left of the block. These columns go on down to two metal2 wires that
  cross the Cm1 switches just above their gates, run left under the Cm1
  plates' bar to the end of the main channel and drop to two more wires over
  the Cm2 switches.

.. list-table::
   :header-rows: 1

   * - Half
     - Tracks, bottom to top, 0.4 um wide unless marked
   * - Lower
     - VREFL (1 um), FOOT, TAP, VFB, FB, NARROW, WIDE
   * - Upper
     - NARROW, WIDE, RANGE, RANGE_N, PN, PW, FB, VFB

The divider is six strips of one 1.41 x 40 um unit each, side by side in one
guard ring, in the order dummy, XRT1, XRB1, XRB2, XRT2, dummy. The two
halves interleave about the middle (A B B A), every strip has the same
orientation, and each active strip has a strip on either side. Each half
carries its current up one strip and down the other. The ends that face the
channel carry VFB, the tap (XRB1 and XRT2) and FOOT, and the far ends join
in pairs, XRB1 with XRB2 on metal1 and XRT1 with XRT2 on metal2 across them.
The dummies have both ends tied to the ring at VSS, so LVS drops them.

Plate switches
~~~~~~~~~~~~~~

The Cm1 switch XSC1 (24 fingers) and its hold switch XHC1 stand in one ring
in the gap between the Cm1 plates. The drains of XSC1 join on a metal2 bar
along the top of the fingers and its sources on one along the bottom. Each
bar has via arrays up to metal5, and the upper bar lies under the metal5 of
XCM1A, which is V1, and the lower bar under the metal5 of XCM1B, which is P1.
The Cm2 switch XSC2 (12 fingers) and its hold switch XHC2 are drawn the same
way on the second Cm2 plate, with V1 brought down to the upper bar on a 2 um
metal5 strap of its own from the upper V1 track. The hold switches' sources
run down to the ring at VSS.

Devices
~~~~~~~

Every device is drawn as units of the schematic's finger width and length,
and LVS merges parallel units back into the schematic's device.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - XM1, XM2 (input pair)
     - eight units of two fingers in the order ABBABAAB (common centroid),
       one dummy finger at each end
   * - XM3, XM4 (fold mirror)
     - 14 single-finger units in the order ABBAABBAABBAAB, one dummy at each
       end, the cascodes XM3C and XM4C at the two ends
   * - XM7A, XM7B (fold sources)
     - 20 single-finger units in the order ABBAABABBBAAABABBAAB (common
       centroid), one dummy at each end
   * - XM12, XM13A to XM13D (output mirror)
     - 20 single-finger units, the four of XM12 in the middle
   * - XM8, XM5, XM11 (V2 catch, stage 2 input, stage 3 input)
     - one ring, left to right: XM8 in one finger, XM5 in 10 and XM11 in 4.
       XM8's drain lands on the lower VDD track
   * - XMFF (feedforward)
     - one unit of 40 fingers, with its own ring and rails
   * - XM9 (FVF follower)
     - its own p-well over deep n-well, ring and body at X
   * - XSC1 and XHC1, XSC2 and XHC2 (plate and hold switches)
     - 24 and 12 single fingers, the hold switch last, in one ring each
   * - XRT1, XRT2, XRB1, XRB2 (divider)
     - six strips in the order dummy, XRT1, XRB1, XRB2, XRT2, dummy
   * - XSF, XST, XSD (foot and select switches)
     - one ring: XSF in four single fingers, then XST and XSD with mirrored
       terminals
   * - XMPI, XMPN1, XMPN2, XMPW1, XMPW2 and XMNI, XMNN1, XMNN2, XMNW1,
       XMNW2 (RANGE decode)
     - one unit each, one ring for the p-channel devices and one for the
       n-channel devices
   * - all others
     - one unit each

A dummy has its gate, drain and source on its ring's net, so LVS drops it as
a shorted dummy. The fold mirror's 14 units cannot share one centroid, so the
two sides' centroids differ by one seventh of a unit. Below 0.26 um the
kit's generator alternates the gate contacts of a multi-finger device
between its ends, so the 0.25 um output mirror and every 0.15 um device are
drawn in single fingers.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - w = l (um)
     - Top plate (metal4)
     - Bottom plate (metal3)
     - Place
   * - XCM1A
     - 27.2
     - V1, from metal5
     - VOUT, on the bar down the plates' left side
     - upper Cm1 plate, right of the rows
   * - XCM1B
     - 27.2
     - P1, from metal5
     - VOUT, on the same bar
     - lower Cm1 plate, at the foot of the cell
   * - XCM2A
     - 11.2
     - V1, from metal5
     - X, rises on metal3
     - pocket
   * - XCM2B
     - 11.2
     - P2, from metal5
     - X, joined to XCM2A's on metal3
     - pocket, under the Cm2 switches
   * - XCY
     - 15
     - Y, rises on metal4
     - VSS strap
     - pocket
   * - XC2
     - 11.2
     - V2, rises on metal4
     - VSS strap
     - pocket
   * - XCT
     - 9.5
     - TAP, rises on metal4
     - VFB, rises on metal3
     - feedback block, right of the divider

Labels and extracted names
--------------------------

The ports (VIN, VFB, VOUT, VREFL, RANGE, IBIAS, VDD, VSS, in the order of the
subcircuit) and the inner nets that benches probe (V1, V2, X, Y, A1, A2,
D2, TAIL, VBP, VBN, D11, FB, TAP) are labelled in the top cell. VREFL and
RANGE are labelled at the right-hand ends of their tracks in the feedback
block. The extracted netlist is flat and keeps the schematic's net names,
with a slash in the path written as an underscore:

.. list-table::
   :header-rows: 1

   * - Schematic, inside ``buffer``
     - Extracted netlist
   * - v1, v2, x, y, vbp, vbn, fb
     - v1, v2, x, y, vbp, vbn, fb
   * - xstage1.a1, xstage1.a2, xstage1.d2, xstage1.tail
     - xstage1_a1, xstage1_a2, xstage1_d2, xstage1_tail
   * - xstage3.d11
     - xstage3_d11
   * - xfeedback.tap
     - xfeedback_tap

A bench that probes ``v(xbuffer.v1)`` reads the same node on either netlist.
Devices are renumbered, so a device's operating point (``@m...[vdsat]``)
exists only on the schematic. With resistance extracted, the other pieces of
a net are named ``NET__...``.

Results
-------

``signoff run signoff/buffer.toml`` in the clean-clone CI run at commit
2c63198 passed every check:

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC, KLayout and Magic decks
     - no violation
   * - LVS
     - match, 8 ports
   * - Area of the cell
     - 29,397 um2 (344.0 x 85.5 um)
   * - Extracted wiring capacitance
     - 2,145 fF (on the working tree after 6a4d0e4, before the plate
       switches were widened)
   * - Open-loop DC gain at 0.3 V, tt / ss_hot / ff_cold
     - 112.6 / 109.5 / 114.3 dB (at least 75 dB)
   * - Planted fault (upper via of each track join left out)
     - caught by LVS

The figures below, up to the resistance record, come from runs on the
working tree after commit 6a4d0e4, whose plate switches were still 100 and
50 um wide (now 120 and 60 um) and whose decode still carried two estimated
wire loads; the CI run's loop figures on the present drawing are in the
README. The planted Cm1 fault now leaves out the always-connected plate
XCM1A, in the schematic and the layout alike. On a patched copy of that tree the
layout still matched, and the loop bench gave 24.2 deg of phase margin at
ff_cold, 30 pF, code 128 (28.8 MHz and 65.5 deg without the fault, UGF
50.4 MHz with it), while the model bench at tt gave a rising-edge error of
65.2 % (-0.8 % without it).

Loop on the extracted buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/rouse_ladder.toml loop`` at tt, ff_cold and ss_hot,
codes 0 and 128, 10 and 30 pF, in both ranges (capacitance-only extraction,
same copy). The loop crosses 0 dB once in every run.

.. list-table::
   :header-rows: 1

   * - Corner
     - RANGE
     - Phase margin (deg), 10 pF, codes 0 / 128
     - 30 pF, codes 0 / 128
     - UGF (MHz), over loads and codes
   * - tt
     - 0
     - 76.9 / 77.1
     - 69.1 / 69.0
     - 20.7 to 22.2
   * - tt
     - 1
     - 78.6 / 78.5
     - 71.0 / 70.3
     - 19.8 to 22.2
   * - ff_cold
     - 0
     - 74.9 / 75.1
     - 65.4 / 65.5
     - 27.1 to 28.8
   * - ff_cold
     - 1
     - 76.0 / 75.9
     - 66.8 / 66.3
     - 25.7 to 28.5
   * - ss_hot
     - 0
     - 78.3 / 78.4
     - 71.5 / 71.2
     - 16.0 to 17.5
   * - ss_hot
     - 1
     - 80.4 / 80.3
     - 73.9 / 73.1
     - 15.4 to 17.6

At the same corner, code and load, the UGF at RANGE = 1 lies within 0.95 to
1.01 times that at RANGE = 0, lowest at code 0.

Tap of the divider
~~~~~~~~~~~~~~~~~~

The response from VFB to FB at RANGE = 1 was read in the loop testbench's AC
run (a scratch copy of the deck, 20 pF), on the extraction and on the
schematic. The drawn FB and TAP wiring adds about 77 fF to the tap's own
0.12 pF. The FB track alone carries 71 fF of wiring, mostly to VDD, VIN and
VSS along the main channel, because FB now runs all the way from the pair to
the feedback block. With the schematic's 8 x 8 um capacitor the extracted
tap drooped to 0.444 at 300 MHz (-11 %) at tt, against a rise to 0.530 on
the schematic, and a 10 x 10 um capacitor rose 12.9 % at ss_hot. XCT is
9.5 x 9.5 um (0.19 pF) in the schematic and the layout:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - DC
     - 100 MHz
     - 300 MHz
     - Largest up to 300 MHz
   * - tt, 0 / 128
     - 0.500 / 0.499
     - 0.523 / 0.522
     - 0.524 / 0.522
     - 0.525 / 0.524 (+5 %)
   * - ss_hot, 0 / 128
     - 0.500 / 0.499
     - 0.539 / 0.537
     - 0.539 / 0.537
     - 0.541 / 0.539 (+8 %)
   * - ff_cold, 0 / 128
     - 0.500 / 0.499
     - 0.510 / 0.509
     - 0.507 / 0.505
     - 0.512 / 0.511 (+2 %)

The response never falls more than 0.05 % below its DC value. The schematic
alone, with no wiring at the tap, now rises by 19 to 25 % at 300 MHz (tt,
ss_hot, ff_cold, code 128), so its phase at 30 MHz leads by 4 to 6 deg.

Resistance record
~~~~~~~~~~~~~~~~~

``make resistance`` runs, outside CI, a copy of the DAC's configuration
with ``parasitics = "rc"`` on the buffer, so the wiring's resistance is in
every figure. It runs the loop bench at every corner, codes 0, 128 and 255,
10 and 30 pF and both ranges, the settling bench at ss_hot, ff_hot and
ff_cold in both ranges, and the supply drop at every corner. The whole
target was not run on the present drawing. The figures below come from the
same copy of the configuration, on the working tree after commit 6a4d0e4
(the copy of section "Results"), with the target's loop bench at ff_cold and
ss_hot, codes 0 and 255, 10 and 30 pF, in both ranges, and its supply drop
bench at tt. The ladder is schematic, and every figure was met.

Phase margin over codes 0 and 255 (deg):

.. list-table::
   :header-rows: 1

   * - Corner
     - RANGE
     - 10 pF
     - 30 pF
   * - ff_cold
     - 0
     - 74.5 / 75.2
     - 64.9 / 66.1
   * - ff_cold
     - 1
     - 75.5 / 75.8
     - 66.2 / 67.0
   * - ss_hot
     - 0
     - 78.0 / 78.4
     - 71.2 / 71.4
   * - ss_hot
     - 1
     - 80.0 / 80.1
     - 73.5 / 73.2

The loop crosses 0 dB once everywhere, at 15.2 to 27.7 MHz, and the FVF
peaks by 1.50 to 2.40 dB. On the drawing before the second range the same
points at RANGE = 0 gave 65.9 to 79.0 deg (``make resistance`` at commit
121a91e).

Static drop from each supply pin to the farthest piece of its net, whole
DAC as a follower into 20 pF at tt (the farthest pieces are device
terminals, so the figure is the drop to a device source):

.. list-table::
   :header-rows: 1

   * - Code
     - VDD drop (mV)
     - VSS rise (mV)
     - Supply current (mA)
   * - 0
     - 1.60
     - 2.51
     - 0.86
   * - 128
     - 1.82
     - 2.51
     - 0.93
   * - 255
     - 1.91
     - 2.51
     - 0.95

The run at commit 121a91e, on the drawing before the second range, gave
1.61 / 1.82 / 1.91 mV and 2.51 to 2.52 mV at tt, and at most 2.00 and
2.60 mV over the five corners. The farthest VDD piece is the source of a
finger of the output mirror, and the farthest VSS piece the source of the
VBN diode. Most of each figure lies inside the device, through the kit's
diffusion contacts, and the metal adds about 0.6 mV. The drop budget took
three attempts:

.. list-table::
   :header-rows: 1

   * - Layout
     - Worst VDD drop
     - Run
   * - commit 8066d5d, output mirror in 3 um fingers
     - 5.57 mV, ff_hot, code 255
     - an operating point of our own on the resistance extraction
   * - commit 538a546, the same fingers, more devices on the rails
     - 5.53 mV, ff_hot, code 255
     - ``make resistance`` at 538a546
   * - commit 121a91e, output mirror in 4.5 um fingers
     - 2.00 mV, ff_hot, code 255
     - ``make resistance`` at 121a91e

With 3 um fingers each finger carried about 35 uA through too few source
contacts, which Magic's tech file gives 585 Ohm each. The wider fingers
carry the same current through more contacts.

Compensation paths
~~~~~~~~~~~~~~~~~~

The resistance of each path is computed from the drawn widths and lengths
with the sheet and via resistances of Magic's tech file (metal2 125,
metal3 and metal4 47, metal5 29 mOhm/sq, via1 4.5, via2 and via3 3.41 Ohm,
via4 0.38 Ohm a cut). The tracks, metal3 straps, joins, towers and metal5
strap of each net are solved as one resistor network, so a parallel track or
strap carries its share. The positions are those that ``layout/buffer.tcl``
computes at commit 538a546, read from a run of the script, and the cut
counts are read from its GDS. Commit 121a91e widened only the output
mirror's fingers, inside the upper row's height, and the second range left
the rows and the main channel as they were, so those paths were not computed
again. The parts that the second range added (the switches' bars and via
arrays, the metal5 down to them, the Cm2 plates' join and the Cm1 plates'
bar) are computed from the working tree after commit 6a4d0e4 and added on.
Each path runs from the net's track where the named device lands to the
plate or to the switches' terminals:

.. list-table::
   :header-rows: 1

   * - Path
     - From
     - Resistance (Ohm)
   * - V1 to XCM1A
     - XM4C at stage 1's output, through the V1 joins, towers and the
       metal5 strap
     - 2.7
   * - V1 to the Cm1 switches
     - the same, then the plate's metal5, 12 via4, 47 via3 and 47 via2 cuts
       and one via1 a finger
     - 3.2
   * - Cm1 switches to XCM1B (P1)
     - the sources' bar, 21 via1, 50 via2 and 50 via3 cuts and 12 via4 cuts
       up to the plate's metal5
     - 0.4
   * - V1 to XCM2A
     - the same as to XCM1A, then down a 2 um metal5 strap
     - 2.8
   * - V1 to the Cm2 switches
     - the same as to XCM1A, then down a 2 um metal5 strap of 29 um and
       the bar's via arrays
     - 4.0
   * - Cm2 switches to XCM2B (P2)
     - the sources' bar, 11 via1, 25 via2 and 25 via3 cuts and 6 via4 cuts
     - 0.8
   * - VOUT to XCM1A, XCM1B
     - XM13, nearest to farthest unit (XMFF through the VOUT joins: 5.1 to
       XCM1A), then 13 um of the 2.2 um metal3 bar down to XCM1B
     - 1.3 to 3.1 (XCM1A), 1.6 to 3.4 (XCM1B)
   * - X to XCM2A, XCM2B
     - XM10 on metal2 and metal3 (XM9: 2.7), then across XCM2A's bottom plate
       and a 6 x 2 um metal3 join to XCM2B
     - 2.4 (XCM2A), 2.6 (XCM2B)
   * - Y to Cy
     - XM7 through the Y joins, which stand over Cy (XM9: 2.4)
     - 1.6
   * - V2 to C2
     - XM6 through the V2 joins (XM5: 4.0, XM8: 4.1)
     - 3.9
   * - VREFL to XSF
     - the 1 um VREFL track and four single-via stubs in parallel
     - 3.5

Every compensation path is within the budget of 10 Ohm, on either side of a
switch. The divider's current, at most 21 uA, drops 74 uV across the VREFL
feed, a gain error of 0.01 % that the endpoint fit takes out. V2's current
runs on metal2 alone for the 39 um from the V2 joins to C2 (section
"Floorplan"). With its metal3 carried on to C2, the same network gives
2.3 Ohm.

Each device reaches its track through one stub, whose via columns and
metal3 or metal4 add about 5 Ohm. The resistance extraction of the layout
at commit 8066d5d put a further 30 to 45 Ohm inside each NMOS drain, about
70 Ohm inside the 4 um PMOS drains and about 400 Ohm in the poly of each
gate, between the device's terminal and its first metal. On the present
drawing the same extraction puts 95 to 350 Ohm between each plate switch
finger's terminal and the metal of its bar, so from the switches' terminals
to the plates' terminals it gives 5.0 Ohm for P1 and 9.9 Ohm for P2, almost
all of it inside the fingers.

Coupling of the pairs
~~~~~~~~~~~~~~~~~~~~~

Coupling capacitance from the capacitance extraction of the sign-off run of
section "Results", summed over the extracted capacitors between each two
nets. Every other net with more than 0.05 fF to either side is listed. A net
of the other pair is compared with its mirror image (VIN to A1 against FB to
A2), and the difference is taken against the larger side. The rows of A1
and A2 and of D2 and V1 that the second range did not touch are those of the
extraction at commit 538a546 to within 0.01 fF.

.. list-table::
   :header-rows: 1

   * - Pair
     - Other net
     - First side (fF)
     - Second side (fF)
     - Difference
   * - VIN / FB
     - TAIL
     - 4.47
     - 4.24
     - 5 %
   * - VIN / FB
     - VSS
     - 3.34
     - 7.17
     - 53 % (3.83 fF)
   * - VIN / FB
     - VDD
     - 19.19
     - 19.12
     - under 1 %
   * - VIN / FB
     - VBP, D11, V2, Y
     - 1.44, 1.46, 0.07, 0.07
     - 1.45, 1.46, 0.07, 0.07
     - under 1 %
   * - VIN / FB
     - VOUT
     - 0.98
     - 1.16
     - 15 % (0.18 fF)
   * - VIN / FB
     - V1 / D2 and D2 / V1 (mirrors)
     - 0.65, 0.64
     - 0.64, 0.78
     - 2 %, 18 % (0.14 fF)
   * - VIN / FB
     - A1 / A2 (own drain)
     - 5.67
     - 5.40
     - 5 %
   * - VIN / FB
     - A2 / A1 (other drain)
     - 0.29
     - 0.19
     - 34 % (0.10 fF)
   * - VIN / FB
     - VFB, NARROW, WIDE, TAP, VREFL
     - none
     - 7.27, 3.12, 1.78, 1.68, 0.15
     - no counterpart
   * - A1 / A2
     - TAIL
     - 8.12
     - 8.12
     - 0 %
   * - A1 / A2
     - VSS
     - 30.37
     - 29.27
     - 4 %
   * - A1 / A2
     - VDD
     - 5.35
     - 6.24
     - 14 % (0.89 fF)
   * - A1 / A2
     - VBN
     - 1.33
     - 1.63
     - 18 % (0.30 fF)
   * - A1 / A2
     - D2 and V1 together
     - 28.46
     - 29.26
     - 3 %
   * - A1 / A2
     - VBP
     - 0.72
     - 0.63
     - 11 % (0.08 fF)
   * - A1 / A2
     - D11
     - 0.78
     - 0.79
     - 1 %
   * - D2 / V1
     - VBP
     - 19.57
     - 18.71
     - 4 %
   * - D2 / V1
     - VDD
     - 19.95
     - 19.42
     - 3 %
   * - D2 / V1
     - VIN, FB
     - 0.64, 0.64
     - 0.65, 0.78
     - 2 %, 18 % (0.14 fF)
   * - D2 / V1
     - VBN
     - 3.81
     - 2.57
     - 32 % (1.24 fF)
   * - D2 / V1
     - D11
     - 3.12
     - 1.00
     - 68 % (2.12 fF)
   * - D2 / V1
     - VSS, VOUT, P1, X, P2, V2, NARROW, Y, WIDE
     - 57.08, none, none, none, none, none, none, none, none
     - 117.85, 91.75, 34.88, 13.23, 16.70, 9.01, 7.63, 5.30, 0.83
     - no counterpart

A1 and A2 each meet D2 and V1 through their cascode, XM3C (A2 to D2) and
XM4C (A1 to V1), so the two are compared together. Three couplings of the
fold nodes differ by more than 10 %:

- VDD, by 0.89 fF. The VDD column at x = -4 um reaches down through the
  channel to the lower VDD track. It overlaps the A2 join's metal3 by
  0.45 um over 19.5 um, about 0.74 fF at the tech file's 84 aF/um2 of
  metal4 over metal3, and passes 0.35 um clear of the A1 join.
- VBN, by 0.30 fF. Its join at x = 20.8 um runs 0.6 um beside the A2 stub
  of XM3C. A scratch copy of the script with the VBN and VBP joins
  exchanged moves the difference to VBP (0.57 against 0.89 fF) and leaves
  VBN within 6 %.
- VBP, by 0.08 fF.

D2 and V1 pair up only at the fold sources and the cascodes. Elsewhere V1
carries the plates, their switches, stage 2 and the feedforward gate and D2
the mirror's gates, so their couplings to VOUT, P1, X, P2, Y, V2, VSS and
NARROW have no counterpart. The mirror's 14 gate stubs give D2 the larger
share of VBN. The D11 join (x = 15.5 um) crosses both D2 tracks, while the
V1 tracks begin right of x = 66 um.

VIN and FB run side by side as far as the Cm1 plate. From there FB goes on
alone, over the upper plate and into the feedback block, so it meets VFB,
the decode's outputs and the tap there and has 3.8 fF more to VSS, through
the substrate under that wiring. At RANGE = 0 FB is tied to VFB through XSD,
and at RANGE = 1 its capacitance is part of the tap, which XCT balances
(section "Tap of the divider").

Caveats
-------

- LVS does not check the deep n-well's tap. On a copy with the tap ring's
  contacts, metal1 and strap to VDD taken out, the deep n-well floats and
  LVS still matches, so the ring is checked only by reading the script.
- Magic extracts the metal3 to metal4 capacitance between the plates of a
  MIM beside the MIM device itself, and the metal5 over a plate adds more.
  In the present extraction this comes to 91.8 fF between V1 and VOUT,
  70.5 fF between P1 and VOUT, 13.2 fF on each Cm2 plate and 12.3 fF
  between TAP and VFB. Every extracted run sees the plates a few percent
  larger than drawn. This duplicate flatters the phase margin, and
  ``make mim-overlap`` quotes the margins without it (not run on the
  present drawing). At the tap it stands for about 7 % of XCT, so without
  it the response of section "Tap of the divider" would lie about 1.5 %
  lower. It would still be flat or rising at tt and ss_hot, and about 1 %
  under its DC value at ff_cold.
- The feedback block's schematic carries two estimated wire loads, which a
  drawn cell's LVS refuses. The results above come from a copy without
  them.
- The path resistances above are computed from the drawn geometry, and the
  resistance record comes from runs outside CI. The sign-off extracts
  capacitance only.
- The headroom bench reads device operating points by their schematic
  names, which the extraction does not have, so its rows do not run on the
  drawn buffer.
