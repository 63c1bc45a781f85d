Design notes
============

Each entry is a failure met while building the first cut, with its cause and
the fix that went in. Figures name the run that showed them.

FVF follower lost gain to body effect
-------------------------------------

With the FVF input transistor's body at VSS, the low-frequency gain from V2 to
X was -1.4 dB and X sat at 0.16 V, at the shunt's Vdsat (loop bench, tt). The
source of the follower sits at X, so its threshold rose with X. The follower
now sits in its own p-well over deep n-well with the body tied to X.

FVF gain still short with a narrow shunt
----------------------------------------

With the body fixed, the shunt at W = 20 um still left the X/V2 gain at
-1.39 dB, because the shunt's Vdsat took most of the window under X. The
shunt was widened to W = 40 um and the gain rose to -0.12 dB (loop bench, tt).

Loop bench could not break the loop inside the buffer
-----------------------------------------------------

The first buffer tied its feedback input to VOUT inside the subcircuit, so a
Tian probe at VOUT could not open the loop. The buffer now has its own VFB
port, and ``rouse_ladder`` ties VFB to VOUT at the top level.

Linearity sweep fell back to gmin stepping
------------------------------------------

Every bit flip in the one DC sweep of 256 codes moved the ladder by up to half
of full scale, and Newton ran out of iterations at most points, so each point
went through gmin stepping (94 s a run). Raising the iteration limit of the
sweep (itl2 = 400) brought the run to 22 s with the simple mirror load.

Break-before-make drivers made the DC sweep hysteretic
------------------------------------------------------

The first break-before-make driver released each switch through a NOR gate
fed back from the other switch's gate. Around the two NOR gates that loop has
two inversions, so it is a latch that the bit input forces. A DC sweep cannot
follow a latch through its flip, and every bit change in the linearity sweep
needed true gmin stepping (7.5 min a run at tt, signoff sim, linearity). The
driver is now open loop: a chain of four long-channel inverters delays the
bit, and each switch gate is the AND of the bit and its delayed copy. A
switch still turns off at once and turns on only after the chain. The ladder
alone then sweeps all 256 codes in 6.5 s with no stepping.

Closed-loop buffer needed gmin stepping at every sweep point
------------------------------------------------------------

In HSPICE compatibility, the ngspice 45 on this machine solves every point of
a DC sweep from a cold start, as for an operating point, unless the circuit
holds an event-driven device. A diode and resistor swept flat over 101 points
took 505 iterations in HSPICE compatibility and 205 without it, and 205 again
in HSPICE compatibility with an idle adc_bridge added. The closed-loop buffer
does not converge from a cold start without gmin stepping, so every code of
the linearity sweep went through it. This also accounts for the earlier
findings. A flat sweep failed at every point, a held feedback input made the
cold start easy, and the stepping went away without HSPICE compatibility.

The linearity bench now holds an idle adc_bridge on ground. The sweep is then
event-driven, and each code starts from the solution of the code before.
Code 0 still starts cold. A later code that fails Newton from its neighbour
falls back to the cold start with gmin stepping, which happens at 9 of the 255
codes at tt and at 4 at ff_hot. Bisection in scratch copies traced these to
MOSFETs that conduct from source to drain. With ideal gate drives and
switches in place of the ladder's, only codes 1 and 2 fell back. In the buffer alone, swept over its input, only the extracted
bias and stage-3 blocks caused fallbacks, and so did the schematic bias block
with one diode-connected device written with drain and source swapped. They
are left as they are. A limit of 50 or 100 iterations per code removed none of
them, so the limit stays at 20.

Reltol is 1e-6 in the sweep. At the default, the codes with bit 0 set stopped
5 uV short on the bit-0 switch node and up to 23 nV short at VOUT at ff_hot,
which moved the printed INL and DNL in the fifth digit.

A run at tt now takes 13 s instead of 130 s, and at ff_hot 6.6 s instead of
81 s. The 256 output voltages agree with the old bench within 0.06 nV at tt
and at ff_hot, and INL, DNL and offset print the same digits (signoff sim,
linearity, tt and ff_hot, at commit fa9f386 and at commit 49e6972). The
supply and reference rows agree within 0.07 nV, and two mismatch samples at
tt within 0.1 nV.

Function bench edges with zero width
------------------------------------

The generator of the code bus printed its breakpoints with four significant
digits, so edges late in the sequence rounded onto the previous breakpoint and
ngspice stopped on a zero-time step. The generator now prints six digits.

Input pair in triode at code 0, fast and hot, low supply
--------------------------------------------------------

With a simple NMOS mirror load, the pair's drains sat at the mirror's Vgs. At
code 0, ff_hot and 1.62 V the pair was 130 mV into triode and the output sat
1 LSB low (headroom bench). The body effect from wells at VDD shrinks with the
supply, so the 1.98 V fast corners hid it. Stage 1 is now a folded cascode:
the pair's drains fold into the cascodes' sources, which sit near 0.2 V, and
the pair keeps 230 mV at that crossing.

Reference pulse on code steps
-----------------------------

The bit drivers were made break-before-make so that the two switches of a bit
never conduct together. The refpulse bench prints the highest voltage that
both gates of a bit reach at once, 21 mV for the MSB and LSB at tt, far below
the switch threshold. The remaining pulse of 16.8 mA and 2.5 pC per step
(refpulse bench, tt, before the slower gate edges below) is the switches' gate charge and the ladder's own charge
moving, not shoot-through, so it is stated in the port table instead of
removed.

Gate kick into the references at ff_cold
----------------------------------------

The first sign-off run of all corners missed our own reference-pulse row at
ff_cold: 20.7 mA into VREFH on the step from code 255 to 0, against at most
20 mA (signoff run at commit 06f7df7). The
peak was not shoot-through, since both gates stayed below 30 mV together, but
the fast falling edges of the switch gates, which couple their gate charge
straight into VREFH. We halved the last stage of each gate driver, so
the edges are about twice as slow, and lengthened the delay chain's devices
from 0.5 to 0.8 um to keep the turn-on behind the slower turn-off edge. With
the half-size stage alone the overlap rose to 127 mV at ff_cold. With both
changes the peak is 13.7 mA at ff_cold and 12.0 mA at tt, the charge is
unchanged at 2.6 pC, the overlap stays under 30 mV and the ladder settles
0.6 ns later (refpulse bench at tt, ff_cold, ff_hot and ss_hot, from
copies of the sign-off run folders).

Untrimmed offset of the first stage
-----------------------------------

The first run of all corners gave an offset of -20.9 mV at mean minus 3 sigma
over 50 mismatch samples at tt (signoff run at commit 06f7df7), twice the
specification's stretch limit of 10 mV. A short deck with the buffer alone at
0.3 V, 28 seeds at tt, found the output offset at 5.6 mV sigma, while the
ladder gave under 0.1 mV. Making one device pair nearly ideal at a time
(16 times its area) split the variance into about 65 % from the fold mirror
(XM3, XM4), 23 % from the fold sources (XM7A, XM7B) and 20 % from the input
pair, since each adds its own Vt spread times its gm over gm1.

Area costs phase, because the mirror's gate and the pair's drains load the
fold nodes. With all three pairs enlarged by four to nine times, sigma fell to
2.4 mV but the phase margin fell from 73.5 to 61.8 degrees at ff_cold and
30 pF. We kept the large mirror (l = 1.5 um, W/L unchanged so its Vdsat stays
under the fold node) and the long fold sources, and grew the pair only
2.25 times (l = 0.75 um). The fold sources at l = 2 um ran at 30 uA instead
of 40 uA from the l = 1 um bias, so their width was raised from 32 to 43 um
to bring back 40 uA and the falling slew. That gave 2.8 mV sigma over 49 seeds and 64.3
degrees at ff_cold, 30 pF and code 0 (loop bench, from a copy of the
sign-off run folder).

INL plot drawn at one column
----------------------------

The first INL plot put every code at the left edge. The plotting script read
whole-number codes, so Tcl divided integers when it mapped them to pixels. The
script now converts every value to a double as it reads it.

Falling full-scale step into 30 pF leaves the linear range
----------------------------------------------------------

On the step from code 255 to 0 into 30 pF at tt, VOUT falls to 54 mV, 29 LSB
below its final value, and settles in 66 ns (signoff sim, settle, tt, at
commit 4e41312 with the 10 and 30 pF rows added). The inner nodes of the same
run show the cause. The pair can push 80 uA into a fold node that sinks only
40 uA, so the fold cascode cuts off and A1 rises from 0.23 to 1.04 V. V2 then
falls to 0.13 V, which takes the FVF follower out of its window (X reaches
0 V), and the inner Miller loop stays open until V2 recovers. The falling
slew is the fold current over Cm1. The settling rows still hold with a wide
margin, so the circuit is unchanged. The settling rows now also run at 10 and
30 pF at every corner, and a stretch row prints the overshoot.

Dummy gates left floating
-------------------------

The first extraction of the drawn buffer held ten nfet_01v8_lvt devices where
the schematic has eight, and more pfets than the schematic too (signoff
extract, signoff/buffer.toml). The metal1 bar on a dummy's gate contacts ran
only between the outer gates and missed the diffusion columns, so the gates
floated and LVS kept the dummies as devices. The bar now spans the columns,
which tie gate, drain and source to the ring, and LVS drops them as shorted
dummies.

Alternating gate contacts below 0.26 um
---------------------------------------

In the same extraction half of the gates of the stage-3 PMOS mirror floated.
Below a gate length of 0.26 um the kit's generator puts the gate contacts of a
multi-finger device on alternate ends, and our bar only met the channel side.
XM12 and XM13A to XM13D are now drawn as single-finger units of the same width
and length (20 units, the four of XM12 in the middle), which LVS merges back
into the schematic's devices.

Stubs of the two rows shorted in the channel
--------------------------------------------

With one track per net, LVS found D2 and A2 as one net. A metal3 stub from the
upper row passed over the via stack where a metal4 stub from the lower row
landed on its own track. The channel now has a lower half for the metal4 stubs
and an upper half for the metal3 stubs, so no stub crosses a track where
another net's via stack sits. A net with stubs in both rows has a track in each
half, and the two are joined once, left of the rows.

DRC of the first clean LVS
--------------------------

The first DRC run (signoff run --only drc) failed four kinds of rule, each
found by both decks:

- Vias on all four sides of a guard ring left mcon closer than 0.19 um and
  metal1 slivers at the corners (ct.2, m1.1). The rings now have vias on the
  long sides only.
- A metal3 landing between via2 and via3 was below the 0.24 um2 minimum area
  (m3.6). The landing is now 0.5 um square.
- The via stack that feeds a MIM top plate sat 1.0 um from the bottom plate,
  which needs 1.34 um to unrelated metal3 in Magic's rules (capm.11) and
  1.2 um in KLayout's (capm.2b_a). The stack now sits 2.0 um out on a longer
  metal4 tab.

Extracted MIM capacitance counted twice
---------------------------------------

Magic's extraction of a lone 27.2 um MIM plate gives the cap_mim_m3_1 device
and also 65 fF of metal3 to metal4 capacitance between the same plates, about
4 % of the 1.5 pF device. The kit's tech file puts the MIM layer on a plane
of its own outside the metal stack, so it never shields metal3 from metal4,
and the metal4 over each top plate is counted again at the metal3-metal4
area capacitance. Every run on the extracted buffer therefore sees Cm1, Cm2
and Cy about 4 % larger than drawn. We first took this to flatter no figure.
It does: ``make mim-overlap`` removes the area share from a copy of the
extraction and reruns the loop bench, and on the layout of commit 44e3e38
the phase margin fell by 0.4 to 1.3 deg (63.7 to 62.4 deg at ff_cold,
30 pF, code 0). The error is the extraction's own, so it stays open on the
pending list with the target's figures standing in, and the datasheet
quotes the margins without it.

Carry glitch from floating switch nodes
---------------------------------------

On the step from code 128 to 127 the first ladder dropped VOUT 36 to 45 LSB
below its final value at every corner tried. Every switch of a changing bit
floated through the dead time and took the switches' charge, the MSB reached
VREFL about 0.6 ns before bits 6 to 0 reached VREFH, and the 280 um switches
slowed the recovery of the switch nodes. The ladder was redesigned in one
step (commit 24a0481):

- every bit has the same switches (70 um to VREFH, 35 um to VREFL) and the
  same driver, so every switch node moves at the same time;
- a 12 x 12 um MIM capacitor on each switch node takes the switches' charge
  through the dead time;
- the dead time is one chain of short inverters, and GH is released
  one stage before GL;
- a 10 x 10 um MIM capacitor at the middle of the MSB leg delays the MSB's
  edge by about the delay of the lower bits through the series chain;
- the units are half as long (70.5 um), so the ladder nodes recover twice as
  fast.

That took the glitch to 1.70 LSB at its worst corner (ff_cold, 10 pF), but
the reference peak rose to 21.0 mA at ff_cold, over our row of 20 mA
(signoff sim, refpulse and carry, at commit 24a0481 with the schematic
buffer).

Half-size gate pull-up let the carry glitch grow
------------------------------------------------

Halving the pull-up of each switch gate's last stage brought the reference
peak down to 14.1 mA at ff_cold, but the slower turn-on edge raised the carry
glitch to 2.29 LSB at ff_hot with 10 pF (signoff sim, refpulse and carry, at
commit 13b571f with the schematic buffer). The longer channel on the third
stage of the delay chain was then shortened from 0.5 to 0.35 um, which releases GH
earlier. The glitch fell to 1.75 LSB at ff_hot with 10 pF.

Early GH release overlapped the gates at ff_hot
-----------------------------------------------

With GH released earlier, both gates of a bit sat at 206.5 mV together on the
MSB at ff_hot, over our row of 200 mV (signoff run at commit b939bb1, on the
extracted buffer). The last stage of GL had a 1.5 um pull-down, so GL was
still falling when GH rose. The pull-down is now 3 um, as in the GH stage,
while the pull-up stays at half size. The overlap is 12.2 mV at ff_hot, the
glitch 1.79 LSB at ff_cold with 10 pF, and the reference peak 13.96 mA at
ff_cold (signoff sim, refpulse and carry, at commit 03a098e).

Falling-step undershoot grows on the extracted buffer
-----------------------------------------------------

The extracted buffer undershoots more than its schematic on the falling
full-scale step: 7.4 LSB at tt into 20 pF and 36.1 LSB at ff_cold into 30 pF,
where the schematic gave about 1.5 LSB at tt (signoff run at commit b939bb1).
The fold nodes carry about 60 fF of wiring each (xstage1_a1 62.7 fF,
xstage1_a2 60.0 fF in the same run's extraction), from the long drain columns
of the pair and the fold mirror and their tracks in the channel. In a trial
copy of the extracted netlist at commit a650bb2, removing those capacitors cut
the undershoot at tt, 20 pF from 12.5 to 4 LSB (trial run, not committed). The settling rows keep a wide margin
(76.97 ns at worst against 150 ns), so the layout is unchanged for now and
the stretch row ``overshoot`` prints the figure.

Carry glitch over 2 LSB at the fast, hot, low-supply crossing
-------------------------------------------------------------

The crossings run gave 2.05 LSB of carry glitch at ff_hot_low_supply with
10 pF, over our row of 2 LSB, while the five corners stayed at or under
1.79 LSB (make crossings at commit fa9f386). The worst step is 127 to 128,
where VLAD dips 7 LSB for about 1 ns before the MSB's edge arrives. The dip
is very sensitive to the MSB delay. With the MSB leg's capacitor at 6, 8,
10 and 12 um on a side the glitch was 5.21, 3.18, 1.96 and 4.65 LSB in the
same case (trial copies of that run's folder, not committed), so no single
size holds over every corner with margin.

A 1 pF MIM capacitor on VLAD now makes a 4 ns pole with the ladder's output
resistance. It spreads what is left of the glitch over more time than the
closed-loop buffer follows, so the peak falls while its area stays about the
same. The glitch is now at most 0.98 LSB over the five corners (ff_hot,
10 pF) and 1.21 LSB at the crossings (ff_hot_low_supply, 30 pF). The
reference charge rose from 2.15 to 2.59 pC (ss_hot) and 2.65 pC at
ss_cold_high_supply (signoff sim, refpulse and carry, on both
configurations at commit c5b770e). A settling trial at ff_cold with 30 pF
gave 31.5 instead of 30.1 ns up and 75.2 ns down, unchanged (trial copy of
the sign-off run folder at commit b939bb1, not committed). The
case stays as our row ``carry_glitch_low_supply``, on ff_hot at 1.62 V.

Bit-6 carry glitch near the limit
---------------------------------

With the MSB's delay capacitor alone, the carry of bit 6 (code 63 to 64 and
back) gave 1.67 to 1.91 LSB into 10 pF over the five corners, worst at
ss_cold, and 1.69 LSB from 191 to 192 at tt, while bit 5 gave 0.48 LSB at
tt (trial copies of the carry run folders at commit c5b770e with the code
bus changed, not committed). The MSB's capacitor lines up bit 7 with the
bits below it, but bit 6 then reaches VLAD ahead of bits 5 to 0.

Bit 6 now has its own capacitor at the middle of its leg (8 x 8 um) and the
MSB's grew from 10 to 12 um on a side, so each of the two top bits is held
back by about the delay of the bits below it. The carry bench now takes the
carrying bit as a parameter, and our row ``carry_glitch_bits`` runs bits 6
and 5 at 10 and 30 pF at every corner. Over the five corners the mid-scale
carry is now at most 0.69 LSB, bits 6 and 5 at most 0.84 LSB, and ff_hot at
1.62 V 0.93 LSB. The crossings give at most 0.93 LSB. The reference charge
rose to 2.68 pC at ss_hot and 2.75 pC at ss_cold_high_supply (signoff sim,
carry and refpulse, on both configurations at commit 9c7751e).

Behavioural model settled too fast on the fast corners
------------------------------------------------------

The first model had a single ladder pole and two real non-dominant poles
fitted to the loop's phase from a quarter to twice the unity-gain
frequency. The phase fit was within 0.3 degrees, but the model settled
faster than the transistors at every corner, by 11.5 % both ways at tt and
by 16.3 % up and 21.6 % down at ff_cold (signoff sim, model bench, five corners, on a working copy of
fbf4ce5 with the first model, before commit 922fbdd).

The loop gain of the drawn buffer has a closed-loop resonance near 100 MHz.
The phase falls from -128 to -185 degrees between 50 and 100 MHz at tt, and
the closed-loop response holds a shelf of -3 to -6 dB there. Two real poles
cannot follow that. A small step of 10 mV through the buffer alone reached
1 LSB of its final value (0.4 %) after about 26 ns, while the fitted
three-pole amplifier took 19 ns. The same small step computed from the
run's own loop gain gave the transistors' waveform, so the slow part is
linear and lies in the loop data.

- The two non-dominant poles are now a pair with a natural frequency and a
  Q, fitted to the phase up to three times the unity-gain frequency. They
  are complex on every corner (Q of 0.68 to 0.76). The rising edge then came
  within 4.7 % at every corner, and the falling edge within -16.6 % (ff_cold)
  to +10.3 % (ss_hot), in the same kind of runs.
- The ladder's single pole started at once, while the bit drivers hold
  VLAD back by their dead time. The ladder is now two equal poles with the
  same settling time to 1 LSB as the ladder bench. The rising edge is then
  within 3 % at every corner.

The falling edge is still the weaker one, because the transistors fall
through a large-signal event that the model leaves out. On a falling step
the input pair pushes 80 uA into a fold that sinks 40 uA, the fold cascode
cuts off, and V2 takes the FVF follower out of its window. On the fast
corners the output then undershoots by about 14 LSB and rings, and on
ss_hot it lands sharply at the fold current's rate. The tanh of the model
rounds both off. The model reads 14.6 % fast at ff_cold and 13.3 % slow at
ss_hot against the limit of 15 % (model bench in the sign-off run at commit
46b2bd1). A sharper slew limit on the falling side would bring
ss_hot closer and ff_cold further away, so it was not taken.

Buffer figures below the plan's budgets
---------------------------------------

The buffer misses three of the plan's budgets, although every row holds
(``make equations`` at commit 4a49eb0, design values at ss_hot, code 128,
30 pF, worked through in the datasheet's design equations):

- gm3 from V2 to VOUT is 3.82 mS against 4 mS. wp2 still lands at 5.6 times
  the unity-gain frequency, above the 4 times that we place it at.
- C2 at V2 is 0.39 pF against 0.1 pF, since the 0.25 pF MIM capacitor holds
  the inner Miller loop below the FVF's resonance. wp3 alone sits at 3.8 to
  4.2 times the unity-gain frequency, and with wp2 it forms a pair at 4.4 to
  5.8 times. The drawn buffer's wiring adds about 0.13 pF more.
- The fold mirror's 1.5 um gates put 1.45 pF on D2, so its doublet sits at
  7.4 (tt) to 8.8 (ss_hot) times the unity-gain frequency against the 20
  times of the budget.

gmff, below its 4.5 mS budget at commit 16c6f20, is 5.2 mS since the
feedforward device doubled. The phase margin is still at least 66 degrees
over loads, codes and corners. No change was made, and the misses stay in
the pending list.

Inner Miller loop oscillated on the schematic
---------------------------------------------

On its schematic with no wiring, the buffer of commit 44e3e38 never settled
into 10 pF at ss_hot and ss_cold (``signoff sim signoff/rouse_ladder.toml
settle --schematic``, 999 ns, a 227 to 263 MHz oscillation that grew after
the step), while the loop bench on the same schematic gave 79 deg. The
loop that rings is the inner Miller loop: V1 through stage 2 to V2, through
the FVF to X, and back to V1 through Cm2. The loop bench breaks the outer
loop at VOUT and never opens it. A new bench breaks it between X and Cm2
with a Tian probe while the outer loop stays closed. On the circuit of
44e3e38 it gave 3.5 to 4.1 deg at 10 pF at tt, ss_hot and ss_cold, with the
last 0 dB crossing at 239 to 285 MHz, on the FVF's own resonance (the inner
loop bench at code 128, all five corners). The drawn buffer settled only
because its wiring put about 60 fF on V2.

V2 carried only device capacitance, so the inner loop's gain stayed near
0 dB up to the FVF's resonance. We put a 0.25 pF MIM capacitor on V2 and ran
stage 2 at 100 uA, so the gain rises through 0 dB at 52 to 147 MHz and falls
back through it at 119 to 269 MHz with at least 58.3 deg (ff_cold, 30 pF;
``signoff run signoff/schematic.toml`` on the circuit of commit 8619f50).
The later changes to the falling step (below) left at least 65.9 deg on
the circuit of commit 538a546.
Trials on scratch copies at 10 pF, code 128, at tt, ss_cold and ff_cold,
not committed, ruled out the other knobs:

- 0.1 pF on V2 at the old stage-2 current gave at least 53 deg, but left
  the falling step slower.
- Cm2 reduced to 0.3 pF gave 14 to 36 deg.
- 1 or 3 kOhm in series with Cm2 gave 1.5 to 23 deg.
- Cy doubled gave 0.9 deg at tt, and Cy halved 4 to 25 deg.

A scratch copy of the inner loop bench with 0.1 pF added on X, for the
follower's p-well to deep n-well junction that no model holds, gave the same
worst margin (58.3 deg at ff_cold, 30 pF, every corner, code and load of the
row).

Falling step after the fold moved above the tail
------------------------------------------------

With 40 uA fold sources the pair pushed its whole tail into a fold that sank
40 uA, and the fold cascode cut off on every falling full-scale step. The
fold sources now carry 100 uA, and the row ``fold_over_tail`` holds their
excess over the tail at every corner. The cascode stays on through the step,
with A1 at 0.26 V.

The undershoot did not go away, and the model's falling agreement got worse.
With the fold at 100 uA, stage 2 at 100 uA and the capacitor on V2 (commit
f3799f6), the output still fell 40 LSB below its final value into 30 pF at
ff_cold on the schematic, and on the drawn buffer ``model_down`` read
-40.0 % at ff_cold and -37.7 % at ff_hot against the 15 % row (``signoff
run signoff/rouse_ladder.toml`` at commit cac0fd8). The inner
nodes of a scratch copy of the settle bench showed why. To sink the load's
slewing current the feedforward gate V1 rises about 65 mV. Stage 2's input
sits on the same V1 at the same current density, so it sinks several times
its idle current and pulls V2 to 0.05 V. X follows to 0 V, the follower turns
off and Y rises to VDD. The inner loop is then open, the pull-up is off, and
the output keeps falling until Cy has discharged and V2 has come back.

Three changes went in, each tried on the schematic and then on the drawn
buffer (scratch copies, with the model bench at all five corners):

- A catch from VDD to V2, gated by Y (XM8). At rest its gate sits at V2 and
  it is off. When the follower lets go, Y rises and the catch holds V2 near
  0.55 V instead of 0.05 V. The low-threshold device catches V2 earlier than
  a regular one. A wider one held V2 no higher, because the follower's own
  loop sets where Y settles.
- The feedforward device and stage 2's input doubled at the same 4:1 ratio,
  so V1 moves half as far to sink the load and comes back sooner. This also
  raised the loop's phase margin and lowered the FVF peaking.
- The tail at 70 uA instead of 80 uA, which lowers the slew rate and the
  current that the load asks of the feedforward device.

With the catch and the doubled device the model read -16.1 % at ff_cold and
+12.7 % at ss_cold (the same run on that circuit, which was not committed). With the tail at 70 uA as well it reads -11.4 % to
+11.8 % over the corners, and the undershoot into 30 pF fell from 44.9 to
26.7 LSB at its worst corner (``signoff run signoff/rouse_ladder.toml`` on
the circuit of commit 538a546). Trials that did not help, on scratch copies
of the schematic: a diode from Y to V2 in place of or beside the catch, a
catch gated by D11, Cy at 0.35 pF, stage 2 at 150 uA, the FVF at 150 uA,
and the feedforward device at three times its old width (12.96 against
14.0 LSB at ff_cold, 20 pF). A tail of 60 uA cut the undershoot further but
would leave the unity-gain frequency too close to its 15 MHz row.

What is left is the FVF's window. X idles only about 80 mV above the shunt's
Vdsat, and V2 must fall about 0.2 V to turn the pull-up off, so on a long
falling step the follower still lets go. The overshoot stays on the pending
list.

Supply drop inside the output mirror
------------------------------------

The budget of the drawn core allows 5 mV of static drop from a supply pin
to any device source at the fast corner's current. On the redrawn layout the
metal itself dropped only about 0.6 mV, yet the worst VDD source sat 5.57 mV
below the pin at ff_hot, code 255 (an operating point of our own on the
resistance extraction at commit 8066d5d), and 5.53 mV once stage 2 and the
feedforward device had grown (``make resistance`` at 538a546). The worst
source was a 3 um finger of the output mirror at about 35 uA, and most of the
drop lay between its source terminal and its first metal, through the
diffusion contacts that Magic's tech file gives 585 Ohm each. Rewiring could
not reach it. The output mirror's fingers are now 4.5 um wide at the same
length and count, so each microampere has more contacts, and the worst drop
is 2.0 mV (``make resistance`` at 121a91e). The mirror ratio, its pole and
every row held.

Redrawing the buffer to its resistance budgets
----------------------------------------------

The layout was redrawn with wide supply straps, wide compensation tracks,
capacitors beside their devices and shielded pairs. These failures came up
on the way, each found by LVS, DRC or the extraction and fixed in the
script:

- One track per shared net let upper-row stubs run into lower-row via pads
  (17 clashes). The channel went back to two halves, joined locally where
  no stub passes.
- D2's two halves were never joined, since no free place was common to both,
  and LVS split the net. A fallback join at the nearest free place was
  added.
- V1's via towers sat too close to the fold sources' metal3 stubs, and the
  deep n-well tap's via pad sat 0.08 um from the tap ring's metal1 (DRC).
  The clearance went from 1.1 to 1.3 um and the pad moved onto the ring.
- Metal3 overlays on X, Y and V2 shorted to Y and V2 joins that crossed
  them. The overlays now break around other nets' joins, and pieces left
  floating are dropped.
- Y and V2 joins at every free place crossed V1's tracks and added 21 fF of
  coupling between V1 and Y. Each now joins twice, beside its upper devices
  (4.5 fF).
- Magic's via2 procedure silently drew nothing for a zero-height area on a
  narrow track, which left opens, and lengthened gate vias crossed a ring's
  metal1 and shorted gates to VDD. Both were fixed in the script.
- The old follower's source reached X only through the local interconnect
  of its ring, found by reading the old script. XM9's source now has its own
  stubs.
- The planted fault that leaves out a track-join via no longer applied to
  the new join code. Its patch was rewritten, and its note says that V1 stays
  joined through its metal5 strap.

Noise analysis stopped by a save list
-------------------------------------

The first noise bench saved only VOUT, as the other benches do, and the
``noise`` command stopped with "no data saved for Noise analysis; analysis
not run", followed by "Too many iterations without convergence", which reads
like an operating-point failure. The cause is the save list, which leaves
out the noise vectors. The bench keeps every vector. With the convergence
options ``gminsteps=20 srcsteps=20`` added as well, gmin stepping failed at
all three codes at tt, and the operating point fell back to source stepping
at code 255 and to a transient one at codes 0 and 128. The defaults converge
at every code, and the figures of both operating points agree within 0.1 %,
so the bench keeps only ``itl1`` and ``itl2`` at 500 and checks that VOUT
tracks VLAD (scratch runs of ``benches/noise.sp`` at tt).
The solver is named as well. With ``.options klu`` in place of ``sparse``
the deck gave no noise result at tt, code 128 (a scratch run on the deck
of commit 69bfb80), so a user's init file that asks for KLU must not reach
it.

Plots warned under the C locale
-------------------------------

The shared gnuplot settings began with ``set encoding utf8``. On a clean
clone, run by ``.ci/run`` with an empty environment and so the C locale,
gnuplot printed "iconv failed to convert degree sign" for every plot, and
the two plot tests that expect a silent gnuplot failed (the run of
``.ci/run`` on a clean clone of commit 9aeae26). The pictures themselves
were right. pngcairo takes UTF-8 labels as they are, so the line went, and
the plots are byte for byte the same under C.UTF-8 and silent under C.

Design equations behind the circuit
-----------------------------------

The datasheet's design equations described the buffer of commit 16c6f20,
before the fold, stage 2 and the output stage changed. Three of their
figures came from a copy of the loop bench that was not committed, and the
published analysis was applied where it no longer held. The equations are
now written forward from the rows and evaluated by ``make equations`` on the
operating-point bench, which prints the MIM values, and on the loop bench,
which prints the gain from V1 to V2 at the crossing. The first run of the
small-signal model at tt gave a unity-gain frequency 7 % above the schematic
bench. The overlap capacitances and the pair's tail node that it leaves out
account for that, so the datasheet states the error rather than tuning the
model to it.


Divider tap capacitor over-compensated
--------------------------------------

The first cut of the feedback block put 0.3 pF of MIM across the divider's
upper half, an estimate of the pair's whole gate capacitance. At RANGE = 1
the gain from VFB to the pair's gate then rose from 0.50 at DC to 0.71 above
100 MHz, so the loop's unity-gain frequency came out 14 % above that of
RANGE = 0 (26.1 against 23.0 MHz, schematic loop bench, tt, 20 pF, code 128).
The tail follows the input, so the tap sees only about 0.12 pF. The MIM is
now 0.14 pF, a little above the tap's own capacitance so that any error
leaves a lead rather than a pole, and the two ranges' unity-gain frequencies
agree within 4.5 % (schematic, tt, ss_hot and ff_cold, 10 and 30 pF).

Estimated wire loads in a drawn block
-------------------------------------

The first feedback block carried 20 fF of estimated wire load on each of its
two gate lines, as the ladder's drivers do. LVS of the drawn buffer then
failed on them, since an ideal capacitor in a drawn cell's schematic cannot
be drawn. The drawn blocks take their wiring from the extraction, so the two
capacitors went.

Extracted tap drooped
---------------------

With the 0.14 pF tap capacitor of the schematic, the drawn divider's gain
from VFB to the pair's gate fell from 0.50 at DC to 0.444 at 300 MHz (-11 %,
tt), because FB now runs the whole length of the channel from the pair to
the feedback block and carries 71 fF of wiring. A 10 x 10 um capacitor rose
12.9 % at ss_hot. At 9.5 x 9.5 um (0.19 pF) the response stays within +8 %
up to 300 MHz at every corner tried and never falls below its DC value, and
the schematic alone is now over-compensated by 19 to 25 %, a lead of 4 to
6 deg at 30 MHz (loop bench on the layout of the working tree after
6a4d0e4, tt, ss_hot and ff_cold).

Plate switch above 50 Ohm at ss_hot
-----------------------------------

The plate switches were first sized at ss_cold, where V1 sits highest, to
24 and 47 Ohm at 100 and 50 um. The review of the built plan showed that
ss_hot is worse, because the lower mobility outweighs the lower V1: the
50 um switch read 49.7 Ohm there at V1 = 0.59 V (a scratch run of the
device alone). The switches are now 120 and 60 um, and the rows hold both
at every corner and at both end codes.

Half-width divider is a gain error
----------------------------------

The first planted fault of the divider, its upper half drawn at half its
width, was to be caught by the INL row at RANGE = 1. It makes a gain near
three, which the endpoint fit removes: on the schematic the INL stayed at
0.13 LSB at tt while the mid-scale output moved by 207 mV, and LVS of the
buffer alone flags the width. The gain error at RANGE = 1 now has its own
row, ``gain_wide``, which the fault trips.

Model at RANGE = 1 on the falling step
--------------------------------------

The model's RANGE = 1 dynamics were first its RANGE = 0 fit with the
gain-bandwidth and slew rates scaled by the gain, as the switched Cm1 plate
scales them. On the falling full-scale step it then settled 24.6 % sooner
than the transistors at ff_cold and 16.3 % sooner at ff_hot (model bench on
the working tree after 0c08cc6). The slew rates of RANGE = 1 are now fitted
on their own from the buffer's slew bench at that range, which left
-23.8 % and -15.2 %, since the fitted rates came out close to twice those of
RANGE = 0. The transistors undershoot by 53 mV at ff_cold and ring near
90 MHz while the FVF comes back into its window, the large-signal event of
the overshoot stretch row, and the model has no such state. The row stands
on the pending list at the fast corners.

Parameter named as a node
-------------------------

The first RANGE = 1 loop bench passed the range to its control block as a
``.csparam`` named ``range``, the name of the RANGE pin's net. In the
analyses' plots that name then read the node's voltage, not the parameter.
The decks now pass it under another name.

Kick of the switched plates
---------------------------

When RANGE rises, the switched Cm1 plate moves from V1 (about 0.6 V) to VSS,
and when it falls the plate comes back from VSS to V1, so VOUT jumps by up
to 0.3 V for about 20 ns at code 0 (range change bench, tt, 20 pF). Holding
the plate near V1's level would shrink the kick. The settling of the mode
change holds, so the hold stays at VSS, the quietest node, and the
datasheet states the kick.

CI past its 30 minutes with the second range
---------------------------------------------

The first clean-clone run of ``.ci/run`` with the second range held every
RANGE = 1 row at tt in CI, 50 mismatch samples of the DNL at RANGE = 1
among them, and ran the configurations other than the DAC's own beside it
at the lowest priority (commit a548d8a). The DAC's own rows alone took
1453 s, because its runs use every core: their run times add up to about
11,500 s, 4,100 s of them the linearity sweeps, whose one run at ff_cold
takes 776 s. The side configurations then got few cycles, and at 30
minutes ``signoff/range.toml`` had finished 60 of its runs, so the run was
stopped. The linearity sweep needs about 120 Newton iterations a code at tt
and 1,150 at ff_cold, and neither itl2, the tolerances, gmin, the solver
nor the sweep's warm bridge changed that (scratch runs of 6 and 20 codes).
A run at commit 31b067a, with fewer rows of RANGE = 1, was stopped at 20
minutes, when its side configurations had barely started. The settle,
carry and range change benches then ended sooner (39c2e6d, whose run was
stopped at 23 minutes for the same reason): each edge now has 500 ns
(settle, range change) or 250 ns (carry) to settle before the next, in
place of 1 us and 400 ns. On the present circuit the carry glitch came out
the same to five digits (tt and ff_hot, 30 pF, bit 7) and the settling
times within 0.6 ns (tt and ss_hot, 30 pF, both ranges). A run at commit
2c63198, with the loop rows of RANGE = 1 and the schematic's inner loop at
every corner and the settling, gain and mode change rows at tt, passed in
1,919 s, still past 30 minutes. The rows of the second range now run in
``make range`` outside CI, and CI keeps the pull-up headroom and plate
switch rows, which are operating points.
