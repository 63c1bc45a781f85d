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
at commit 8bc3d5d (the run of ``.ci/run`` on a clean clone), except where
the View column names another run. Typical is tt at 1.8 V and 27 C. Worst is
over tt, ss_hot, ss_cold, ff_cold and ff_hot, and mismatch figures are over
50 fixed-seed samples at tt. A limit marked "ours" is a row of the project's
own, and "goal" is a stretch row, printed but not binding.

.. list-table::
   :header-rows: 1
   :widths: 24 22 11 11 11 21

   * - Parameter
     - Conditions
     - Typical
     - Worst
     - Limit
     - View
   * - Resolution
     -
     - 8 bit
     -
     -
     -
   * - INL after endpoint fit
     - all 256 codes
     - 0.178 LSB
     - 0.234 LSB
     - 1 LSB
     - extracted buffer, schematic ladder
   * - DNL
     - typical without mismatch, worst at mean plus 3 sigma of 50 samples
     - 0.210 LSB
     - 0.490 LSB
     - 0.9 LSB
     - extracted buffer, schematic ladder (typical from ``make plots`` at
       681b687)
   * - Offset at code 128
     - typical without mismatch, worst at mean plus and minus 3 sigma of
       50 samples
     - -0.12 mV
     - 9.8 mV
     - 10 mV (goal)
     - extracted buffer, schematic ladder (typical from ``make plots`` at
       681b687)
   * - Settling to 1 LSB, code 0 to 255
     - 20 pF
     - 46.1 ns
     - 58.9 ns
     - 150 ns
     - extracted buffer, schematic ladder
   * - Settling to 1 LSB, code 255 to 0
     - 20 pF
     - 40.3 ns
     - 57.1 ns
     - 150 ns
     - extracted buffer, schematic ladder
   * - Settling to 1 LSB, code 0 to 255
     - 10 and 30 pF
     - 47.5 ns
     - 60.5 ns
     - 150 ns (ours)
     - extracted buffer, schematic ladder
   * - Settling to 1 LSB, code 255 to 0
     - 10 and 30 pF
     - 53.1 ns
     - 60.0 ns
     - 150 ns (ours)
     - extracted buffer, schematic ladder
   * - Overshoot after a full-scale step
     - 10 and 30 pF
     - 19.6 LSB
     - 26.9 LSB, missed
     - 4 LSB (goal)
     - extracted buffer, schematic ladder
   * - Loop unity-gain frequency
     - 20 pF, code 128
     - 21.9 MHz
     - 17.3 MHz
     - 15 MHz
     - extracted buffer, schematic ladder
   * - Phase margin
     - 10 to 30 pF, codes 0, 128 and 255
     - 69.8 deg
     - 66.3 deg
     - 55 deg
     - extracted buffer, schematic ladder
   * - Inner loop phase margin
     - 10 to 30 pF, codes 0, 128 and 255, schematic with no wiring
     - 69.4 deg
     - 64.5 deg
     - 45 deg (ours)
     - schematic (``signoff run signoff/schematic.toml``)
   * - Phase margin without the MIM overlap
     - 10 and 30 pF, codes 0 and 128, ff_cold, ss_hot and tt
     - 69.0 deg
     - 65.2 deg
     - 55 deg
     - extracted buffer less the MIM overlap (``make mim-overlap`` on the
       layout of 121a91e)
   * - Open-loop DC gain
     - output at 0.3 V, buffer alone
     - 112 dB
     - 109 dB
     - 75 dB
     - extracted buffer
   * - Power
     - 1.8 V, code 128
     - 1.67 mW
     -
     - 2.1 mW
     - extracted buffer, schematic ladder
   * - Carry glitch beyond the two codes
     - 127 to 128 and back, 10 and 30 pF
     - 0.36 LSB
     - 0.61 LSB
     - 2 LSB (ours)
     - extracted buffer, schematic ladder
   * - Carry glitch beyond the two codes
     - bits 6 and 5, 10 and 30 pF
     - 0.69 LSB
     - 0.78 LSB
     - 2 LSB (ours)
     - extracted buffer, schematic ladder
   * - Supply rejection, VDD to VOUT
     - code 128, 20 pF, 1 and 10 MHz
     - 51.3 and 31.6 dB
     -
     -
     - extracted buffer, schematic ladder (``make plots`` at 681b687)
   * - Model against transistors, rising settling time
     - 20 pF
     - -1.0 %
     - -1.7 %
     - 15 %
     - model and transistors
   * - Model against transistors, falling settling time
     - 20 pF
     - +11.5 %
     - +12.1 %
     - 15 %
     - model and transistors
   * - Worst error before each step, 10,000 codes
     - model, typical card, 20 pF
     - 0.008 LSB
     -
     -
     - model (``make long-record`` at 0d6300c)

The typical phase margin is the lowest over the loads and codes at tt, at
30 pF and code 128. The typical settling times at 10 and 30 pF are the
slower of the two loads at tt. The falling step into 30 pF undershoots
because stage 2 still pulls V2 below the FVF's window before the catch on
V2 holds it, and it still settles within 60 ns. With 50 Ohm on each
reference the INL reaches 2.55 LSB at ff_hot, which is why the port table
asks for at most 5 Ohm.

Magic's capacitance extraction, which the sign-off uses, counts the metal3
to metal4 capacitance over each MIM top plate on top of the MIM device
(about 60 fF per 1.5 pF plate), because the kit's tech file lets the MIM
layer shield nothing. Every extracted figure therefore sees the plates about
4 % larger, which flatters the phase margin by 0.3 to 1.1 deg. The row
"Phase margin without the MIM overlap" gives the margins with that share
removed, and the resistance record in the buffer layout notes gives the
margins with the wiring's resistance (at least 65.9 deg).

Typical performance
-------------------

The curves below were drawn by ``make plots`` at commit 681b687 from
``signoff sim`` runs of the project's benches, on the extracted buffer and
the schematic ladder. The model plot also shows the model with its card
fitted in the same run.

.. figure:: settle_tt.png

   Full-scale steps into 20 pF at tt, code 0 to 255 at 100 ns and back at
   1.1 us.

.. figure:: settle_rise.png

   Approach of the rising full-scale step (code 0 to 255) to its final
   value, with the 1 LSB band, at tt and on the slowest rising corner
   (ss_hot), into 10 and 30 pF. The legend gives each settling time.

.. figure:: settle_fall.png

   The same for the falling step (code 255 to 0), at tt and on the slowest
   falling corner (ff_hot). Into 30 pF the output undershoots by 20 to
   25 LSB, off this scale, before it settles.

.. figure:: loop_gain.png

   Loop gain and phase of the unity-gain follower at code 128 (Tian probe at
   VOUT), on the slow, hot corner with 30 pF and on the fast, cold corner
   with 10 pF.

.. figure:: linearity_tt.png

   INL after endpoint fit and DNL over all 256 codes at tt, without
   mismatch.

The steps of the INL at codes 64, 128 and 192 come from the switches. Every
leg carries the same on-resistance, but the series resistors would need
half of it to keep the ladder's ratios, so each major carry steps by up to
0.2 LSB.

.. figure:: carry.png

   Mid-scale carry into 30 pF, code 127 to 128 and back, at tt, at ff_hot
   and at ff_hot with 1.62 V, where the glitch is largest. The dashed lines
   are the two codes' settled levels.

.. figure:: model_steps.png

   The behavioural model against the transistors on the same full-scale
   steps into 20 pF, at tt and at ff_cold, where the falling edges differ
   most (see `Behavioural model`_).

.. figure:: buffer_layout.png

   The drawn buffer core, 283.8 x 85.5 um (``make layout-plot`` at commit
   681b687). Its floorplan and matching are described in the buffer layout
   notes.

Supply rejection
~~~~~~~~~~~~~~~~

Supply rejection from VDD to VOUT at code 128 into 20 pF is 51.3 dB at
1 MHz and 31.6 dB at 10 MHz at tt (``signoff sim analysis/psrr.toml psrr
--corner tt`` in ``make plots`` at commit 681b687, with 2 Ohm references and a 10 uA bias
that does not move with VDD). It is about 71 dB below 10 kHz and falls to
about 27 dB near 40 MHz. There is no row for it, so it is a typical figure
only.

.. figure:: psrr_tt.png

   Supply rejection from VDD to VOUT at tt, code 128, 20 pF.

Behavioural model
-----------------

``model/rouse_ladder.va`` is a Verilog-A model of the whole DAC with the
ports of ``rouse_ladder``, compiled by OpenVAF (``make model`` writes
``build/model/rouse_ladder.osdi``, which ngspice loads with ``pre_osdi``).
It is continuous in time and its equations are these.

- Each pin is a bit through a smooth threshold at VDD/2,
  b = (1 + tanh((V(Bk) - VDD/2) / threshold_width)) / 2, and the code is
  the weighted sum of the eight.
- The ladder's target is VREFL + offset + (1 + gain_error) (VREFH - VREFL)
  code / 256, reached through two equal poles of ladder_tau, which stand
  for the drivers' dead time and the ladder's RC together.
- The first stage integrates
  d(stage1)/dt = 2 pi gbw k tanh(e / k) - 2 pi (gbw / dc_gain) stage1,
  with e = VLAD - VOUT and k = slew / (2 pi gbw). The rate is gbw times the
  error for small errors and never exceeds the slew rate. k takes slew_up
  for a rising output and slew_down for a falling one.
- The two non-dominant poles are a pair, 1 / (1 + s / (pair_q w0) +
  s^2 / w0^2) with w0 = 2 pi pair_frequency, which is two real poles for
  pair_q under 0.5.
- VOUT follows the pair through output_resistance (1 Ohm). VDD draws
  supply_current and IBIAS sinks through bias_resistance.

The model bench (``model`` in the DAC's configuration, ``tclsh
model/bench.tcl``) fits the parameters at each corner from the transistors
in the run's own netlist, which holds the extracted buffer and the
schematic ladder:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Source
   * - gain_error, offset
     - operating points of the whole DAC at codes 0 and 255
   * - dc_gain, gbw, pair_frequency, pair_q
     - loop gain at code 128 into 20 pF from 0.1 Hz (Tian probe). dc_gain is
       the gain at 0.1 Hz, the pair is fitted to the phase from a quarter to
       three times the unity-gain frequency, and gbw places the unity-gain
       crossing where the loop's is.
   * - slew_up, slew_down
     - 20 to 80 % edges of the buffer alone as a follower into 20 pF, stepped
       from 0.1 to 0.5 V and back through 4 kOhm. Three runs of the model
       itself then scale each rate until the model's edge matches.
   * - ladder_tau
     - the ladder and its drivers alone on the same code steps, from the
       settling time of VLAD to 1 LSB
   * - supply_current, bias_resistance
     - a transient at code 128 and the IBIAS pin voltage

It then runs the model and the transistors on the same full-scale steps into
20 pF and prints both settling times and up_error_pct and down_error_pct,
the model's settling time against the transistors', signed. It writes the
fitted card to ``rouse_ladder.model`` in its run folder and keeps nothing
else. ``model/rouse_ladder_tt.model`` is the fitted card at tt for users
who have no corner data, written by ``make model-defaults``, which says so
in its header.

The model bench's results at each corner, from the run of ``signoff run
signoff/rouse_ladder.toml`` at commit 8bc3d5d (transistors: extracted
buffer and schematic ladder):

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Pair (MHz, Q)
     - Slew up, down (V/us)
     - ladder_tau (ns)
     - Rising, transistors / model (ns)
     - Rising error
     - Falling, transistors / model (ns)
     - Falling error
   * - tt
     - 101.1, 0.79
     - 19.7, 21.6
     - 3.65
     - 46.1 / 45.7
     - -1.0 %
     - 40.3 / 44.9
     - +11.5 %
   * - ss_hot
     - 90.3, 0.78
     - 17.7, 20.3
     - 4.85
     - 58.9 / 58.5
     - -0.8 %
     - 57.1 / 57.7
     - +1.0 %
   * - ss_cold
     - 104.4, 0.80
     - 16.8, 18.4
     - 4.61
     - 52.9 / 52.0
     - -1.7 %
     - 45.8 / 51.4
     - +12.1 %
   * - ff_cold
     - 109.2, 0.82
     - 21.9, 23.4
     - 2.67
     - 35.7 / 35.8
     - +0.3 %
     - 39.8 / 35.2
     - -11.5 %
   * - ff_hot
     - 93.7, 0.80
     - 22.8, 24.9
     - 2.82
     - 41.0 / 40.9
     - -0.3 %
     - 42.3 / 40.2
     - -4.9 %

The limit is 15 % either way. The slew rates are the model's parameters
after the match, which lie above the transistors' 20 to 80 % edges because
the tanh reaches its full rate only for a large error.

The rising edges agree within 2 %. The falling edges agree less well,
because the transistors fall through a large-signal event that the model
leaves out. With the fold above the tail the fold cascodes stay on, and
both edges slew at the tail current. But stage 2 sits on the feedforward
device's gate, and to sink the load's slewing current it pulls V2 below the
FVF's window. The follower lets go, the catch on V2 holds it near 0.55 V,
and the pull-up stays off until V2 comes back. On the fast corners the
output then undershoots and rings, so the model is early. On tt and ss_cold
the transistors reach the 1 LSB band before the model, whose tanh rounds the
end of the slew. The model does not follow the load either, since its poles
are fitted with 20 pF.

The fit follows the circuit. With one of the two plates of Cm1 left out
(the planted fault of the DAC's configuration), the fitted gbw at tt rises
from 23.9 to 43.7 MHz and the pair moves from 108.8 MHz with Q = 0.72 to
76.8 MHz with Q = 0.84 (``signoff sim signoff/rouse_ladder.toml model
--corner tt`` on a copy of commit dcd285e with the fault's patch applied).
The transistors then ring with 42 degrees of phase margin, which the
model's three poles do not follow, and the model misses by +42.6 % rising
and -32.9 % falling. The fault entry ``cm1_one_plate_model`` keeps that
case.

Long record
~~~~~~~~~~~

``make long-record`` steps the model with the default card through 10,000
codes at 300 ns intervals into 20 pF, a random walk of 1 to 24 LSB steps
with a fixed seed. Before each next step it compares the output with the
code's settled value, which includes the card's gain error and offset. At
commit 0d6300c (``make long-record``, 54 s) the worst error before a step
was 0.008 LSB over the 10,000 codes (at 2390.7 us), and the worst error
from the ideal transfer, gain and offset included, was 0.045 LSB. Steps of
up to 24 LSB (37.5 mV) stay well inside the slew limit's linear range, so
every step settles within 300 ns with a wide margin. The record holds for
the model with the typical card only, and the falling edges of the
transistors differ from the model as described above.

Design equations
----------------

These equations and their figures describe the buffer as it stood at
commit 16c6f20. Since then the fold sources went to 100 uA and the tail to
70 uA, stage 2 went to 100 uA with 0.25 pF on V2, the feedforward device
doubled and the V2 catch was added (see `Changes from the published
design`_). The derivation for the present circuit is open on the pending
list.

The compensation follows the analysis of RNMC with a flipped voltage
follower in *Analysis and Design of CMOS Multistage Amplifiers* (Chapter 3,
Section 3.2.2), whose equation numbers are quoted below. The figures come
from runs at commit 16c6f20 at code 128:

- the operating-point bench on the schematic,
  ``signoff sim analysis/operating_point.toml operating_point --corner tt``
  and the same with ``--corner ss_hot``. The extraction adds capacitance
  only, so the operating point is that of the drawn buffer too.
- the loop bench on the extracted buffer,
  ``signoff sim signoff/rouse_ladder.toml loop --corner tt --at cload=20p,30p --at code=128``
  and the same at ss_hot.

Cm1 and Cm2 are the kit's MIM values at each corner (2.0 fF/um2 at tt and
2.23 fF/um2 on the high-capacitance corner, with the kit's edge growth) plus
the extracted wiring between the same nodes (149 fF for Cm1, 23 fF for
Cm2). C2 is the capacitance at V2 that the loop run itself shows. The ratio
V2/V1 at the crossing with 30 pF (25.0 at 110.7 degrees at ss_hot, 22.9 at
107.7 degrees at tt, printed by a copy of that run's deck, not committed)
gives 0.143 pF at ss_hot and 0.144 pF at tt. The bench's device
capacitances at V2 (74 fF) and the extracted wiring (58 fF) add to
0.132 pF.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Quantity
     - tt
     - ss_hot
   * - gm1, input pair device XM1 (tail 77.7 / 76.4 uA)
     - 0.503 mS
     - 0.442 mS
   * - gm2, second stage XM5 (39.1 / 38.5 uA)
     - 0.516 mS
     - 0.455 mS
   * - Second-stage gain gm2 ro2
     - 37.2 dB
     - 36.6 dB
   * - gm9 and gm10, FVF follower and shunt (98.0 / 96.6 uA)
     - 1.77 and 1.50 mS
     - 1.55 and 1.31 mS
   * - FVF output resistance 1 / (gm9 gm10 ro9)
     - 9.6 Ohm
     - 11.6 Ohm
   * - gm11, stage-3 common source (83.5 / 85.4 uA)
     - 1.03 mS
     - 0.93 mS
   * - gm13, PMOS output devices XM13A to XM13D (358 / 357 uA)
     - 2.84 mS
     - 2.52 mS
   * - gmff, feedforward output device (358 / 357 uA)
     - 4.78 mS
     - 4.23 mS
   * - gm3 = gm11 gm13 / gm12, output transconductance from V2
     - 4.35 mS
     - 3.84 mS
   * - Cm1, Cm2, C2
     - 3.14, 0.525, 0.144 pF
     - 3.51, 0.590, 0.143 pF
   * - Loop unity-gain frequency, 20 and 30 pF
     - 23.9 and 24.1 MHz
     - 18.8 and 18.9 MHz
   * - Phase margin, 20 and 30 pF
     - 72.1 and 67.9 deg
     - 74.0 and 70.4 deg

Cm1
~~~

We budget 75 ns at ss_hot with 20 pF for the linear settling of a 0.4 V
step to 1 LSB, which is ln 256 = 5.5 time constants plus ringing. That
needs a loop unity-gain frequency of at least 18 MHz there. From tt to
ss_hot gm1 falls by 12 % and the MIM capacitance rises by 12 %, so we design
for GBW = gm1/Cm1 = 25 MHz at tt (Eq. 3.10). With gm1 = 0.503 mS that
gives Cm1 = 3.2 pF. We draw 3 pF as two 1.5 pF plates of 27.2 um, because
one plate is at most 30 um on a side.

The resulting gm1/Cm1 is 25.5 MHz at tt and 20.1 MHz at ss_hot. The loop
bench measures 23.9 and 18.8 MHz with 20 pF, 6 % below, and the figure moves
by less than 1 % from 20 to 30 pF, as Eq. 3.10 predicts for a GBW that does
not depend on the load.

Cm2 and the FVF
~~~~~~~~~~~~~~~

In plain RNMC, Cm2 runs from V1 to V2, and the current that it feeds
forward into V2 gives a right-half-plane zero (Eq. 2.6). With our gm2, gm3,
Cm1 and Cm2 that zero would sit at 83 MHz at ss_hot, 4.4 times the
unity-gain frequency, and cost about 13 degrees. Here Cm2 goes to the FVF
output X, so its current comes from the FVF and not from V2, and the
forward path through Cm2 is gone. X follows V2 with a gain of 0.990 and
0.6 degrees of lag at the crossing (ss_hot, 30 pF). The FVF's output
resistance makes gm3 rFVF = 0.045, so the term gm3 rFVF Cm1 of Eq. 3.6 is
0.16 pF against CL + Cm1 = 33.5 pF and can be dropped.

Cm2 then sets two non-dominant poles. The first, wp2 = gm3 Cm1 /
(Cm2 (CL + Cm1)) from Eq. 3.6, falls as Cm2 grows. The second is the pole
that the inner loop leaves at V2, near gm2 Cm2 / (C2 (Cm1 + Cm2)), which
rises with Cm2. Eq. 3.7 neglects C2, but in this circuit C2 sets that pole.
The product of the two hardly depends on Cm2, so Cm2 mainly sets their
spacing. With Cm2 = 0.5 pF they are at 108 and 73 MHz at ss_hot and 30 pF.
That is close enough for them to form a complex pair, and the second-order
term of the denominator with C2 kept puts it at 89 MHz (4.7 times the
unity-gain frequency) with Q = 0.98.

Output transconductance
~~~~~~~~~~~~~~~~~~~~~~~

We place wp2 at no less than 4 times the unity-gain frequency with 30 pF on
the slow, hot corner. With Eq. 3.6 this needs

    gm3 >= 4 (2 pi 18.9 MHz) Cm2 (CL + Cm1) / Cm1 = 2.68 mS.

The transconductance from V2 to VOUT is that of XM11 times the gain of the
1:4 PMOS mirror, 3.84 mS at ss_hot with 85 uA in XM11 and 357 uA in the
output devices, so wp2 = 108 MHz, 5.7 times the unity-gain frequency. The
feedforward device idles at the same current, and the two output devices
together give gm13 + gmff = 6.75 mS. Only gm3 enters wp2, because the
feedforward device is driven from V1, which swings 25 times less than V2 at
the crossing. There it carries about 4 % of the output's signal current.

Right-half-plane zero
~~~~~~~~~~~~~~~~~~~~~

Eq. 3.9 moves the remaining zero up to the second-stage gain gm2 ro2 times
gm3/Cm1, for an FVF whose gm2 gm3 rFVF^2 Cm2 is much larger than Cm1. Ours
is far stiffer (gm2 gm3 rFVF^2 Cm2 is 0.00014 pF against Cm1 = 3.5 pF), so
we take only the argument of Eqs. 3.8 and 3.9. Near the zero the second
stage's gain is set by C2, gm2/(w C2) rather than gm2 ro2, so the zero lies
where gm3 gm2/(w C2) = w Cm1, at the square root of gm2 gm3/(C2 Cm1). That
is 297 MHz at ss_hot.

The feedforward current is in phase with the pull-up's, so it adds to the
path that Cm1 opposes. The numerator becomes
Cm1 C2 s^2 - gmff C2 s - gm2 gm3, with a right-half-plane zero at 408 MHz
(22 times the unity-gain frequency, 2.7 degrees of lag) and a
left-half-plane zero at 216 MHz (5.0 degrees of lead). The simpler bound
gmff/Cm1 (192 MHz) would hold only if the pull-up path were absent.

Check against the loop bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the measured crossing the estimate adds up the phase of the pole pair,
the two zeros, the stage-3 mirror pole (gm12 over 0.19 pF at D11, 499 MHz
at ss_hot, 2.2 degrees), the fold node of the first stage (522 MHz,
2.1 degrees) and the doublet of the fold mirror (pole at 158 MHz and zero at
twice that, 3.4 degrees). The fold mirror carries 0.90 pF at D2, because its
gates are 1.5 um long for offset, so its doublet sits at only 8.4 times the
unity-gain frequency.

.. list-table::
   :header-rows: 1

   * - Case
     - gm1/Cm1
     - Measured UGF
     - Estimated PM
     - Measured PM
   * - tt, 20 pF
     - 25.5 MHz
     - 23.9 MHz
     - 73.1 deg
     - 72.1 deg
   * - tt, 30 pF
     - 25.5 MHz
     - 24.1 MHz
     - 69.5 deg
     - 67.9 deg
   * - ss_hot, 20 pF
     - 20.1 MHz
     - 18.8 MHz
     - 75.2 deg
     - 74.0 deg
   * - ss_hot, 30 pF
     - 20.1 MHz
     - 18.9 MHz
     - 71.9 deg
     - 70.4 deg

The estimated phase margins are 1.0 to 1.5 degrees above the measured
ones. The estimate leaves out the FVF's own poles and the smaller device
parasitics. Without the first stage's fold node and doublet it would be
6.6 to 8.0 degrees high. The output node checks more closely. With the
run's own V2/V1, its equation gives VOUT/V1 = 24.6 at 22.9 degrees at the
ss_hot, 30 pF crossing, within 7 % and 0.3 degrees of the run's 23.1 at
23.2 degrees.

Changes from the published design
---------------------------------

The buffer follows proposed amplifier 1 of *Analysis and Design of CMOS
Multistage Amplifiers* (Chapter 3, RNMC with a flipped voltage follower), a
0.18 um design at 1.5 V with Cm1 = 12.5 pF and Cm2 = 2.2 pF into 100 pF,
shown in simulation only. The R-2R ladder and its drivers are our own. These
are the changes and their reasons.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Part
     - Change
     - Reason
   * - Process and supply
     - SKY130 1.8 V devices, 1.62 to 1.98 V, -20 to 85 C
     - the target process of the receive path
   * - Load and compensation
     - 10 to 30 pF, Cm1 = 3 pF (two 1.5 pF plates of cap_mim_m3_1) and
       Cm2 = 0.5 pF
     - gm1/Cm1 near 25 MHz at tt for the settling time, and a plate is at
       most 30 um on a side (see `Design equations`_)
   * - First stage
     - LVT PMOS pair with its wells at VDD and a 70 uA tail, folded into
       NMOS cascodes over a low-voltage cascode mirror, with 100 uA fold
       sources
     - the tail keeps its headroom at code 255 on the slow, cold corner,
       and the pair keeps its own at code 0 on the fast corners at 1.62 V.
       The fold carries more than the whole tail, so a slewing pair never
       cuts off a cascode, and the lower tail eases the falling step into
       the load
   * - First-stage lengths
     - pair at L = 0.75 um, fold mirror at 1.5 um, fold sources at 2 um
     - untrimmed offset, to which the mirror, the fold sources and the pair
       contribute in that order, while larger devices would load the fold
       nodes and cost more phase
   * - Flipped voltage follower
     - NMOS (LVT follower, regular-VT shunt, PMOS source) instead of PMOS,
       at 100 uA, with 0.5 pF at its internal node Y
     - its bias window is set by NMOS gate-source voltages and no longer
       moves with VDD, and the current and the capacitor at Y damp its own
       loop and keep its output impedance low
   * - FVF follower body
     - the follower sits in its own p-well over deep n-well, with its body
       tied to X
     - with the body at VSS the follower lost 1.4 dB to body effect and X
       fell to the shunt's Vdsat
   * - Second stage
     - NMOS common source at 100 uA with a 0.25 pF MIM capacitor from V2 to
       VSS
     - without the capacitor the inner Miller loop (V1, V2, X and back
       through Cm2) crossed 0 dB on the FVF's own resonance and the
       schematic oscillated at 10 pF. The current lets V2 be pulled up as
       hard as the feedforward gate pulls it down
   * - V2 catch
     - an LVT NMOS from VDD to V2 with its gate on the FVF's node Y, off at
       rest
     - on a falling full-scale step stage 2 pulls V2 out of the FVF's
       window and Y rises. The catch then holds V2 near 0.55 V, so the
       pull-up and the FVF come back sooner
   * - Output stage
     - stage-3 common source into a 1:4 PMOS mirror that pulls up, and a
       feedforward NMOS that pulls down, four times the stage-2 input device
       at 2.5 uA/um and on the same gate node V1
     - the pull-up's gm3 places wp2 above 4 times the unity-gain frequency
       at 30 pF on the slow, hot corner (see `Design equations`_), and V1
       sets the feedforward device's idle current to match the pull-up's
       without a bias of its own. At the low current density V1 moves less
       to sink a slewing load
   * - Drawn core
     - the whole buffer is one Magic cell drawn from the kit's generators,
       with the input pair as a common-centroid array (ABBABAAB of
       two-finger units, a dummy finger at each end), the fold mirror and
       fold sources interdigitated with dummies, XM12 in the middle of the
       output mirror, the capacitors beside their devices, wide supply
       straps with via arrays, and the output stage on supply rails of its
       own that meet the others only at the pins
     - the offset is untrimmed, and a common centroid cancels linear
       gradients across each matched pair, while the MIM bottom plates,
       which carry the larger parasitic, sit on the low-impedance nodes
       (VOUT, X, VSS)
   * - Use
     - unity-gain buffer of an R-2R ladder with a feedback port VFB, tied to
       VOUT at the top level
     - the DAC's output stage, and the separate VFB port lets the loop
       bench open the loop at VOUT
   * - Ladder switches
     - the same switches on every bit (70 um to VREFH, 35 um to VREFL) and
       the same driver, with res_high_po units 70.5 um long
     - every switch node moves at the same time on a major carry, the
       switches are sized for INL rather than for the lowest resistance,
       and the short units let the ladder's nodes recover fast
   * - Switch node capacitors
     - a 12 x 12 um MIM capacitor on each switch node
     - it takes the switches' charge while both switches of a bit are off
   * - Bit drivers
     - open-loop break-before-make drivers, each with one chain of four
       short inverters that sets the dead time and releases GH one stage
       before GL, and last stages whose pull-ups give slow turn-on edges
     - the two switches of a bit never conduct together, an open-loop
       driver is not a latch and keeps the DC sweep free of hysteresis, GH
       leads because the VREFH switch needs more gate voltage to conduct,
       and slow edges keep the gate charge that reaches the references
       under our own peak-current row
   * - Midpoint delay capacitors
     - MIM capacitors of 12 x 12 um at the middle of the MSB leg and
       8 x 8 um at the middle of the bit-6 leg
     - each holds back its bit's edge at VLAD by about the delay of the bits
       below it through the series chain, so a major carry arrives at once
   * - VLAD filter
     - a 1 pF MIM capacitor on VLAD, a 4 ns pole with the ladder's one unit
     - it spreads what is left of the carry glitch over more time than the
       closed loop follows, so the peak falls, which the fast, hot corner at
       1.62 V needed
