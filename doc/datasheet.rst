rouse-ladder datasheet
======================

rouse-ladder is an 8-bit voltage DAC for SKY130. An R-2R ladder of
res_high_po between two references feeds a unity-gain buffer that drives
10 to 30 pF. The buffer is a three-stage amplifier with reversed nested
Miller compensation. A flipped voltage follower (FVF) sits in the inner
compensation loop, and a feedforward device from the first stage makes the
output push-pull. It sets decision thresholds and offset-cancellation levels
in an optical-link receive path, where the code is rewritten every few
hundred nanoseconds.

Every figure below names the run that made it. The buffer core is drawn
and extracted, and the ladder with its bit drivers is schematic with
estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - VREFH
     - input
     - 0.5 V reference. The driver must hold at most 5 Ohm at DC and supply
       the ladder's static current of 0 to 117 uA (code 171 at ff_cold, a
       DC sweep of the ladder alone at commit 03a098e), which steps with
       the code. Each code step also draws a pulse of up to 14.0 mA and
       2.68 pC
       (worst corner of the run under Electrical characteristics) from the
       references (gate charge of the bit switches and the ladder's own
       charge), which the driver must source and sink, so the references
       need local decoupling.
   * - VREFL
     - input
     - 0.1 V reference, same driver requirement as VREFH
   * - IBIAS
     - input
     - 10 uA sunk into the IP
   * - B7..B0
     - input
     - static code bus, CMOS levels, B7 is the MSB
   * - VOUT
     - output
     - VREFL + code x 1.5625 mV, 0.100 to 0.498 V, into 10 to 30 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Load on VOUT
     - 10 to 30 pF
   * - Reference source resistance
     - at most 5 Ohm at DC
   * - 1 LSB
     - 1.5625 mV

Electrical characteristics
--------------------------

The figures come from one run of ``signoff run signoff/rouse_ladder.toml``
at commit 88bb4f0 on the extracted buffer and the schematic ladder. Typical is tt
at 1.8 V and 27 C. Worst is over tt, ss_hot, ss_cold, ff_cold and ff_hot,
and mismatch figures are over 50 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 26 12 12 16

   * - Parameter
     - Conditions
     - Typical
     - Worst
     - Limit
   * - Resolution
     -
     - 8 bit
     -
     -
   * - INL after endpoint fit
     - all 256 codes
     - 0.178 LSB
     - 0.233 LSB
     - 1 LSB
   * - DNL
     - typical without mismatch, worst at mean plus 3 sigma
     - 0.210 LSB
     - 0.490 LSB
     - 0.9 LSB
   * - Offset at code 128
     - mean plus and minus 3 sigma of mismatch
     - -0.03 mV
     - 8.6 mV
     - 10 mV (goal)
   * - Settling to 1 LSB, code 0 to 255
     - 20 pF
     - 42.6 ns
     - 54.7 ns
     - 150 ns
   * - Settling to 1 LSB, code 255 to 0
     - 20 pF
     - 50.5 ns
     - 54.1 ns
     - 150 ns
   * - Loop unity-gain frequency
     - 20 pF, code 128
     - 23.9 MHz
     - 18.8 MHz
     - 15 MHz
   * - Phase margin
     - 10 to 30 pF, codes 0, 128 and 255
     - 67.5 deg
     - 63.7 deg
     - 55 deg
   * - Open-loop DC gain
     - output at 0.3 V
     - 119 dB
     - 116 dB
     - 75 dB
   * - Power
     - 1.8 V, code 128
     - 1.38 mW
     -
     - 2.1 mW
   * - Carry glitch beyond the two codes
     - 127 to 128 and back, 10 and 30 pF
     - 0.42 LSB
     - 0.69 LSB
     - 2 LSB (ours)
   * - Carry glitch beyond the two codes
     - bits 6 and 5, 10 and 30 pF
     - 0.76 LSB
     - 0.84 LSB
     - 2 LSB (ours)

The typical phase margin is the lowest over the loads and codes at tt, at
30 pF and code 0. With 50 Ohm on each reference the INL reaches 2.55 LSB at ff_hot,
which is why the port table asks for at most 5 Ohm.

Typical performance
-------------------

.. figure:: settle_tt.png

   Full-scale steps into 20 pF at tt, code 0 to 255 at 100 ns and back at
   1.1 us (``make plots`` at commit 88bb4f0).

.. figure:: inl_tt.png

   INL after endpoint fit at tt over all 256 codes (``make plots`` at
   commit 88bb4f0).

The steps of the INL at codes 64, 128 and 192 come from the switches. Every
leg carries the same on-resistance, but the series resistors would need
half of it to keep the ladder's ratios, so each major carry steps by up to
0.2 LSB.

Changes from the published design
---------------------------------

The buffer follows proposed amplifier 1 of *Analysis and Design of CMOS
Multistage Amplifiers* (Chapter 3, RNMC with a flipped voltage follower), a
0.18 um design with Cm1 = 12.5 pF and Cm2 = 2.2 pF into 100 pF. These are
the changes and their reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Change
     - Reason
   * - Process and supply
     - SKY130 1.8 V devices, 1.62 to 1.98 V
     - the target process of the receive path
   * - Load and compensation
     - 10 to 30 pF, Cm1 = 3 pF and Cm2 = 0.5 pF of MIM
     - smaller load; GBW = gm1/Cm1 near 25 MHz for the settling time
   * - First stage
     - LVT PMOS pair with its wells at VDD, folded into NMOS cascodes over
       a low-voltage cascode mirror
     - the tail keeps its headroom at code 255 on the slow, cold corner and
       the pair keeps its own at code 0 on the fast corners at 1.62 V
   * - Flipped voltage follower
     - NMOS (LVT follower, regular shunt, PMOS source) instead of PMOS,
       100 uA, 0.5 pF at its internal node Y
     - its bias window no longer moves with VDD; the current and the
       capacitor at Y damp its own loop and keep its output impedance low
   * - Output stage
     - 400 uA output branch from a 1:4 PMOS mirror, feedforward NMOS of
       L = 0.5 um
     - the first non-dominant pole stays above 4 x UGF at 30 pF on the slow,
       hot corner, and the feedforward device keeps its gm at code 0
   * - Use
     - unity-gain buffer of an R-2R ladder
     - the DAC's output stage
