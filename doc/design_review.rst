Design review
=============

The plan was reviewed before any design work by readers who had no part in
it and worked from the specification and the plan alone, by hand
calculation. Each finding below names its failing case, the fix that went
into the plan or the circuit, and the bench, row or run that covers it. Rows
are those of ``signoff/rouse_ladder.toml``. A row is checked at every corner
unless it says otherwise.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Regular-VT input pair at code 255, ss_cold: the tail leaves
       saturation over the upper codes.
     - serious
     - pfet_01v8_lvt pair with its wells at VDD.
     - Rows ``headroom_tail`` (codes 0 and 255), ``inl`` and ``settle_up``.
   * - R2
     - PMOS FVF whose window is tied to VDD: the input transistor enters
       triode at the fast corners and the loop re-crosses 0 dB.
     - serious
     - NMOS FVF (LVT follower, regular shunt, PMOS source), window set by
       NMOS Vgs alone.
     - Rows ``phase_margin`` (worst over every crossing), ``fvf_peaking``,
       ``fvf_gain`` (X over V2 above -0.5 dB) and the FVF headroom rows.
   * - R3
     - FVF loop underdamped by Cm2 on X at 20 uA: 7 to 11 dB of peaking.
     - serious
     - FVF at 100 uA, gm9 above 1.5 mS, 0.5 pF at Y.
     - Row ``fvf_peaking`` at codes 0, 128 and 255.
   * - R4
     - Phase budget at ss_hot, 30 pF, left about 33 degrees.
     - serious
     - Budget designed to 62 degrees with wp2 at 4 x UGF and the
       feedforward zero at 12 x UGF.
     - Row ``phase_margin`` (10 to 30 pF) and ``ugf``.
   * - R5
     - Inductive FVF output impedance pulls wp2 down to about 1.2 x GBW at
       ss_hot, 30 pF.
     - serious
     - gm9 above 1.5 mS and Cm2 = 0.5 pF.
     - Rows ``phase_margin`` and ``ugf`` at ss_hot.
   * - R6
     - 50 Ohm references give about 1.1 LSB of INL.
     - serious
     - Benches drive the references through 2 Ohm, and the datasheet asks
       for at most 5 Ohm.
     - Row ``inl`` at the fast corners, and the stretch row
       ``inl_50_ohm_references`` at ff_hot, a listed case that is expected
       to miss.
   * - R7
     - Loop measured only at mid-scale, while the feedforward device nears
       triode at code 0.
     - minor
     - Phase margin and FVF rows also at codes 0 and 255.
     - Rows ``phase_margin_ends`` and ``fvf_peaking``.
   * - R8
     - A failed operating point silently becomes a transient one, and the
       FVF peak taken over the whole sweep reports the sweep's end.
     - minor
     - ``open_loop`` fails its run unless VOUT is within 1 mV of 0.3 V, and
       the FVF peak is taken up to ten times the UGF.
     - ``open_loop`` and ``loop`` benches at every corner.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Both switches of a bit conduct for a gate delay on each code edge,
       so tens of milliamps flow between the references.
     - serious
     - Break-before-make drivers. The pulse that remains is gate charge and
       is stated in the datasheet's port table.
     - Rows ``switch_gate_overlap``, ``ref_peak_current`` and
       ``ref_charge`` (refpulse bench).
   * - S2
     - Input pair at code 0 on the fast corners at 1.62 V, where body effect
       helps least.
     - serious
     - Folded-cascode first stage. The pair's drains sit at the fold nodes
       near 0.25 V instead of at a mirror's Vgs.
     - Rows ``headroom_pair_low_supply``, ``settle_down_low_supply`` and
       ``inl_low_supply`` on the fast corners at 1.62 V.

Review of the folded-cascode first stage
----------------------------------------

The folded cascode changed the first stage, so a fresh reader reviewed the
new plan against the specification. The reader's own sizing was not always
ours, so each finding was checked against our rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The pole at V2 (near gm2 Cm2 / (C2 Cm1)) is missing from the phase
       budget and costs about 10 degrees at ss_hot.
     - serious
     - None in the circuit yet. The margin is measured, not budgeted.
     - Row ``phase_margin`` at ss_hot with 25 and 30 pF.
   * - C2
     - VBN does not track the mirror, so the fold nodes can sit too low for
       the mirror or too high for the cascode.
     - serious
     - None needed with our sizes.
     - Rows ``headroom_mirror`` and ``headroom_cascode`` at codes 0 and 255.
   * - C3
     - The feedforward device in triode at code 0 lowers gmff and gmL.
     - serious
     - Accepted by the plan at code 0.
     - Rows ``phase_margin_ends`` and ``settle_down``.
   * - C4
     - V1 rising (VOUT falling) is slewed by the 40 uA fold source alone,
       about half the other direction.
     - serious
     - The behavioural model must take its slew in each direction from a
       large-signal bench, not from the tail current alone.
     - Row ``settle_down``. The model bench takes each direction's slew
       from its large-signal deck of the buffer alone, and rows
       ``model_up`` and ``model_down`` hold the model to the transistors.
   * - C5
     - The untrimmed offset at mean plus 3 sigma is likely above 10 mV.
     - minor
     - Later fixed with D2.
     - Stretch row ``offset`` over 50 mismatch samples.

Review of the second plan
-------------------------

The second plan (folded-cascode first stage and open-loop break-before-make
drivers) went to another fresh reader, who worked single blocks in ngspice
with sizes of the reader's own where the plan left them open. No serious
fault was found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The falling full-scale step slews at the fold current over Cm1,
       about 12 V/us at ss_hot, not the 20 V/us of the settling budget.
     - minor
     - None in the circuit, because the 150 ns row holds. The behavioural
       model takes its slew in each direction from a large-signal bench.
     - Rows ``settle_down`` and ``settle_down_fast`` (stretch), and the
       model bench's slew in each direction under rows ``model_up`` and
       ``model_down``.
   * - D2
     - Untrimmed offset at mean plus 3 sigma near 22 mV, mostly from the
       fold mirror and the pair.
     - minor
     - Fold mirror, fold sources and pair enlarged, at a cost of about 9
       degrees of phase margin. The stretch row now holds at -8.3 mV
       (signoff run at commit f10fb76).
     - Stretch row ``offset``.
   * - D3
     - The mismatch DNL run is the longest part of CI.
     - minor
     - None. Rebuilding the transfer from nine operating points would
       assume superposition, which the switches and the buffer do not
       give exactly, so the full sweep stays.
     - The wall time of CI, reported with each run.
   * - D4
     - The reference driver must also sink charge on code steps, and the
       pulse is largest at ff_hot. A 5 Ohm reference costs about 0.11 LSB
       of INL, twice its line in the INL budget.
     - minor
     - The datasheet states the pulse at its worst corner, in both
       directions. The INL at 2 Ohm leaves room for the extra 0.07 LSB.
     - Rows ``ref_peak_current`` and ``ref_charge`` at every corner;
       row ``inl``.
   * - D5
     - A short feedforward device loses gm at code 0 at ff_cold.
     - minor
     - Already handled: the feedforward device has L = 0.5 um.
     - Row ``phase_margin_ends``.
   * - D6
     - The low-voltage cascode mirror biases itself from D2, but no
       start-up row was planned.
     - minor
     - A start-up bench ramps the supply from 0 V with every node at 0 V.
     - Row ``startup``.

Review of the first landing
---------------------------

The landed design was run and read against its rows (schematic with
estimated wire loads). The runs were a clean-clone CI run, the settle bench
at ss_hot with 30 pF and at ff_cold with 10 pF, the loop bench at ss_hot
with 30 pF, the whole DAC stepped across the mid-scale carry at ss_hot,
ss_cold and ff_cold with 10 and 30 pF, and a falling full-scale step at
ss_hot, 30 pF, with the inner nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Code 128 to 127 into 10 or 30 pF: VOUT falls 36 to 45 LSB below its
       final value and needs 20 to 38 ns to return within 1 LSB. Every
       switch of a changing bit floats through the dead time, the MSB
       reaches VREFL about 0.6 ns before the other bits reach VREFH, and
       the 280 um switches slow the ladder nodes.
     - serious
     - Redesigned ladder. Every bit has the same switches and driver, sized
       for INL rather than for the lowest resistance. A MIM capacitor on
       each switch node holds it through the dead time, the dead time is
       one short inverter chain, an RC on the MSB leg delays its edge to
       arrive with the lower bits, and a 1 pF filter on VLAD spreads what
       is left.
     - Carry bench and the rows ``carry_glitch`` (at most 2 LSB at 10 and
       30 pF, every corner) and ``carry_glitch_low_supply``.
   * - G2
     - Code 255 to 0 into 30 pF at ss_hot: VOUT undershoots 22 LSB and
       settles at 70 ns. The fold cascode cuts off and V2 falls far enough
       to take the FVF's follower out of its window.
     - moderate
     - None, because the settling rows hold.
     - Rows ``settle_up_loads`` and ``settle_down_loads`` (10 and 30 pF,
       every corner) and the stretch row ``overshoot``.

Review of the redesigned ladder
-------------------------------

The redesigned ladder and bit drivers went to a fresh reader, who had the
specification and the new plan only. The reader solved the ladder as a nodal
model (1000 mismatch trials) and simulated the ladder and drivers in ngspice
at the five corners and the crossings, with the buffer stood in by a
first-order stage of 8 ns. The real buffer, layout parasitics, supply bounce
and the power row were not part of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The plan did not say what drives the half-size inverter BB. Driven
       from the pin, SH is low in both states and VLAD stays at 0.1 V at
       every code.
     - serious
     - A fault of the plan's text only. The netlist drives BB from BN,
       and the plan now says so.
     - Rows ``settle_up``, ``inl`` and ``function``.
   * - L2
     - Both gates of a bit at 202 to 209 mV together at ff_hot, because the
       1.5 um pull-down of the GL stage was still falling when GH rose.
     - moderate
     - GL pull-down widened to 3 um, found in our own run at the same
       time. Overlap 12.2 mV at ff_hot.
     - Row ``switch_gate_overlap``.
   * - L3
     - Equal switch resistance on every leg is not neutral, since the
       series resistors would need r/2 to match. The switches alone give
       0.13 to 0.18 LSB of INL, over the 0.1 LSB in the INL budget, and a
       fixed DNL of up to -0.32 LSB at the carry.
     - minor
     - Budget moved to 0.2 LSB for the switches and 0.1 LSB for the
       references. The rows hold.
     - Rows ``inl``, ``inl_low_supply`` and ``dnl``.
   * - L4
     - The carry glitch is worst at crossings outside the five corners
       (1.21 LSB with slow transistors and low passives at 1.62 V, 85 C,
       against 0.88 LSB at the listed corners, with the stand-in buffer).
     - minor
     - Carry and break-before-make rows added to the crossings run, which
       then gave 2.05 LSB at ff_hot_low_supply with 10 pF on the real
       buffer. A 1 pF filter on VLAD took it to 1.21 LSB.
     - The crossings run and the row ``carry_glitch_low_supply`` (ff_hot
       at 1.62 V).
   * - L5
     - A faster closed loop than 8 ns passes more of the glitch. At 4 ns
       the worst crossing gives 2.09 LSB.
     - minor
     - None in the circuit. The carry row runs on the real buffer at 10
       and 30 pF, where the 10 pF case is the faster loop.
     - Row ``carry_glitch`` at 10 pF.

Review of the ladder with its output filter
-------------------------------------------

The 1 pF filter on VLAD and the fixes of the review above changed the
ladder again, so another fresh reader reviewed the second plan against the
specification. The reader simulated the ladder and all eight drivers at the
five corners and six crossings with the buffer stood in by a second-order
model (no slew limit), and solved the ladder's INL and DNL as a nodal model
with 400 mismatch trials. The buffer itself, layout parasitics and supply
bounce were not part of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The carry of bit 6 (63 to 64 and 191 to 192) into 10 pF reaches
       2.3 LSB with the stand-in, because the MSB's delay capacitor lines up
       bit 7 only. Our own trial on the real buffer gave 1.67 to 1.91 LSB.
     - moderate
     - Bit 6 has its own midpoint capacitor (8 x 8 um) and the MSB's grew
       to 12 x 12 um. Bits 6 and 5 now give at most 0.84 LSB.
     - Row ``carry_glitch_bits`` (bits 6 and 5, 10 and 30 pF, every
       corner) and its copy in the crossings run.
   * - M2
     - The plan listed only two crossings for the glitch, without slow
       devices against low passives or fast devices against high ones.
     - minor
     - None needed in the circuit. The crossings run holds both
       (ss_hot_low_passives and ff_hot_high_passives).
     - The crossings run.
   * - M3
     - The VLAD pole (4.8 ns at tt, 6.4 ns at ss_hot) is missing from a
       model with ideal ladder weights, which then settles about 21 % faster
       than the transistors into 10 pF.
     - minor
     - The model takes its ladder poles from a ladder deck at each
       corner, two equal poles with the ladder's own settling time.
     - Rows ``model_up`` and ``model_down`` at every corner.
   * - M4
     - A raw integral of the reference current over a long window counts
       the ladder's static current as charge.
     - minor
     - None needed. Our row takes the net charge in the 40 ns after each
       step, beyond the settled current.
     - Row ``ref_charge``.
   * - M5
     - The 2 Ohm references alone give 0.106 LSB of INL at ff_cold, over
       their 0.1 LSB line in the budget.
     - minor
     - None needed. The budget is held for switches and references
       together (0.3 LSB), and they give at most 0.25 LSB.
     - Rows ``inl`` and ``inl_low_supply``.

