rouse-ladder datasheet
======================

rouse-ladder is an 8-bit voltage DAC for SKY130. An R-2R ladder of
res_high_po between two references feeds a buffer with a gain of one or two
(the RANGE pin) that drives 10 to 30 pF. The buffer is a three-stage amplifier with reversed nested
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
       the ladder's static current of up to 117 uA (ff_cold; the largest
       over all 256 codes in the linearity bench of the run under
       Electrical characteristics, 98 uA at tt), which steps with the
       code. Each code step also draws a pulse of up to 14.0 mA and
       2.68 pC
       (worst corner of the run under Electrical characteristics) from the
       references (gate charge of the bit switches and the ladder's own
       charge), which the driver must source and sink, so the references
       need local decoupling.
   * - VREFL
     - input
     - 0.1 V reference, same driver requirement as VREFH. At RANGE = 1 it
       also sinks the output divider's current, (VOUT - VREFL) / 38.8 kOhm,
       at most 21 uA at full scale.
   * - IBIAS
     - input
     - 10 uA sunk into the IP
   * - RANGE
     - input
     - static, CMOS levels: 0 selects a gain of one, 1 a gain of two
   * - B7..B0
     - input
     - static code bus, CMOS levels, B7 is the MSB
   * - VOUT
     - output
     - VREFL + code x 1.5625 mV, 0.100 to 0.498 V, at RANGE = 0, and
       VREFL + code x 3.125 mV, 0.100 to 0.897 V, at RANGE = 1, into 10 to
       30 pF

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
     - 1.5625 mV at RANGE = 0, 3.125 mV at RANGE = 1

Electrical characteristics
--------------------------

The figures come from one run of ``signoff run signoff/rouse_ladder.toml``
at commit 2c63198 (the run of ``.ci/run`` on a clean clone), except where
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
     - all 256 codes, 2 Ohm references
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
       4a49eb0)
   * - Offset at code 128
     - typical without mismatch, worst at mean plus and minus 3 sigma of
       50 samples
     - -0.12 mV
     - -10.73 mV, missed
     - 10 mV (goal)
     - extracted buffer, schematic ladder (typical from ``make plots`` at
       4a49eb0)
   * - Settling to 1 LSB, code 0 to 255
     - 20 pF
     - 45.9 ns
     - 58.6 ns
     - 150 ns
     - extracted buffer, schematic ladder
   * - Settling to 1 LSB, code 255 to 0
     - 20 pF
     - 41.0 ns
     - 57.3 ns
     - 150 ns
     - extracted buffer, schematic ladder
   * - Settling to 1 LSB, code 0 to 255
     - 10 and 30 pF
     - 47.3 ns
     - 60.2 ns
     - 150 ns (ours)
     - extracted buffer, schematic ladder
   * - Settling to 1 LSB, code 255 to 0
     - 10 and 30 pF
     - 55.1 ns
     - 61.3 ns
     - 150 ns (ours)
     - extracted buffer, schematic ladder
   * - Overshoot after a full-scale step
     - 10 and 30 pF
     - 22.7 LSB
     - 30.0 LSB, missed
     - 4 LSB (goal)
     - extracted buffer, schematic ladder
   * - Loop unity-gain frequency
     - 20 pF, code 128
     - 22.0 MHz
     - 17.3 MHz
     - 15 MHz
     - extracted buffer, schematic ladder
   * - Phase margin
     - 10 to 30 pF, codes 0, 128 and 255
     - 68.9 deg
     - 65.3 deg
     - 55 deg
     - extracted buffer, schematic ladder
   * - Inner loop phase margin
     - 10 to 30 pF, codes 0, 128 and 255, schematic with no wiring
     - 68.2 deg
     - 63.2 deg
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
     - 0.39 LSB
     - 0.62 LSB
     - 2 LSB (ours)
     - extracted buffer, schematic ladder
   * - Carry glitch beyond the two codes
     - bits 6 and 5, 10 and 30 pF
     - 0.72 LSB
     - 0.82 LSB
     - 2 LSB (ours)
     - extracted buffer, schematic ladder
   * - Integrated output noise, 1 kHz to 100 MHz
     - codes 0, 128 and 255, 20 pF, ``.noise`` at a static code
     - 0.142 LSB (222 uV rms)
     - 0.174 LSB (271 uV rms)
     - 0.25 LSB (ours)
     - extracted buffer, schematic ladder
   * - Output noise density
     - code 128, 20 pF, at 1 kHz and 1 MHz
     - 210 and 27.7 nV/sqrt(Hz)
     -
     -
     - extracted buffer, schematic ladder
   * - Supply rejection, VDD to VOUT
     - code 128, 20 pF, 1 and 10 MHz
     - 51.3 and 31.6 dB
     -
     -
     - extracted buffer, schematic ladder (``make plots`` at 4a49eb0)
   * - Model against transistors, rising settling time
     - 20 pF
     - -0.5 %
     - +1.6 %
     - 15 %
     - model and transistors
   * - Model against transistors, falling settling time
     - 20 pF
     - +9.9 %
     - -13.5 %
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
V2 holds it, and it still settles within 60 ns. The INL figures above are
made with 2 Ohm on each reference. With 5 Ohm on each reference, as the
port table allows, the INL exceeds them. With 50 Ohm on each reference the
INL reaches 2.55 LSB at ff_hot, which is why the port table asks for at
most 5 Ohm.

Magic's capacitance extraction, which the sign-off uses, counts the metal3
to metal4 capacitance over each MIM top plate on top of the MIM device
(about 60 fF per 1.5 pF plate), because the kit's tech file lets the MIM
layer shield nothing. Every extracted figure therefore sees the plates about
4 % larger, which flatters the phase margin by 0.3 to 1.1 deg. The row
"Phase margin without the MIM overlap" gives the margins with that share
removed, and the resistance record in the buffer layout notes gives the
margins with the wiring's resistance (at least 65.9 deg).

Second output range
~~~~~~~~~~~~~~~~~~~

At RANGE = 1 the buffer takes the tap of a divider from VOUT to VREFL in
place of VOUT, and one plate of Cm1 and one of Cm2 are switched out at V1,
so VOUT = VREFL + 2 (VLAD - VREFL) with the loop's crossing and settling
nearly as at RANGE = 0. Figures are in LSB of the range (3.125 mV). The figures
below come from the CI run at 2c63198, which held these rows in
``signoff/range.toml`` and ``signoff/schematic.toml`` (the loop rows at
every corner, the others at tt) and took 1,919 s, past CI's 30 minutes.
From 6b0b30c on they run outside CI in ``make range``, at every corner, with
the rows that no CI run has held (INL, DNL, noise, power, start-up and the
model at RANGE = 1). ``make range`` was not run at 6b0b30c, and the README
gives the figures of the earlier runs of those rows.

.. list-table::
   :header-rows: 1
   :widths: 24 22 11 11 11 21

   * - Parameter
     - Conditions
     - Typical
     - Worst
     - Limit
     - View
   * - Loop unity-gain frequency
     - 20 pF, code 128
     - 21.9 MHz
     - 17.4 MHz
     - 15 MHz (ours)
     - extracted buffer, schematic ladder
   * - Unity-gain frequency over that of RANGE = 0
     - 20 pF, code 128, same corner
     - 0.996
     - 0.983 to 1.016
     - 0.8 to 1.2 (ours)
     - extracted buffer, schematic ladder
   * - Phase margin
     - 10 and 30 pF, codes 0, 128 and 255
     - 70.3 deg
     - 66.2 deg
     - 55 deg (ours)
     - extracted buffer, schematic ladder
   * - FVF peaking
     - 10 and 30 pF, codes 0, 128 and 255
     - 1.88 dB
     - 2.02 dB
     - 3 dB (ours)
     - extracted buffer, schematic ladder
   * - Inner loop phase margin
     - 10 to 30 pF, codes 0, 128 and 255
     - 65.9 deg
     - 61.4 deg
     - 45 deg (ours)
     - schematic
   * - Open-loop DC gain
     - output at 0.5 V
     - 113.8 dB
     - 110.9 dB
     - 75 dB (ours)
     - extracted buffer
   * - Settling to 1 LSB of the range, code 0 to 255
     - 10, 20 and 30 pF
     - 50.7 ns
     -
     - 150 ns (ours)
     - extracted buffer, schematic ladder, tt only
   * - Settling to 1 LSB of the range, code 255 to 0
     - 10, 20 and 30 pF
     - 60.6 ns
     -
     - 150 ns (ours)
     - extracted buffer, schematic ladder, tt only
   * - Gain error of the end codes
     - 2 Ohm references
     - -0.139 %
     -
     - 1 % (ours)
     - extracted buffer, schematic ladder
   * - Mode change at code 255, to 1.5625 mV
     - RANGE raised and lowered, 10 and 30 pF
     - 42.5 and 66.3 ns
     -
     - 150 ns (ours)
     - extracted buffer, schematic ladder, tt only
   * - Move at code 0 beyond the offset
     - 10 mismatch samples
     - 0.044 LSB of RANGE = 0
     -
     - 2 LSB (ours)
     - extracted buffer, schematic ladder
   * - Pull-up Vsd - Vdsat at 0.9 V
     - code 255
     - 699 mV
     - 496 mV
     - 50 mV (ours)
     - schematic
   * - Plate switch resistance, Cm1 and Cm2
     - RANGE = 0, codes 0 and 255
     - 9.1 and 18.1 Ohm
     - 19.2 and 38.3 Ohm
     - 50 Ohm (ours)
     - schematic

At code 0 a change of RANGE moves VOUT by the buffer's own offset, since the
output is VREFL + Vos / beta, so the code-0 level differs between the ranges
by the offset of the part (about 3.3 mV sigma at tt). The offset at
mid-scale is twice that of RANGE = 0 in volts: 3 sigma of 23.7 mV over 50
samples at tt (a run of the linearity bench at RANGE = 1 on the schematic,
working tree after 6a4d0e4, outside the configurations). When RANGE changes,
the switched plates move between V1 and VSS and kick VOUT by up to about
0.3 V for some 20 ns, inside the settling row. The divider's gain error is
set by the foot switch (about 0.1 %) and the match of its two halves
(1.42 mV or 0.45 LSB of the range at code 255, one sigma, from 20 samples of
the range change bench on the schematic, working tree after 6a4d0e4). The kit's res_high_po model has no dependence on the voltage between
a resistor and the substrate, and the divider's halves sit 0.2 to 0.4 V
apart, so any ratio error that it would make over the codes is not
simulated.

Typical performance
-------------------

The curves below were drawn by gnuplot in ``make plots`` from the data
files of ``signoff sim`` runs of the project's benches, on the extracted
buffer and the schematic ladder: the two settling plots at RANGE = 1 at
commit 6b0b30c (the plots target's own commands in the clone of that CI run), the others at commit 4a49eb0, before the second range. The model plot also shows the
model with its card fitted in the same run.

.. figure:: settle_tt.png

   Full-scale steps into 20 pF at tt, code 0 to 255 at 100 ns and back at
   1.1 us.

.. figure:: settle_rise.png

   Approach of the rising full-scale step (code 0 to 255) to its final
   value, with the 1 LSB band, at tt and on the slowest corner (ss_hot), into
   10 and 30 pF. The legend gives each settling time.

.. figure:: settle_fall.png

   The same for the falling step (code 255 to 0). Into 30 pF the output
   undershoots, off this scale, before it settles.

.. figure:: settle_wide_rise.png

   Approach of the rising full-scale step at RANGE = 1 (0.1 to 0.9 V) to
   its final value, with the band of 1 LSB of the range (3.125 mV), at tt
   and ss_hot into 10 and 30 pF.

.. figure:: settle_wide_fall.png

   The same for the falling step at RANGE = 1 (0.9 to 0.1 V).

.. figure:: loop_gain.png

   Loop gain and phase of the unity-gain follower at code 128 (Tian probe at
   VOUT), on the slow, hot corner with 30 pF and on the fast, cold corner
   with 10 pF. Each 0 dB crossing is marked with its phase margin.

.. figure:: linearity_tt.png

   INL after endpoint fit and DNL over all 256 codes at tt, without
   mismatch, with 2 Ohm references.

The steps of the INL at codes 64, 128 and 192 come from the switches. Every
leg carries the same on-resistance, but the series resistors would need
half of it to keep the ladder's ratios, so each major carry steps.

.. figure:: carry.png

   Mid-scale carry into 30 pF, code 127 to 128 and back, at tt, at ff_hot
   and at ff_hot with 1.62 V, where the glitch is largest. The dashed lines
   are the two codes' settled levels.

.. figure:: model_steps.png

   The behavioural model against the transistors on the same full-scale
   steps into 20 pF, at tt and at ff_cold, where the transistors undershoot
   on the falling edge (see `Behavioural model`_).

.. figure:: buffer_layout.png

   The drawn buffer core with the second range, 29,397 um2 (area from
   ``signoff run signoff/buffer.toml`` in the CI run at commit 2c63198,
   picture from ``make layout-plot`` at commit 36d3693, the same layout). Its floorplan and matching are
   described in the buffer layout notes.

Output noise
~~~~~~~~~~~~

The output noise comes from ``.noise`` at a static code, on the whole DAC in
its follower loop with the extracted buffer and 20 pF. The references and
the bias are ideal bench sources. The bench first checks that a lone
res_high_po unit of the ladder makes exactly the 4kTR noise of its
resistance, so that the ladder's noise is counted. Integrated from 1 kHz to
100 MHz it is 222 uV rms (0.142 LSB) at tt and code 128, and at most
271 uV rms (0.174 LSB, ff_hot, code 128) over the five corners and codes
0, 128 and 255, against our own row of 0.25 LSB (``signoff run
signoff/rouse_ladder.toml`` at commit 2c63198). Before the second range
(``make plots`` at 4a49eb0) the density was 210 nV/sqrt(Hz) at 1 kHz and
27.7 nV/sqrt(Hz) at 1 MHz (tt, code 128). The density
falls by less than a factor of two from 1 MHz to 100 MHz (see the plot),
so the top decade holds most of the integral, which therefore depends on
the band's upper limit.

.. figure:: noise_tt.png

   Output noise density at tt into 20 pF at codes 0, 128 and 255, with the
   integrated noise from 1 kHz to 100 MHz in the legend.

Supply rejection
~~~~~~~~~~~~~~~~

Supply rejection from VDD to VOUT at code 128 into 20 pF is 51.3 dB at
1 MHz and 31.6 dB at 10 MHz at tt (``signoff sim analysis/psrr.toml psrr
--corner tt`` in ``make plots`` at commit 4a49eb0, with 2 Ohm references and
a 10 uA bias that does not move with VDD). There is no row for it, so it is
a typical figure only.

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
- RANGE passes the same threshold, w = (1 + tanh((V(RANGE) - VDD/2) /
  threshold_width)) / 2, and sets the gain g = 1 + (range_gain - 1) w. The
  buffer feeds back VREFL + (VOUT - VREFL) / g, as the divider's tap does.
- The first stage integrates
  d(stage1)/dt = 2 pi gbw g k tanh(e / k) - 2 pi (gbw / dc_gain) stage1,
  with e = VLAD - VREFL - (VOUT - VREFL) / g and k = slew / (2 pi gbw g).
  The closed loop keeps its bandwidth gbw in either range, as the switched
  Cm1 plate keeps it, and the rate never exceeds the slew rate. The slew
  rate is slew_up for a rising output and slew_down for a falling one at
  RANGE = 0, slew_up_wide and slew_down_wide at RANGE = 1, weighted by w
  between them.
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
   * - range_gain
     - the span from code 0 to 255 at RANGE = 1 over that at RANGE = 0,
       from the same operating points
   * - dc_gain, gbw, pair_frequency, pair_q
     - loop gain at code 128 into 20 pF from 0.1 Hz (Tian probe). dc_gain is
       the gain at 0.1 Hz, the pair is fitted to the phase from a quarter to
       three times the unity-gain frequency, and gbw places the unity-gain
       crossing where the loop's is.
   * - slew_up, slew_down, slew_up_wide, slew_down_wide
     - 20 to 80 % edges of the buffer alone into 20 pF, its input stepped
       from 0.1 to 0.5 V and back through 4 kOhm, at RANGE = 0 and at
       RANGE = 1 (output 0.1 to 0.9 V). Three runs of the model itself in
       each range then scale each rate until the model's edge matches.
   * - ladder_tau
     - the ladder and its drivers alone on the same code steps, from the
       settling time of VLAD to 1 LSB
   * - supply_current, bias_resistance
     - a transient at code 128 and the IBIAS pin voltage

It then runs the model and the transistors on the same full-scale steps into
20 pF, at the run's RANGE, and prints both settling times and up_error_pct
and down_error_pct, the model's settling time against the transistors',
signed, to 1 LSB of the range. It writes the
fitted card to ``rouse_ladder.model`` in its run folder and keeps nothing
else. ``model/rouse_ladder_tt.model`` is the fitted card at tt for users
who have no corner data, written by ``make model-defaults``, which says so
in its header.

The model bench's results at each corner, from the run of ``signoff run
signoff/rouse_ladder.toml`` at commit c079881, before the second range
(transistors: extracted buffer and schematic ladder). In the CI run at
2c63198 the rising errors lay within -1.3 to +1.6 % and the falling errors
within -13.5 % (ff_cold) to +13.1 % (ss_cold):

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
leaves out. With the fold above the tail the fold cascodes stay on during
either edge. But stage 2 sits on the feedforward device's gate, and to sink
the load's slewing current it pulls V2 below the FVF's window. The follower
lets go, the catch on V2 holds it near 0.55 V, and the pull-up stays off
until V2 comes back. On the fast corners the output then undershoots and
rings, so the model is early. On tt and ss_cold
the transistors reach the 1 LSB band before the model, whose tanh rounds the
end of the slew. The model does not follow the load either, since its poles
are fitted with 20 pF.

The fit follows the circuit. With one of the two plates of Cm1 left out
(the planted fault of the DAC's configuration), the fitted gbw at tt rises
from 21.7 to 39.4 MHz and the pair moves from 101.1 MHz with Q = 0.79 to
73.1 MHz with Q = 0.89 (``signoff sim signoff/rouse_ladder.toml model
--corner tt`` on a copy of commit 42b5692 with the fault's patch applied,
against the same bench in ``make equations`` at commit 4a49eb0, the same
circuit). The transistors then ring with 44.8 deg of phase margin, which
the model's three poles do not follow, and the model misses by +40.3 %
rising and -18.3 % falling. The fault entry ``cm1_one_plate_model`` keeps
that case.

Long record
~~~~~~~~~~~

``make long-record`` steps the model with the default card through 10,000
codes at 300 ns intervals into 20 pF, a random walk of 1 to 24 LSB steps
with a fixed seed. Before each next step it compares the output with the
code's settled value, which includes the card's gain error and offset. At
commit 0d6300c (``make long-record``) the worst error before a step
was 0.008 LSB over the 10,000 codes (at 2390.7 us), and the worst error
from the ideal transfer, gain and offset included, was 0.045 LSB. Steps of
up to 24 LSB (37.5 mV) stay well inside the slew limit's linear range, so
every step settles within 300 ns with a wide margin. The record holds for
the model with the typical card only, and the falling edges of the
transistors differ from the model as described above.

Design equations
----------------

The buffer is sized forward from the specification's rows, with design
values from the operating-point bench (gm/Id and currents of each device,
device capacitances and the kit's MIM values at the corner, schematic,
code 128). ``make equations`` evaluates every equation below on that bench
at tt and ss_hot and prints each derived figure beside the bench figure
that checks it at the same corner and load: the loop bench on the
schematic (``signoff/schematic.toml``) and on the extracted buffer, the
inner loop bench, and the model bench's edges and settling times. The
figures here come from ``make equations`` at commit 4a49eb0, the buffer
before the second range. It was not run again after the range's plate
switches and split Cm2 went in, which at RANGE = 0 add the switches'
junctions on V1 and a series resistance of about 20 Ohm to one Cm1 plate.
The derived figures use the schematic's capacitances, so the schematic bench
checks the equations and the extracted bench adds the wiring.

The notation follows *Analysis and Design of CMOS Multistage Amplifiers*
(Chapter 3, Section 3.2.2). gm1 is one input device, gm2 the stage-2
device XM5, gm3 the pull-up's transconductance from V2 (XM11 times the 1:4
mirror), gmff the feedforward device XMFF, C1 and C2 the device
capacitance at V1 and V2 (C2 includes the 0.25 pF MIM capacitor), Cx and Cy
the FVF's nodes, and CL the load.

Unity-gain frequency and slew rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The binding row is the loop's unity-gain frequency, at least 15 MHz with
20 pF at every corner. Settling needs less. A rising full-scale step slews
at SR = I_tail / Cm1 until the error falls to the pair's linear range
V_lin = I_tail / gm1, and then settles with the loop's time constant, so

    t_settle = t_ladder + (0.4 V - V_lin) / SR + ln(V_lin / 1 LSB) / (2 pi f_u)

With GBW = gm1 / Cm1 (Eq. 3.10), SR / (2 pi GBW) = I_tail / gm1 =
2 / (gm/Id), so the pair's gm/Id alone sets the slewing share. At 12 /V the
linear range is 167 mV at ss_hot, and 150 ns needs only f_u above 5.6 MHz
(8.9 MHz for the 100 ns stretch row). We therefore design for f_u = 18 MHz at ss_hot with
20 pF, 20 % above the row, which leaves room for the wiring's share of Cm1.

- Cm1 is two MIM plates of the largest size, 3.0 pF, 3.36 pF at ss_hot.
  Cm1 much larger than C1 (0.62 pF) keeps V1 set by the Miller capacitor.
- gm1 = 2 pi f_u Cm1 = 0.380 mS at ss_hot. The LVT pair at L = 0.75 um
  gives gm/Id = 12.0 /V there, so the tail needs 63.6 uA. We take seven
  half units of the bias, 70 uA (66.9 uA at ss_hot).
- SR = 4 pi f_u / (gm/Id) = 18.9 V/us at the target. With the drawn tail
  it is 19.9 V/us at ss_hot and 22.7 V/us at tt. A rising full-scale step
  of the DAC slews at it, and a falling one more slowly.

Output transconductance
~~~~~~~~~~~~~~~~~~~~~~~

With the FVF stiff (X = V2) and C1 and C2 kept, the loop gain above its
dominant pole is

    T(s) = (gm1 / (s Cm1)) (1 + a1 s - a2 s^2) / (1 + b1 s + b2 s^2)

    b1 = Cm2 (CL + Cm1) / (gm3 Cm1) + gmff C2 / (gm2 gm3)
    b2 = C2 (Cm1 CL + (Cm2 + C1)(CL + Cm1)) / (gm2 gm3 Cm1)
    a1 = gmff C2 / (gm2 gm3),  a2 = Cm1 C2 / (gm2 gm3)

The first term of b1 is the published first non-dominant pole
wp2 = gm3 Cm1 / (Cm2 (CL + Cm1)) (Eq. 3.6 with gm3 rFVF negligible). The
second pole, wp3 = b1 / b2, sits at V2. We place wp2 at no less than 4 times
gm1 / Cm1 with 30 pF at ss_hot, which needs

    gm3 >= 4 (gm1 / Cm1) Cm2 (CL + Cm1) / Cm1 = 2.68 mS

gm3 is XM11's gm times the mirror's 1:4, which is (gm/Id of XM11) times the
output current. At 11.0 /V that needs 243 uA. The output branch is set by
the feedforward device, four times XM5 on the same V1, and carries 352 uA at
ss_hot, so gm3 = 3.88 mS (3.82 mS from the bench's own gm13 / gm12). The
feedforward device idles at the same current at 14.8 /V, so
gmff = 5.23 mS.

The zeros are the roots of Cm1 C2 s^2 - gmff C2 s - gm2 gm3:

    wz = gmff / (2 Cm1) +- sqrt((gmff / (2 Cm1))^2 + gm2 gm3 / (Cm1 C2))

Without the feedforward device they would be a symmetric pair at
sqrt(gm2 gm3 / (Cm1 C2)), 322 MHz at ss_hot. gmff splits them, so the
right-half-plane zero moves up to 469 MHz (24 times the crossing) and a
left-half-plane zero appears at 222 MHz. Both scale with the square root
of gm3, and the right-half-plane zero rises further with gmff.

.. list-table:: Poles and zeros from design values
   :header-rows: 1

   * - Corner, load
     - gm1 / Cm1
     - wp2, wp3
     - Pair, Q
     - Zeros (right, left)
   * - tt, 20 pF
     - 24.1 MHz
     - 178, 97 MHz
     - 131 MHz, 1.01
     - 593, 279 MHz
   * - tt, 30 pF
     - 24.1 MHz
     - 124, 94 MHz
     - 108 MHz, 0.93
     - 593, 279 MHz
   * - ss_hot, 20 pF
     - 18.9 MHz
     - 154, 80 MHz
     - 111 MHz, 1.01
     - 469, 222 MHz
   * - ss_hot, 30 pF
     - 18.9 MHz
     - 108, 77 MHz
     - 91 MHz, 0.94
     - 469, 222 MHz

wp2 and wp3 lie close enough to form a complex pair, at 4.4 to 5.8 times
the crossing with a Q of 0.93 to 1.01. That meets the budget of 4 times the
crossing for the first non-dominant pole. C2 is 0.36 to 0.39 pF, above the
plan's 0.1 pF, on purpose for the inner loop below, so wp3 on its own is at
3.8 to 4.2 times the crossing.

Cm2, C2 and Cy
~~~~~~~~~~~~~~

The product wp2 wp3 is close to gm2 gm3 / (C2 CL) whatever Cm2 is, so Cm2
sets the spacing of the two poles. With 0.5 pF they sit within a factor of
two of each other and form the pair above. A larger Cm2 pulls wp2 down
towards the crossing.

Cm2 also closes the inner Miller loop, from V1 through stage 2 to V2, the FVF
to X and back through Cm2 to V1. Broken between X and Cm2 with the outer
loop closed, its return ratio is

    T_in(s) = H(s) gm2 Cm2 (CL + Cm1) s^2 / (C2 D(s))

where H(s) is the FVF's gain from V2 to X and D(s) is the cubic of the
outer loop with Cm2's path removed. Above the outer pair it falls as
gm2 Cm2 / (w C2 C_V1), with C_V1 the capacitance that V1 sees, so C2 sets
where the inner loop crosses 0 dB. It must cross well below the FVF's own
resonance

    w_fvf = sqrt(gm9 gm10 / (Cx Cy)),  damping = sqrt(gm9 Cy / (gm10 Cx)) / 2

where Cx holds Cm2 in series with V1's capacitance (0.57 pF at tt). The
0.25 pF MIM capacitor on V2 puts the crossing at 164 to 188 MHz at tt,
against an FVF resonance at 435 MHz. With V2 carrying its devices alone the
same equations give a crossing at 565 MHz with 30 deg at tt and 10 pF,
above the FVF's resonance, which is how the schematic oscillated before
the capacitor went in (design review B2).

Cy sets the FVF's damping. For a damping of 0.5 it must be at least
gm10 Cx / gm9, 0.48 pF at tt and 0.53 pF at ss_hot. The drawn 0.46 pF MIM
capacitor with the devices at Y gives 0.63 and 0.69 pF, and a damping of
0.57 at both corners.

Check against the benches
~~~~~~~~~~~~~~~~~~~~~~~~~

The loop and inner loop figures are evaluated on the full small-signal
model (the three nodes above, the FVF's two, stage 1's fold pole and mirror
doublet and the pull-up mirror's pole), with the crossing taken as the
benches take it. The error is derived minus measured.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure, case
     - Derived
     - Schematic bench
     - Extracted bench
     - Error against the schematic
   * - UGF, tt, 20 pF
     - 24.6 MHz
     - 22.9 MHz
     - 21.9 MHz
     - +7.1 %
   * - UGF, ss_hot, 30 pF
     - 19.3 MHz
     - 18.1 MHz
     - 17.4 MHz
     - +6.7 %
   * - Phase margin, tt, 30 pF
     - 72.3 deg
     - 71.5 deg
     - 69.8 deg
     - +0.8 deg
   * - Phase margin, ss_hot, 30 pF
     - 74.4 deg
     - 73.5 deg
     - 72.0 deg
     - +0.9 deg
   * - FVF peaking, tt, 30 pF
     - 2.07 dB
     - 1.86 dB
     - 2.15 dB
     - +0.22 dB
   * - C2 from V2 / V1 at the crossing, ss_hot, 30 pF
     - 0.391 pF
     - 0.403 pF
     - 0.533 pF
     - -3.2 %
   * - Inner loop crossing, tt, 30 pF
     - 171 MHz
     - 164 MHz
     -
     - +4.4 %
   * - Inner loop margin, tt, 30 pF
     - 66.6 deg
     - 69.4 deg
     -
     - -2.8 deg
   * - 20 to 80 % edge, rising, ss_hot, 20 pF
     - 17.3 V/us
     -
     - 15.1 V/us
     - +14.7 % (extracted)
   * - Settling, rising, ss_hot, 20 pF
     - 55.3 ns
     -
     - 58.9 ns
     - -6.1 % (extracted)
   * - Settling, falling, ss_hot, 20 pF
     - 55.3 ns
     -
     - 57.1 ns
     - -3.0 % (extracted)

Over both corners and loads the derived figures stay within these errors
of the schematic bench: UGF +6.6 to +7.2 %, phase margin +0.8 to +1.0 deg,
FVF peaking +0.15 to +0.22 dB, C2 -3.1 to -3.3 %, inner loop crossing
+4.1 to +4.4 % and its margin -2.8 to -3.0 deg. The UGF is high because the
model leaves out the overlap capacitances that add to Cm1 and the pair's
tail node. Against the extracted bench the UGF is 11 to 12 % high and the
margin 2.3 to 2.6 deg high, because the wiring adds about 0.13 pF to V2 and
a few per cent to Cm1. The edge and settling estimates hold within 18 %
(tt falling, 40.3 ns measured, is the largest settling error at +13 %), since
the pair leaves its linear range gradually rather than at V_lin.

Where the published analysis does not apply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Eq. 3.2 takes C1 and C2 much smaller than Cm1 and Cm2. Here C2 is 0.36
  to 0.39 pF against Cm2 = 0.5 pF, on purpose, so C2 stays in b2 and sets
  wp3.
- Eq. 3.3 models the FVF as a resistance rFVF. Ours is stiff, 9.6 Ohm at tt
  and 11.6 Ohm at ss_hot (gm3 rFVF = 0.04), so the published wp3 of Eq. 3.7,
  which grows as 1 / rFVF, lies at tens of GHz and is not the pole that
  matters. Its zeros (Eqs. 3.8 and 3.9) come from the current of Cm2
  through rFVF. Here that current is negligible, and the zeros come instead
  from Cm1 against the two forward paths, as above. The published
  right-half-plane zero of Eq. 3.9 does not apply.
- The published text states that the feedforward device affects only the
  large signal. Ours idles at the pull-up's current with gmff = 5.9 mS
  at tt and 5.2 mS at ss_hot (the operating-point bench in ``make
  equations``), more than gm3, so it enters b1 (more damping of the
  pair), lifts the right-half-plane zero and adds a left-half-plane one.
- The FVF's own loop and the inner Miller loop are not in the published
  analysis. Both have benches of their own here (the loop bench's FVF
  peaking and the inner loop bench).

Changes from the published design
---------------------------------

The buffer follows proposed amplifier 1 of *Analysis and Design of CMOS
Multistage Amplifiers* (Chapter 3, RNMC with a flipped voltage follower), a
0.18 um design at 1.5 V into 100 pF, shown in simulation only. The published
column gives its Table 3.1 and Section 3.2 as written there. Our figures are
at tt from the runs named above.

.. list-table:: Amplifier
   :header-rows: 1
   :widths: 16 26 30 28

   * - Part
     - Published design
     - This design
     - Reason
   * - Process and supply
     - 0.18 um CMOS, 1.5 V
     - SKY130 1.8 V devices, 1.62 to 1.98 V, -20 to 85 C
     - the target process of the receive path
   * - Load and bandwidth
     - 100 pF, GBW 20 MHz, 64 deg, slew rate 10 V/us, 3.8 mW
     - 10 to 30 pF, UGF 21.9 MHz with 20 pF, at least 66 deg, slew rate
       I_tail / Cm1 = 22.7 V/us on the rising edge and slower on the
       falling edge, 1.67 mW
     - the decoupled threshold lines of the receive path, and a full-scale
       step within 150 ns
   * - Compensation
     - Cm1 = 12.5 pF, Cm2 = 2.2 pF
     - Cm1 = 3.0 pF (two 1.5 pF plates of cap_mim_m3_1), Cm2 = 0.5 pF
     - Cm1 from the unity-gain frequency at ss_hot and Cm2 from the pole
       spacing (see `Design equations`_); a plate is at most 30 um on a side
   * - First stage
     - differential pair M1 and M2 (100 / 0.35 um) with a current-mirror
       load
     - LVT PMOS pair (60 / 0.75 um) with its wells at VDD and a 70 uA tail,
       folded into NMOS cascodes over a low-voltage cascode mirror, with
       100 uA fold sources
     - the tail keeps its headroom at code 255 on the slow, cold corner and
       the pair its own at code 0 on the fast corners at 1.62 V. The fold
       carries more than the whole tail, so a slewing pair never cuts off a
       cascode. The rising edge slews at I_tail / Cm1 and the falling edge
       more slowly
   * - First-stage lengths
     - 0.35 um pair and mirror
     - pair at 0.75 um, fold mirror at 1.5 um, fold sources at 2 um
     - untrimmed offset, to which the mirror, the fold sources and the pair
       contribute in that order
   * - Second stage
     - common source M7 (60 / 0.35 um) with M8 (10 / 1 um)
     - NMOS common source (40 / 0.5 um) at 100 uA with a 0.25 pF MIM
       capacitor on V2
     - the capacitor holds the inner Miller loop's crossing below the FVF's
       resonance (see `Cm2, C2 and Cy`_), and the current lets V2 be pulled
       up as hard as the feedforward gate pulls it down
   * - Flipped voltage follower
     - M9 to M11 (15 / 1 and 35 / 1 um) with PMOS input and shunt devices,
       modelled as a resistance rFVF
     - NMOS (LVT follower 60 / 0.5 um in its own p-well over deep n-well
       with its body on X, regular shunt 40 / 0.5 um, PMOS source) at
       100 uA, with 0.46 pF at Y
     - its bias window is set by NMOS gate-source voltages and does not
       move with VDD. The current and Cy give a stiff output (9.6 Ohm) and a
       damped loop of its own. With the body at VSS the follower lost gain
       to body effect and X fell to the shunt's Vdsat
   * - V2 catch
     - none
     - LVT NMOS (4 / 0.5 um) from VDD to V2, gate on Y, off at rest
     - on a falling full-scale step stage 2 pulls V2 out of the FVF's
       window and Y rises. The catch then holds V2 up, so the pull-up and
       the FVF come back sooner
   * - Third stage
     - non-inverting stage of M12 (12 / 0.35 um), M14 and M15 (20 / 1 um)
     - NMOS common source (16 / 0.5 um) into a 1:4 PMOS mirror at 0.25 um
       that pulls up, 354 uA in the output branch
     - gm3 places the first non-dominant pole above 4 times the crossing at
       30 pF on the slow, hot corner, and the short mirror keeps its own
       pole high
   * - Feedforward device
     - M13 (150 / 0.35 um) on the first stage's output, stated to affect
       the large signal only
     - LVT NMOS (160 / 0.5 um) on V1, four times the stage-2 device at the
       same density, idling at the pull-up's current with gmff = 5.9 mS
     - V1 sets its idle current without a bias of its own. At this gm it
       enters the small-signal transfer function (see `Where the published
       analysis does not apply`_)
   * - Second output range
     - none
     - a RANGE pin: the pair's feedback input takes the tap of a divider
       from VOUT to VREFL (two halves of 19.4 kOhm of res_high_po with a
       0.19 pF MIM across the upper one), and one plate of Cm1 (1.5 pF) and
       one of Cm2 (0.25 pF) are switched out at V1 by LVT switches of 120
       and 60 um and held at VSS. A cross-coupled NOR decode keeps the two
       sets of switches from conducting together
     - a gain of two with the feedback factor halved would halve the
       unity-gain frequency and double the settling time. Halving Cm1 and
       Cm2 with it keeps beta gm1 / Cm1 and Cm1 / Cm2, so the crossing, the
       inner loop and the settling carry over and the slew rate doubles for
       the doubled swing. The switches sit at V1 so that their resistance
       adds only a zero above 4 GHz, and a held plate never floats
   * - Small-signal analysis
     - Eq. 3.3 with C1 and C2 neglected and the FVF as rFVF
     - C2 kept, the FVF stiff and with its own loop, gmff kept, and the
       inner Miller loop given a bench of its own
     - the published poles and zeros do not describe this circuit (see
       `Design equations`_)

The DAC around the amplifier is ours. These are its parts and the reasons
for them.

.. list-table:: Ladder, drivers and layout
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - This design
     - Reason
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
     - a 1 pF MIM capacitor on VLAD, a pole near 4 ns with the ladder's
       output resistance of one unit
     - it spreads what is left of the carry glitch over more time than the
       closed loop follows, so the peak falls, which the fast, hot corner at
       1.62 V needed
   * - Drawn core
     - the whole buffer is one Magic cell drawn from the kit's generators,
       with the input pair as a common-centroid array (ABBABAAB of
       two-finger units, a dummy finger at each end), the fold mirror and
       fold sources interdigitated with dummies, XM12 in the middle of the
       output mirror, the capacitors beside their devices, wide supply
       straps with via arrays, and the output stage on supply rails of its
       own that meet the others only at the pins
     - the offset is untrimmed, and a common centroid cancels linear
       gradients across each matched pair. The layout is drawn to the
       resistance budgets of the drawn core, since the sign-off extracts
       capacitance only, and the MIM bottom plates, which carry the larger
       parasitic, sit on the low-impedance nodes (VOUT, X, VSS)
   * - Use
     - unity-gain buffer of the ladder with a feedback port VFB, tied to
       VOUT at the top level
     - the DAC's output stage, and the separate VFB port lets the loop
       bench open the loop at VOUT
