Buffer layout
=============

The whole buffer core is one drawn cell: bias, stage 1, stage 2 with C2, the
FVF with Cy, stage 3, the two plates of Cm1 and Cm2. The ladder stays
schematic. ``layout/buffer.tcl`` draws it in Magic from the kit's device
generators and writes ``build/layout/buffer.gds`` (``make layout``). It places
the devices and draws its own straight wires.

The layout is drawn to the resistance budgets of the architecture (section
"The drawn core, as built and as it must be"), since the sign-off extracts
capacitance only. The figures below show how far each budget is met.

.. figure:: buffer_layout.png

   The drawn buffer, 283.8 x 85.5 um. Made by ``make layout-plot`` from
   ``layout/buffer.tcl`` at commit 121a91e.

Floorplan
---------

We put the devices in two rows that face a routing channel:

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
- Cy, C2 and Cm2 sit in the pocket right of the lower row, under their
  tracks. The two Cm1 plates are stacked right of the rows, at the end of the
  VOUT and VFB tracks.

The channel holds these tracks, 0.4 um wide unless marked:

.. list-table::
   :header-rows: 1

   * - Half
     - Tracks, bottom to top
   * - Lower
     - VDD, IBIAS, VBP, VBN, D11, X (2 um), Y (2 um), V2 (2 um), VSS, A1,
       A2, VSS, D2 (2 um), V1 (2 um), VSS, VOUT (2 um)
   * - Upper
     - VOUT (2 um), VSS, D2 (2 um), V1 (2 um), VSS, A1, A2, VSS, V2 (2 um),
       Y (2 um), D11, VBN, VBP, TAIL, VDD, VIN, VFB, VDD

Supplies
~~~~~~~~

- Each ring's metal1 rail is about 4 um wide and carries via arrays up to metal4
  over its whole length. The main VDD and VSS straps run on metal2, metal3
  and metal4 along the outer side of each row.
- The output stage (the output mirror XM12, XM13A to XM13D, and the
  feedforward device XMFF) has its own rails, which stop at metal2. They meet
  the main strap's metal3 only through one via array, and the VDD and VSS
  pins are labelled on that array.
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

The two sides of each pair (VIN and VFB, A1 and A2, D2 and V1) sit on
adjacent tracks of the same width, in the same order in both halves, between
two shield tracks of one supply. A stub that crosses one side of a pair then
crosses the other, and each side has the same neighbours. The A1 and A2
joins sit left of the rows, side by side between two VSS columns. The VDD
column at x = -4 um runs down between them on metal4 and overlaps the edge
of the A2 join, so there the two sides see different neighbours. VIN runs
as far as VFB. In the arrays below, the units of the right half mirror the
order of their terminals, so every stub of one side has the same neighbours
as its twin.

Feedback
~~~~~~~~

The buffer keeps its six ports, because the loop testbench breaks the loop
between VOUT and VFB outside the cell. The VFB track runs from the pair's
gates to the left edge of the upper Cm1 plate. The VOUT pin is labelled on
that plate's bottom-plate bar, right beside the end of the VFB track, where
the VFB pin is. The level above joins the two pins there with no wire of its
own, so the feedback is taken at the Cm1 plate and appears in the
extraction.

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
   * - all others
     - one unit each

A dummy has its gate, drain and source on its ring's net, so LVS drops it as
a shorted dummy. The fold mirror's 14 units cannot share one centroid, so the
two sides' centroids differ by one seventh of a unit. Below 0.26 um the
kit's generator alternates the gate contacts of a multi-finger device
between its ends, so the 0.25 um output mirror is drawn in single fingers.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - w = l (um)
     - Top plate (metal4)
     - Bottom plate (metal3)
     - Place
   * - XCM1A, XCM1B
     - 27.2
     - V1, from metal5
     - VOUT, joined on metal3
     - stacked right of the rows
   * - XCM2
     - 15.7
     - V1, from metal5
     - X, rises on metal3
     - pocket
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

Labels and extracted names
--------------------------

The ports (VIN, VFB, VOUT, IBIAS, VDD, VSS) and the inner nets that benches
probe (V1, V2, X, Y, A1, A2, D2, TAIL, VBP, VBN, D11) are labelled in the top
cell. The extracted netlist is flat and keeps the schematic's net names, with
a slash in the path written as an underscore:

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
exists only on the schematic. With resistance extracted, the other pieces of
a net are named ``NET__...``.

Results
-------

``signoff run signoff/buffer.toml`` at commit 121a91e passed every check:

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC, KLayout and Magic decks
     - no violation
   * - LVS
     - match, 33 devices and 6 ports
   * - Area of the cell
     - 24,252 um2
   * - Extracted wiring capacitance
     - 1,870 fF
   * - Open-loop DC gain at 0.3 V, tt / ss_hot / ff_cold
     - 112.4 / 109.3 / 114.2 dB (at least 75 dB)
   * - Planted fault (upper via of each track join left out)
     - caught by LVS

The planted Cm1 fault (one Cm1 plate left out, in the schematic and the
layout alike) was caught by ``phase_margin`` and ``model_up`` in ``signoff
run signoff/rouse_ladder.toml`` on the circuit and layout of commit
121a91e. On the layout of commit 8066d5d a patched copy gave 18.7 deg of
phase margin at ff_cold, 30 pF, code 128.

Resistance record
~~~~~~~~~~~~~~~~~

``make resistance`` runs, outside CI, a copy of the DAC's configuration
with ``parasitics = "rc"`` on the buffer, so the wiring's resistance is in
every figure. The figures below come from its run at commit 121a91e on
2026-12-25 (``build/rc/summary.txt``, 102 figures, every one met). The
ladder is schematic.

Phase margin over codes 0, 128 and 255 (deg):

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 pF
     - 30 pF
   * - tt
     - 77.1 / 77.3 / 77.7
     - 69.5 / 69.4 / 70.2
   * - ss_hot
     - 78.4 / 78.7 / 79.0
     - 71.9 / 71.7 / 72.3
   * - ss_cold
     - 78.1 / 78.4 / 78.9
     - 70.8 / 71.2 / 72.1
   * - ff_cold
     - 75.0 / 75.2 / 75.8
     - 65.9 / 66.0 / 67.0
   * - ff_hot
     - 75.9 / 75.9 / 76.3
     - 67.9 / 67.3 / 68.0

FVF peaking over the same codes (dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 pF
     - 30 pF
   * - tt
     - 2.03 / 2.24 / 2.06
     - 2.04 / 2.26 / 2.27
   * - ss_hot
     - 1.79 / 2.20 / 2.02
     - 1.98 / 2.22 / 2.23
   * - ss_cold
     - 2.21 / 2.23 / 2.24
     - 2.23 / 2.25 / 2.26
   * - ff_cold
     - 2.10 / 2.31 / 2.31
     - 2.31 / 2.52 / 2.34
   * - ff_hot
     - 1.88 / 2.11 / 2.12
     - 1.90 / 2.31 / 2.14

The loop crosses 0 dB once everywhere. Its unity-gain frequency is 15.8 to
28.3 MHz over these loads and codes, lowest at ss_hot, 10 pF, code 0 (the
15 MHz row holds it at 20 pF and code 128, which this record does not run).

Settling to 1 LSB:

.. list-table::
   :header-rows: 1

   * - Corner, load
     - Rising (ns)
     - Falling (ns)
     - Overshoot (LSB)
   * - ss_hot, 10 pF
     - 60.7
     - 60.3
     - 0.0
   * - ss_hot, 30 pF
     - 57.4
     - 47.3
     - 10.4
   * - ff_hot, 10 pF
     - 42.7
     - 41.9
     - 0.0
   * - ff_hot, 30 pF
     - 39.6
     - 53.0
     - 25.5
   * - ff_cold, 10 pF
     - 37.0
     - 35.1
     - 0.0
   * - ff_cold, 30 pF
     - 34.7
     - 47.6
     - 27.2

Static drop from each supply pin to the farthest piece of its net, whole
DAC as a follower into 20 pF (the farthest pieces are device terminals, so
the figure is the drop to a device source):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD drop, codes 0 / 128 / 255 (mV)
     - VSS rise (mV)
     - Supply current (mA)
   * - tt
     - 1.61 / 1.82 / 1.91
     - 2.51 to 2.52
     - 0.86 to 0.95
   * - ss_hot
     - 1.59 / 1.81 / 1.89
     - 2.47
     - 0.85 to 0.95
   * - ss_cold
     - 1.53 / 1.71 / 1.81
     - 2.40
     - 0.83 to 0.91
   * - ff_cold
     - 1.63 / 1.83 / 1.93
     - 2.55 to 2.56
     - 0.87 to 0.95
   * - ff_hot
     - 1.67 / 1.90 / 2.00
     - 2.60
     - 0.88 to 0.99

The farthest VDD piece is the source of a finger of the output mirror, and
the farthest VSS piece the source of the VBN diode. Most of each figure
lies inside the device, through the kit's diffusion contacts, and the metal
adds about 0.6 mV. The drop budget took three attempts:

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
metal3 and metal4 47, metal5 29 mOhm/sq, via2 and via3 3.41 Ohm, via4
0.38 Ohm a cut). The tracks, metal3 straps, joins, towers and metal5 strap
of each net are solved as one resistor network, so a parallel track or strap
carries its share. The positions are those that ``layout/buffer.tcl``
computes at commit 538a546, read from a run of the script, and the cut
counts are read from its GDS. Commit 121a91e widened only the output
mirror's fingers, inside the upper row's height, and the table was not computed again.
Each path runs from the net's track where the named device lands to the
plate:

.. list-table::
   :header-rows: 1

   * - Path
     - From
     - Resistance (Ohm)
   * - V1 to the Cm1 plates
     - XM4C at stage 1's output, through the V1 joins, towers and the
       metal5 strap
     - 2.7
   * - V1 to Cm2
     - the same, then down a 2 um metal5 strap
     - 2.8
   * - VOUT to Cm1
     - XM13, nearest to farthest unit (XMFF through the VOUT joins: 5.1)
     - 1.3 to 3.1
   * - X to Cm2
     - XM10 on metal2 and metal3 (XM9: 2.7)
     - 2.4
   * - Y to Cy
     - XM7 through the Y joins, which stand over Cy (XM9: 2.4)
     - 1.6
   * - V2 to C2
     - XM6 through the V2 joins (XM5: 4.0, XM8: 4.1)
     - 3.9

Every path is within the budget of 10 Ohm. V2's current runs on metal2
alone for the 39 um from the V2 joins to C2 (section "Floorplan"). With its
metal3 carried on to C2, the same network gives 2.3 Ohm.

Each device reaches its track through one stub, whose via columns and
metal3 or metal4 add about 5 Ohm. The resistance extraction of the layout
at commit 8066d5d put a further 30 to 45 Ohm inside each NMOS drain, about
70 Ohm inside the 4 um PMOS drains and about 400 Ohm in the poly of each
gate, between the device's terminal and its first metal.

Coupling of the pairs
~~~~~~~~~~~~~~~~~~~~~

Coupling capacitance from the capacitance extraction at commit 538a546
(``signoff extract signoff/buffer.toml buffer``; the same pass over the
extraction at commit 121a91e gives the same table), summed over the extracted
capacitors between each two nets. Every other net with more than 0.05 fF to
either side is listed. A net of the other pair is compared with its mirror
image (VIN to A1 against VFB to A2), and the difference is taken against the
larger side.

.. list-table::
   :header-rows: 1

   * - Pair
     - Other net
     - First side (fF)
     - Second side (fF)
     - Difference
   * - VIN / VFB
     - TAIL
     - 4.47
     - 4.24
     - 5 %
   * - VIN / VFB
     - VSS
     - 3.36
     - 3.29
     - 2 %
   * - VIN / VFB
     - VDD
     - 19.31
     - 19.15
     - 1 %
   * - VIN / VFB
     - VBP, D11, VOUT, V2, Y
     - 1.44, 1.46, 1.01, 0.07, 0.07
     - 1.45, 1.46, 1.01, 0.07, 0.07
     - under 1 %
   * - VIN / VFB
     - V1 / D2 and D2 / V1 (mirrors)
     - 0.65, 0.64
     - 0.64, 0.65
     - 2 %
   * - VIN / VFB
     - A1 / A2 (own drain)
     - 5.67
     - 5.40
     - 5 %
   * - VIN / VFB
     - A2 / A1 (other drain)
     - 0.29
     - 0.19
     - 34 % (0.10 fF)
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
     - 19.43
     - 3 %
   * - D2 / V1
     - VIN, VFB
     - 0.64
     - 0.65
     - 2 %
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
     - VSS, VOUT, X, Y, V2
     - 57.08, none, none, none, none
     - 117.04, 161.16, 23.87, 4.50, 8.73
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
carries the plates, stage 2 and the feedforward gate and D2 the mirror's
gates, so their couplings to VOUT, X, Y, V2 and VSS have no counterpart. The
mirror's 14 gate stubs give D2 the larger share of VBN. The D11 join
(x = 15.5 um) crosses both D2 tracks, while the V1 tracks begin right of
x = 66 um. The VIN and VFB pair differs only toward the other side's drain,
by 0.10 fF.

Caveats
-------

- LVS does not check the deep n-well's tap. On a copy with the tap ring's
  contacts, metal1 and strap to VDD taken out, the deep n-well floats and
  LVS still matches, so the ring is checked only by reading the script.
- Magic extracts about 65 fF of metal3 to metal4 capacitance between the
  plates of a 27.2 um MIM, beside the MIM device itself, and the metal5 over
  the Cm1 plates adds more between V1 and VOUT (161 fF in all in the
  extraction at commit 538a546). Every extracted run sees Cm1 about 5 %
  larger than drawn. This duplicate flatters the phase margin, and
  ``make mim-overlap`` quotes the margins without it.
- The path resistances above are computed from the drawn geometry, and the
  resistance record comes from runs outside CI. The sign-off extracts
  capacitance only.
- The headroom bench reads device operating points by their schematic
  names, which the extraction does not have, so its rows do not run on the
  drawn buffer.
