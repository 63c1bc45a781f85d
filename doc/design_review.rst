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
       to take the FVF's follower out of its window. Raised to serious by
       the review of the second landing (36.6 LSB at ff_cold, and the
       model's falling settling time 14.6 % off against its 15 % row).
     - serious
     - Fold sources at 100 uA, above the tail at every corner, so the
       cascodes never cut off and V1 slews at the tail current both ways.
       Stage 2 then pulled V2 to the rail instead, so a catch from VDD to
       V2 gated by Y, a feedforward device of twice the width and a 70 uA
       tail went in (see the design notes). The undershoot into 30 pF is
       smaller but still over the stretch row's 4 LSB.
     - Row ``fold_over_tail`` (headroom, codes 0 and 255, every corner),
       rows ``settle_down_loads`` and ``settle_down_schematic``, the
       stretch row ``overshoot`` and row ``model_down``.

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


Review of the second landing
----------------------------

The drawn buffer, the model and the datasheet were run and read against
their rows. The runs were a clean-clone CI run, the project's benches on the
schematic view, and the drawn buffer extracted with resistance as well as
capacitance. Rows named here without a configuration are those of
``signoff/rouse_ladder.toml``. The rows of ``signoff/schematic.toml`` run on
the schematic with no wiring.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Resistance extraction of the drawn buffer, code 0 into 30 pF: phase
       margin 48.2 deg at ff_cold and 51.5 deg at ff_hot, FVF peaking 3.2
       to 4.1 dB. The device sources lost 44 to 52 mV of VDD and 71 to
       73 mV of VSS along 0.4 um metal2 tracks fed from one end, and the
       capacitors sat 87 to 130 Ohm from their nodes.
     - serious
     - Layout redrawn to the resistance budgets of the drawn core: wide
       supply straps with via arrays into every ring, the output stage's
       return joined to the others only at the pin, each capacitor beside
       its devices, and the feedback taken at the Cm1 plate inside the
       cell.
     - ``make resistance``, outside CI: the loop bench at every corner,
       codes 0, 128 and 255 with 10 and 30 pF, the settle bench at
       ss_hot, ff_hot and ff_cold with 10 and 30 pF, and the static drop
       from each supply pin, all on a resistance extraction, recorded in
       the buffer layout notes.
   * - B2
     - Settle bench on the schematic with 10 pF at ss_hot and ss_cold: a
       227 to 263 MHz oscillation that never settles. The inner Miller
       loop (V1, V2, X and back through Cm2) crossed 0 dB on the FVF's own
       resonance with 3.5 to 4.1 deg of margin. The loop bench, broken at
       VOUT, never opens that loop, and the drawn buffer's wiring
       capacitance on V2 hid it.
     - serious
     - Stage 2 at 100 uA and a 0.25 pF MIM capacitor on V2. The inner
       loop's gain now rises through 0 dB at 52 to 147 MHz and falls back
       through it at 119 to 269 MHz, with at least 58 deg at both.
     - Rows ``inner_loop_margin`` (inner loop broken between X and Cm2),
       ``phase_margin_schematic``, ``settle_up_schematic`` and
       ``settle_down_schematic`` in ``signoff/schematic.toml``, every
       corner, 10, 20 and 30 pF.
   * - B3
     - Removing the one contact that ties the follower's deep n-well to
       VDD leaves the well floating, and LVS still matches.
     - moderate
     - A full tap ring on the deep n-well, joined to the VDD strap by via
       arrays. The buffer layout notes say that LVS does not check it.
     - No row can cover it, since a floating well moves no simulated
       figure. The layout script draws the ring.
   * - B4
     - The fold nodes and the inputs were routed unlike: A1 coupled
       6.95 fF to VBN against 1.02 fF for A2, and VIN 5.81 fF to TAIL
       against 4.08 fF for VFB.
     - moderate
     - Mirror-symmetric track order around each pair, with shield tracks.
     - The coupling table of the capacitance extraction in the buffer
       layout notes. The pairs that still differ by more than 10 %, all
       below 2.2 fF, are on the pending list.
   * - X1
     - Magic counts the metal3 to metal4 capacitance over each MIM plate on
       top of the MIM device, about 65 fF per 1.5 pF plate. With the share
       removed, the margin at ff_cold, 30 pF, code 0 fell from 63.7 to
       62.4 deg on the layout of commit 44e3e38, and from 66.3 to 65.2 deg
       on the layout of commit 121a91e, so the duplicate flatters the
       margin.
     - moderate
     - None in the design. The kit's tech file never lets the MIM layer
       shield metal3 from metal4, so the fault is the extraction's. It
       stays open on the pending list as a tool row, and the datasheet
       quotes the margins without the duplicate.
     - ``make mim-overlap``, outside CI: a copy of the extraction less the
       MIMs' area share, and the loop bench at ff_cold, ss_hot and tt,
       codes 0 and 128, 10 and 30 pF, on both.
   * - P1
     - The datasheet checked Cm1 against the measured unity-gain frequency
       alone, while a full-scale step first slews for a share of its time.
     - moderate
     - The datasheet derives the tail and Cm1 from the unity-gain frequency
       at ss_hot and the slew rate from the pair's gm/Id
       (SR = 4 pi GBW / (gm/Id)), and estimates the settling time and the
       20 to 80 % edge from both terms.
     - ``make equations``, outside CI: the estimates against the model
       bench's edges and settling times of the transistors at tt and
       ss_hot, with the errors in the datasheet.
   * - P2
     - gm3 was taken from the measured crossing rather than from design
       values, the right-half-plane zero was not tied to gm3, and the
       inner pole sat at 3.9 times the unity-gain frequency against the
       budget of 4.
     - moderate
     - gm3 and gmff come from the gm/Id of XM11 and XMFF times the output
       current, and the zeros from Cm1 C2 s^2 - gmff C2 s - gm2 gm3. The
       two non-dominant poles form a pair at 4.4 to 5.8 times the crossing,
       which meets the budget. wp3 on its own stays at 3.8 to 4.2 times it,
       because C2 is above the plan's 0.1 pF on purpose, and that budget
       stays on the pending list.
     - ``make equations``: derived and measured UGF, phase margin, FVF
       peaking, C2 and the inner loop at tt and ss_hot with 20 and 30 pF.
   * - P3
     - The datasheet did not say where the published analysis stops
       applying: its right-half-plane zero needs the FVF's resistance, and
       its feedforward device is taken as large-signal only.
     - moderate
     - A section of the datasheet states each departure with its reason
       (C2 kept, a stiff FVF, gmff in the transfer function, the FVF's own
       loop and the inner Miller loop).
     - The datasheet's design equations, checked by ``make equations``.
   * - P4
     - The change list had no column for the published design and mixed the
       ladder into it. The stage-3 comments gave 100 uA, 400 uA and gmff
       above 4.5 mS against 83.5 uA, 358 uA and 4.23 mS at ss_hot, and
       three figures came from decks that were not committed.
     - moderate
     - Two tables, the amplifier with its published column and the ladder,
       drivers and layout on their own. Device comments give the operating
       point they cite. The loop bench prints V2 / V1 at the crossing and
       the operating-point bench the MIM values, so every figure of the
       design equations comes from a committed bench.
     - ``make equations`` and the operating-point bench
       (``analysis/operating_point.toml``) at tt and ss_hot.

Review of the buffer with the fold above the tail
-------------------------------------------------

The fold sources at 100 uA, stage 2 at 100 uA and the capacitor on V2
changed the buffer, so a fresh reader reviewed the new plan against the
specification. The reader built a schematic of the buffer from the plan's
sizes, with sizes of the reader's own where the plan left them open, and ran
operating points, full-scale steps, the outer and inner loop gains at the
five corners and five crossings, and start-up. The ladder, linearity,
mismatch and the layout were not part of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The inner loop's gain crosses 0 dB twice, rising and then falling.
       A bench that reads only the first crossing misses the falling one,
       where capacitance on X takes margin (ff_cold, 10 pF, code 255,
       0.3 pF added on X: 86 deg at the rising crossing, 54 deg at the
       falling one).
     - moderate
     - The inner loop bench takes the worst margin over every 0 dB
       crossing and prints the last one. The loop cannot be broken inside
       the extracted cell, so the extraction is covered by its settling
       rows at 10 pF.
     - Row ``inner_loop_margin`` in ``signoff/schematic.toml``, rows
       ``settle_up_loads`` and ``settle_down_loads`` on the extracted
       buffer.
   * - Q2
     - The follower's p-well to deep n-well junction, 60 to 90 fF by hand,
       hangs on X and is in neither the schematic nor the device models.
     - moderate
     - None in the circuit. A scratch copy of the inner loop bench with
       0.1 pF added on X gave the same worst margin, 58.3 deg at ff_cold,
       30 pF.
     - Row ``inner_loop_margin``. The scratch run is recorded in the
       design notes.
   * - Q3
     - The fold change does not remove the undershoot of a falling
       full-scale step: 32 to 41 LSB into 30 pF. The fold cascode stays on,
       but V2 falls to the rail and X to 0 V.
     - minor
     - A catch from VDD to V2 gated by Y, the feedforward device and
       stage 2's input doubled, and the tail at 70 uA. The undershoot into
       30 pF fell to 26.7 LSB at its worst corner, and the overshoot stays
       on the pending list.
     - Stretch row ``overshoot``.
   * - Q4
     - The power budget listed in the plan adds to 1010 uA, 1.82 mW at
       1.8 V, not the 1.70 mW quoted from the simulation.
     - minor
     - The datasheet states the simulated figure with its run, and its
       power budget lists the branch currents at their planned values.
     - Row ``power``.
   * - Q5
     - The feedforward device is in triode at code 0 (Vds - Vdsat of -30
       to -54 mV), and gmff falls to about 2.8 mS at ss_hot.
     - minor
     - Accepted, as before (C3). Stability and settling at code 0 are rows.
     - Rows ``phase_margin_ends``, ``phase_margin_schematic`` and the
       settling rows, all at code 0.
   * - Q6
     - The FVF shunt keeps only 42 to 49 mV of Vds - Vdsat at code 0 on
       the hot corners, below the 50 mV that the stage-1 rows ask.
     - minor
     - None. The FVF rows ask for saturation only, as the plan sets them,
       and the FVF gain row holds.
     - Rows ``headroom_fvf_shunt`` and ``fvf_gain``.

Review of the buffer with the V2 catch
--------------------------------------

The catch on V2, the feedforward device and stage-2 input of twice the
width, and the 70 uA tail changed the buffer again, so another fresh reader
reviewed the new plan against the specification. The reader built the
buffer from the plan's sizes with junction areas and 5 fF on each inner
node, sizes of the reader's own where the plan left them open, and ran
operating points, steps both ways, loop gains by voltage injection and
start-up at the five corners and two crossings. The ladder, mismatch, the
layout and the behavioural model were not part of that work. The reader's
ids are renamed K1 to K5 here, so that they do not read as the nets V1 and
V2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The feedforward device's Vds is VOUT, so at code 0 it sits at
       0.100 V against a Vdsat of 0.113 to 0.115 V on the hot corners, and
       the output branch idles at 300 uA instead of 385 uA (tt).
     - minor
     - Accepted, as C3 and Q5. The phase margin and settling at code 0 are
       rows.
     - Rows ``phase_margin_ends``, ``phase_margin_schematic`` and the
       settling rows, all at code 0.
   * - K2
     - The transistors' rising and falling settling times differ (at
       ss_cold, 20 pF, 40.7 ns up and 27.3 ns down in the reader's
       model), so a model with one slew limit cannot agree with both.
     - moderate
     - Already so: the model has a slew rate of its own in each direction,
       each fitted from the block bench, and each direction is held to
       15 % of the transistors. The falling recovery is not modelled, so the
       falling agreement is the weaker one.
     - Rows ``model_up`` and ``model_down`` at every corner.
   * - K3
     - The inner loop rows run on the schematic with no wiring, which
       misses capacitance on X, such as the follower's p-well junction.
       200 fF added on X cut the inner margin by about 10 deg (96.0 to
       85.4 deg at ss_cold, code 0, 10 pF).
     - moderate
     - The schematic with no wiring is the case that found the oscillation
       and is kept. The inner loop cannot be broken inside the extracted
       cell, so the extraction is covered by its settling and loop rows,
       and a scratch run with 0.1 pF on X is recorded (Q2).
     - Rows ``inner_loop_margin``, ``settle_up_loads`` and
       ``settle_down_loads``.
   * - K4
     - The inner loop gain has two 0 dB crossings, and a margin read at the
       first one, where the loop phase is near +90 deg, would fail a stable
       loop.
     - minor
     - Already so: the bench takes the smallest distance to 180 deg over
       every crossing.
     - Row ``inner_loop_margin``.
   * - K5
     - The plan's branch currents add to 1010 uA, 1.82 mW at 1.8 V, while
       the power quoted is the simulated 1.67 mW.
     - minor
     - The datasheet quotes the simulated figure at code 128 with its run.
     - Row ``power`` at tt, code 128.

Review of the third landing
---------------------------

A clean clone of the sound buffer was run and read: CI, the schematic view
over every corner and load, the V2 catch's idle current, and full-scale
steps into 5 and 50 pF. No row failed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - RANGE = 1 switches one Cm1 plate and half of Cm2 out and halves the
       feedback factor, the three quantities that set the inner Miller loop,
       while the planned rows of that range open only the loop at VOUT.
     - serious
     - The inner loop bench, the outer loop and settling at 10, 20 and
       30 pF on the schematic at RANGE = 1, with the limits of RANGE = 0
       and the real switches in them.
     - Rows ``inner_loop_margin_wide``, ``phase_margin_schematic_wide`` and
       settling at RANGE = 1 of ``range/schematic.toml`` (``make range``,
       outside CI) at every corner, 10, 20 and 30 pF and codes 0, 128 and
       255, with the plate switches and their junctions in the schematic.
       The inner loop row passed at every corner in the CI run at 2c63198
       (61.4 deg at worst).
   * - W2
     - The offset stretch row is met by 0.2 mV (-9.78 mV at mean minus
       3 sigma over 50 samples at tt), since each fold source now carries
       more current than a pair device.
     - moderate
     - None yet. The stretch row gates nothing, and longer or degenerated
       fold sources can follow once the specification is built.
     - Stretch row ``offset`` at tt, printed in every run.

Review of the plan for the family
---------------------------------

A fresh reader worked the plan for the second output range and the
segmented 10-bit member by hand calculation. Neither is built yet, so each
finding below is covered only by the plan and stands on the pending list
until its part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - RANGE = 1, code 255 to 0 into 30 pF on the fast and slow hot
       corners: VOUT travels twice as far at the same slew rate and the
       feedback factor of 0.5 halves the unity-gain frequency, so the
       settling time doubles to about 150 ns.
     - serious
     - At RANGE = 1 one plate of Cm1 and half of Cm2 are switched out at
       V1, and a capacitor sits across the divider's upper resistor.
     - Rows ``phase_margin_wide``, ``ugf_wide``, ``ugf_ratio_wide``,
       ``settle_up_wide`` and ``settle_down_wide`` of ``range/range.toml``
       (``make range``, outside CI) at every corner; the CI run at 2c63198
       held the loop rows at every corner and settling at tt, and passed.
   * - N2
     - 10-bit ladder with 2R = 8 kOhm: the references' 5 Ohm gives up to
       0.76 LSB10 of INL with one reference and 0.49 LSB10 with both.
     - serious
     - R of 12 to 14 kOhm, and every linearity bench drives the references
       through 5 Ohm, each alone and both.
     - Not built. Pending under ``ten-bit-member``.
   * - N3
     - At a unary carry of the 10-bit ladder the unary leg leads the binary
       section by 0.6 to 1.2 ns, 10 to 19 LSB10 of glitch against 4.
     - serious
     - A midpoint delay in every unary leg matched to the binary section's
       arrival, and the VLAD capacitor scaled to keep its 4 ns pole.
     - Not built. Pending under ``ten-bit-member``.
   * - N4
     - A mode-change row at code 0 on the raw step cannot be met, since
       VOUT moves by the buffer's own offset when RANGE toggles.
     - serious
     - The row holds the move beyond that sample's own offset to 2 LSB.
     - Row ``range_change_offset`` of ``range/range.toml``, 10 fixed-seed
       samples at tt (0.044 LSB at worst in the CI run at 2c63198).
   * - N5
     - A DC sweep cannot pass a code through the 10-bit member's LOAD
       flip-flops, and a transient sweep with mismatch would take days.
     - serious
     - The DC benches drive the 14 decoded lines as static sources, Icarus
       checks all 1024 codes, and the transient benches run the front end
       on transistors.
     - Not built. Pending under ``ten-bit-member``.
   * - H1
     - Every bit leg carries a switch and the termination leg none, so
       codes 64, 128 and 192 step by up to 0.2 LSB without mismatch, about
       0.8 LSB at 10 bits.
     - moderate (serious at 10 bits)
     - At 8 bits none, since the INL and DNL rows hold (L3). At 10 bits a
       matched always-on switch in the termination leg and a share in the
       series resistors.
     - Rows ``inl`` and ``dnl`` at 8 bits. At 10 bits not built, pending
       under ``ten-bit-member``.

Review of the second range as built
-----------------------------------

The plan for the built second range (the feedback block, the switched
plates with their sizes and the planned rows) was given to a fresh reader
with the specification alone. The reader worked it by hand and in scratch
runs of the kit's devices, without the project's netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17-1
     - CI already took 29 of its 30 minutes, and the rows of RANGE = 1
       add about 200 runs of the whole DAC.
     - serious
     - Three clean-clone runs with part of the new rows in CI went past 30
       minutes (1,919 s with the loop rows at every corner and the rest at
       tt). The rows of the second range run in ``make range`` outside CI,
       and CI keeps the pull-up headroom and plate switch rows. The settle,
       carry and range change benches were shortened, with the same
       figures.
     - The CI run's wall time in the README; ``make range``; pending row
       ``range-outside-ci``.
   * - R17-2
     - With a RANGE edge of 3 ns or slower, both gate lines of the
       break-before-make decode pass 0.3 V together, so V1 drains to VSS
       through a plate switch and its hold switch for the length of the
       overlap.
     - minor
     - None. RANGE is a static pin, and the cross-coupled decode settles
       in one state, so the overlap lasts only while the edge passes. A
       scratch run of the decode with the Cm1 plate and hold switches, 10 us
       ramps up and down at five corners, drew at most 0.6 pC from V1 over
       the whole ramp. The port table asks for CMOS levels.
     - Rows ``range_change_up`` and ``range_change_down`` (0.2 ns edges);
       the scratch run only for slow edges.
   * - R17-3
     - A UGF row relative to RANGE = 0 alone would pass at 13.6 MHz, and
       the DC gain row has no RANGE = 1 case.
     - minor
     - Rows for the absolute UGF (at least 15 MHz) and the open-loop gain
       at 0.5 V (at least 75 dB) at RANGE = 1. The tap capacitor is sized
       on the extracted tap.
     - Rows ``ugf_wide`` and ``dc_gain_wide`` of ``range/range.toml`` at
       every corner (17.4 MHz and 110.9 dB at worst in the CI run at
       2c63198).
   * - R17-4
     - The Cm2 plate switch of 50 um reaches 50 Ohm at ss_hot with V1 at
       0.59 V, worse than at ss_cold.
     - minor
     - Plate switches of 120 and 60 um, with the row at every corner and
       both end codes.
     - Rows ``cm1_plate_switch``, ``cm2_plate_switch``, ``cm1_plate_zero``
       and ``cm2_plate_zero`` of ``signoff/headroom.toml``.
   * - R17-5
     - The code-0 mode-change row gave no time for its reading, while the
       switched plates kick VOUT by about 100 mV for some 20 ns.
     - minor
     - Levels read 990 ns after each edge, and the kick printed as the
       range change bench's overshoot.
     - Row ``range_change_offset``.
   * - R17-6
     - The plan's figures came from three corners, and no crossing corner
       was run at RANGE = 1.
     - minor
     - Every row at RANGE = 1 runs at the five corners in CI or in
       ``make range``. The crossing corners are not run at RANGE = 1 yet.
     - ``make range``; the crossings stand on the pending list.
   * - R17-7
     - The model had no source for its RANGE = 1 slew rates.
     - minor
     - The model bench fits the slew rates of each range from the buffer's
       slew bench at that range, and the range gain from the operating
       point at both ranges.
     - Rows ``model_up_wide`` and ``model_down_wide`` of
       ``range/range.toml``; the falling row misses at the fast corners
       (pending).
   * - R17-8
     - The kit's res_high_po model has no dependence on the body voltage,
       and the divider's halves sit 0.2 to 0.4 V apart over the substrate,
       so no simulation can show a code-dependent ratio.
     - minor
     - Both halves are drawn alike in one matched array with dummies. The
       datasheet states that the divider's nonlinearity is not simulated.
     - None by simulation.

