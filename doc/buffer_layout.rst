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

   The drawn buffer, 284.9 x 84.7 um. Made by ``make layout-plot`` from
   ``layout/buffer.tcl`` at commit 8066d5d.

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
  passes. V1 joins at eleven such places under the fold sources, Y, V2 and
  VOUT twice beside their upper devices, and V1, Y, V2 and VOUT once more
  just right of the rows. The other shared nets join once.
- The compensation nets (V1, VOUT, X, Y, V2) have 2 um tracks. X, Y and V2
  also run on 1.6 um metal3 over their lower tracks, and V1 runs on a 2 um
  metal5 strap over its upper track, tied to it by via towers at every join
  and at the other free places along the track.
- Cy, C2 and Cm2 sit in the pocket right of the lower row, under their
  tracks. The two Cm1 plates are stacked right of the rows, at the end of the
  VOUT and VFB tracks.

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

Pairs and shields
~~~~~~~~~~~~~~~~~

The two sides of each pair (VIN and VFB, A1 and A2, D2 and V1) sit on
adjacent tracks of the same width, in the same order in both halves, between
two shield tracks of one supply. A stub that crosses one side of a pair then
crosses the other, and each side has the same neighbours. The A1 and A2
joins sit left of the rows, side by side between two VSS columns. VIN runs as
far as VFB. In the arrays below, the units of the right half mirror the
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
   * - XMFF (feedforward)
     - its own ring and rails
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

``signoff run signoff/buffer.toml`` at commit 8066d5d passed every check:

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC, KLayout and Magic decks
     - no violation
   * - LVS
     - match
   * - Area of the cell
     - 24,134 um2
   * - Extracted wiring capacitance
     - 1,819 fF
   * - Open-loop DC gain at 0.3 V, tt / ss_hot / ff_cold
     - 113.6 / 110.2 / 115.6 dB (at least 75 dB)
   * - Planted fault (upper via of each track join left out)
     - caught by LVS

The planted Cm1 fault, applied to a copy at the same commit, gives 18.7 deg of
phase margin at ff_cold, 30 pF, code 128 (``signoff sim
signoff/rouse_ladder.toml loop``), so ``phase_margin`` still catches it.

Loop and settling
~~~~~~~~~~~~~~~~~

The loop and settle benches of ``signoff/rouse_ladder.toml`` were run at
code 0 on the capacitance extraction, and the loop bench also on a copy of
that configuration with ``parasitics = "rc"`` on the buffer (resistance and
capacitance). The ladder is schematic in both.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - Phase margin, C / RC (deg)
     - FVF peaking, C / RC (dB)
     - UGF, C (MHz)
     - Settling up / down, C (ns)
   * - ff_cold, 10 pF
     - 73.2 / 72.8
     - 2.61 / 2.57
     - 30.3
     - 33.2 / 32.7
   * - ff_cold, 30 pF
     - 62.0 / 61.5
     - 2.64 / 2.80
     - 31.5
     - 31.4 / 67.2
   * - ff_hot, 10 pF
     - 73.8 / 73.4
     - 2.19 / 2.28
     - 22.9
     - 38.2 / 37.2
   * - ff_hot, 30 pF
     - 63.9 / 63.3
     - 2.21 / 2.31
     - 23.6
     - 35.5 / 74.6
   * - tt, 10 pF
     - not run / 75.0
     - not run / 2.48
     - not run
     - not run
   * - tt, 30 pF
     - not run / 65.7
     - not run / 2.51
     - not run
     - not run
   * - ss_hot, 10 pF
     - 76.7 / not run
     - 2.11 / not run
     - 17.7
     - 55.8 / 55.5
   * - ss_hot, 30 pF
     - 68.8 / not run
     - 2.33 / not run
     - 18.1
     - 53.2 / 75.0

The rows ask for at least 55 deg, at most 3 dB and at most 150 ns. Every
figure meets them, and the wiring's resistance costs at most 0.6 deg and
0.16 dB. Into 30 pF the falling step still undershoots by 34 to 45 LSB, as
recorded for the stretch overshoot row.

Static drop
~~~~~~~~~~~

An operating point of the whole DAC, closed as a follower, was run on the
resistance extraction at ff_cold and ff_hot, codes 0 and 255 (a scratch deck
that includes the extracted netlist of the loop run above). The supply draws
0.86 to 1.01 mA. We read every piece of VDD and VSS:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - VDD, metal (mV)
     - VDD, device source (mV)
     - VSS, metal (mV)
     - VSS, device source (mV)
   * - ff_cold, 0
     - 0.44
     - 4.25
     - 0.26
     - 2.52
   * - ff_cold, 255
     - 0.57
     - 5.41
     - 0.27
     - 2.52
   * - ff_hot, 0
     - 0.42
     - 3.97
     - 0.27
     - 2.56
   * - ff_hot, 255
     - 0.58
     - 5.57
     - 0.28
     - 2.57

The metal columns are the worst wiring piece, the device columns the worst
source terminal. The difference is the extraction's own resistance inside
each finger (Magic's tech file puts 585 Ohm on each p-diffusion contact), which
the wiring cannot change. The worst source is a 3 um finger of the output
mirror at about 35 uA, so the budget of 5 mV is met in the metal and missed
by 0.6 mV at the output mirror's sources at code 255.

Compensation paths
~~~~~~~~~~~~~~~~~~

The resistance of each path is computed from the drawn widths and lengths
with the sheet and via resistances of Magic's tech file (metal2 125,
metal3 and metal4 47, metal5 29 mOhm/sq, via2 and via3 3.41 Ohm, via4
0.38 Ohm a cut). It runs from the net's track where the nearest driving
device lands to the plate:

.. list-table::
   :header-rows: 1

   * - Path
     - From
     - Resistance (Ohm)
   * - V1 to the Cm1 plates
     - XM4C at stage 1's output, through its join, tower and the metal5 strap
     - 4.3
   * - V1 to Cm2
     - the same, then down a 2 um metal5 strap
     - 3.8
   * - VOUT to Cm1
     - XM13, nearest to farthest unit (XMFF through the VOUT joins: 4.3)
     - 1.3 to 4.6
   * - X to Cm2
     - XM10 on metal2 and metal3 (XM9: 2.6)
     - 2.3
   * - Y to Cy
     - XM10 and XM9 (XM7 through the Y joins: 2.9)
     - 2.2
   * - V2 to C2
     - XM5 (XM6 through the V2 joins: 2.7)
     - 2.4

Each device reaches its track through one stub, whose via columns and
metal3 or metal4 add about 5 Ohm. The resistance extraction puts a further
30 to 45 Ohm inside each NMOS drain, about 70 Ohm inside the 4 um PMOS
drains and about 400 Ohm in the poly of each gate, between the device's
terminal and its first metal.

Coupling of the pairs
~~~~~~~~~~~~~~~~~~~~~

Coupling capacitance from the capacitance extraction (``signoff extract
signoff/buffer.toml buffer``), every other net with more than 0.05 fF to
either side. A net of the other pair is compared with its mirror image
(VIN to A1 against VFB to A2).

.. list-table::
   :header-rows: 1

   * - Pair
     - Other net
     - First side (fF)
     - Second side (fF)
     - Difference
   * - VIN / VFB
     - TAIL
     - 4.42
     - 4.24
     - 4 %
   * - VIN / VFB
     - VSS
     - 3.43
     - 3.29
     - 4 %
   * - VIN / VFB
     - VDD
     - 19.32
     - 19.15
     - 1 %
   * - VIN / VFB
     - VBP, V1, D2, D11, VOUT, V2, Y
     - 1.45, 0.65, 0.64, 1.46, 1.01, 0.07, 0.07
     - the same
     - under 1 %
   * - VIN / VFB
     - A1 / A2 (own drain)
     - 5.67
     - 5.40
     - 5 %
   * - VIN / VFB
     - A2 / A1 (other drain)
     - 0.29
     - 0.19
     - 0.10 fF
   * - A1 / A2
     - TAIL
     - 8.12
     - 8.12
     - 0 %
   * - A1 / A2
     - VSS
     - 30.50
     - 29.46
     - 3 %
   * - A1 / A2
     - VDD
     - 4.45
     - 4.41
     - 1 %
   * - A1 / A2
     - VBN
     - 1.43
     - 1.38
     - 4 %
   * - A1 / A2
     - D2 and V1 together
     - 27.67
     - 28.48
     - 3 %
   * - A1 / A2
     - VBP
     - 0.76
     - 0.58
     - 23 % (0.18 fF)
   * - A1 / A2
     - D11
     - 0.76
     - 1.02
     - 25 % (0.26 fF)
   * - D2 / V1
     - VBP
     - 20.84
     - 19.31
     - 7 %
   * - D2 / V1
     - VDD
     - 18.73
     - 19.21
     - 3 %
   * - D2 / V1
     - VIN, VFB
     - 0.64
     - 0.65
     - 2 %
   * - D2 / V1
     - VBN
     - 3.73
     - 2.51
     - 33 %

A1 and A2 each meet D2 and V1 through their cascode, XM3C (A2 to D2) and
XM4C (A1 to V1), so the two are compared together. VBP reaches A1 alone
where its join crosses A1's lower track, and D11 differs by 0.26 fF. D2 and
V1 pair up only at the fold sources and the cascodes. Elsewhere V1 carries
the plates, stage 2 and the feedforward gate and D2 the mirror's gates, so
their couplings to VOUT, X, Y, V2 and VSS have no counterpart, and the
mirror's 14 gate stubs give D2 the larger share of VBN.

Caveats
-------

- LVS does not check the deep n-well's tap. On a copy with the tap ring's
  contacts, metal1 and strap to VDD taken out, the deep n-well floats and
  LVS still matches, so the ring is checked only by reading the script.
- Magic extracts about 65 fF of metal3 to metal4 capacitance between the
  plates of a 27.2 um MIM, beside the MIM device itself, and the metal5 over
  the Cm1 plates adds more between V1 and VOUT (157 fF in all). Every
  extracted run sees Cm1 about 5 % larger than drawn, which lowers the loop's
  unity-gain frequency and flatters no row.
- The resistance figures above come from runs outside CI. The sign-off
  extracts capacitance only.
- The headroom bench reads device operating points by their schematic
  names, which the extraction does not have, so its rows do not run on the
  drawn buffer.
