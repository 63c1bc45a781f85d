Crossing corners
================

The five corners of the specification pair slow devices with 1.62 V and high
resistors and capacitors, and fast devices with 1.98 V and low ones. The
specification's ranges (1.62 to 1.98 V, -20 to 85 C) also allow the
crossings below, and the specification asks for each block's shortest bench
to be run there once, outside CI, before the corners count as closed.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 14 30

   * - Corner
     - Devices
     - VDD
     - Temp.
     - R and C
     - What it stresses
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -20 C
     - high
     - slow and cold with the widest gate swing
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast and hot with the least headroom
   * - ss_hot_low_passives
     - ss
     - 1.62 V
     - 85 C
     - low
     - slow devices against small capacitors and ladder resistors
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 85 C
     - high
     - fast devices against large capacitors and ladder resistors

The temperature and supply of the two corners of passives against
transistors were chosen as follows:

- Slow devices with low passives are run hot at 1.62 V. Small MIM
  capacitors raise gm1/Cm1 while slow devices hold the non-dominant poles
  low, and the smaller capacitor at Y damps the FVF less. The five corners
  put the least FVF shunt headroom (code 0) and the slowest settling at
  ss_hot, and 1.62 V leaves the switches their least gate drive against the
  low ladder resistors. The loop bench at this corner run cold instead gave
  65.1 degrees of phase margin (code 0, 30 pF) and 2.11 dB of FVF peaking,
  against 66.1 degrees and 1.97 dB hot, both well inside their rows, so
  headroom and the ladder decided for hot.
- Fast devices with high passives are run hot at 1.98 V. Large capacitors
  help the loop here, so the exposed block is the ladder. The reference
  charge per code step grows with the gate swing of the switches and with
  the ladder's capacitance, and the five corners drew the most at ff_hot.
  Run cold instead, the reference-pulse bench gave 2.86 pC against 2.91 pC
  hot.

The two screening runs were made at commit 0875b18 with ``signoff sim
crossings/crossings.toml loop --corner ss_hot_low_passives --at
temp=-20,85`` and the same for ``refpulse`` at ff_hot_high_passives.

Configuration and command
-------------------------

The crossings are in ``crossings/crossings.toml``, a configuration of kind
models beside ``signoff/`` so that CI, which runs every configuration in
``signoff/``, does not run it. It uses the same benches, library and
measurement scripts as ``signoff/rouse_ladder.toml``. It cannot include the
locked limits, because included files add up and their five corners and
every row would run here too, so each row is repeated with the same figure,
limit and points. signoff accepts this. ``signoff validate`` finds the keys
valid, and the lock check passes with the note "this configuration includes
no locked \*.limits.toml, so its limits are its own".

The run is started from the project's root::

    make crossings

which runs ``signoff run crossings/crossings.toml -j 2 --out
build/crossings`` and writes nothing outside ``build/``. It takes about
5 minutes on two cores.

The rows are the specification's ``ugf``, ``phase_margin`` (10 to 30 pF),
``phase_margin_ends``, ``fvf_peaking``, ``dc_gain``, ``settle_up``,
``settle_down`` and ``inl``, the stretch rows ``settle_up_fast`` and
``settle_down_fast``, and the project's ``fvf_gain``, headroom rows,
``startup`` and reference-pulse rows. These are left out:

- ``dnl`` and ``offset``, which need mismatch samples,
- ``function`` and ``power``, which are not block benches,
- ``model_up`` and ``model_down``, whose bench is not built,
- ``inl_50_ohm_references``, a listed case outside the port table,
- the project's rows at 1.62 V on the fast corners
  (``headroom_pair_low_supply``, ``settle_down_low_supply``,
  ``inl_low_supply``), because ff_hot_low_supply runs every row there.

Results
-------

All figures come from one run of ``make crossings`` at commit 0875b18, on
the schematic with estimated wire loads. The run ended ``SIGNOFF PASS``,
with all 20 rows met at every crossing and both stretch rows met. Each entry
is the worst figure of that row at that corner, over the row's loads and
codes (``build/crossings/spec/values.csv``).

.. list-table::
   :header-rows: 1
   :widths: 24 14 15 15 16 16

   * - Row
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_hot_low_passives
     - ff_hot_high_passives
   * - ugf
     - at least 15 MHz
     - 25.8
     - 24.0
     - 25.0
     - 19.9
   * - phase_margin
     - at least 55 deg
     - 70.0
     - 66.4
     - 65.9
     - 70.6
   * - phase_margin_ends
     - at least 55 deg
     - 69.6
     - 66.6
     - 66.1
     - 70.5
   * - fvf_peaking
     - at most 3 dB
     - 2.09
     - 1.91
     - 1.97
     - 1.77
   * - fvf_gain
     - at least -0.5 dB
     - -0.112
     - -0.128
     - -0.121
     - -0.127
   * - dc_gain
     - at least 75 dB
     - 122.9
     - 114.3
     - 116.1
     - 116.1
   * - settle_up
     - at most 150 ns
     - 39.3
     - 38.2
     - 37.2
     - 46.3
   * - settle_down
     - at most 150 ns
     - 38.1
     - 39.1
     - 43.9
     - 46.3
   * - inl
     - at most 1 LSB
     - 0.046
     - 0.060
     - 0.060
     - 0.046
   * - headroom_tail
     - at least 50 mV
     - 407
     - 348
     - 199
     - 649
   * - headroom_pair
     - at least 50 mV
     - 691
     - 297
     - 412
     - 342
   * - headroom_mirror
     - at least 50 mV
     - 111
     - 76
     - 118
     - 80
   * - headroom_cascode
     - at least 50 mV
     - 348
     - 212
     - 213
     - 207
   * - headroom_fvf_follower
     - at least 0 mV
     - 491
     - 348
     - 390
     - 357
   * - headroom_fvf_shunt
     - at least 0 mV
     - 75
     - 59
     - 47
     - 49
   * - headroom_feedforward
     - at least 50 mV
     - 388
     - 351
     - 347
     - 348
   * - startup
     - at most 2 LSB
     - 0.045
     - 0.061
     - 0.059
     - 0.066
   * - ref_peak_current
     - at most 20 mA
     - 13.9
     - 9.2
     - 9.6
     - 13.1
   * - ref_charge
     - at most 3 pC
     - 2.92
     - 2.21
     - 2.31
     - 2.91
   * - switch_gate_overlap
     - at most 200 mV
     - 23
     - 21
     - 22
     - 29

No row missed, so no block needed a change and no case was listed. The
stretch rows ``settle_up_fast`` and ``settle_down_fast`` repeat the settling
figures against 100 ns.

We compared each figure with the worst over the five corners and the
project's rows at 1.62 V on the fast corners, as the README gives them (run
at f10fb76, whose circuits differ from these only in comments). Only the
reference charge is worse by more than a few percent.

Reference charge at 1.98 V with high passives
---------------------------------------------

The reference charge reaches 2.92 pC at ss_cold_high_supply and 2.91 pC at
ff_hot_high_passives, 3 % under the 3 pC limit, against 2.63 pC at the worst
of the five corners. Both are drawn from VREFL on the step from code 255
to 0. The five corners never pair 1.98 V with high passives, and both raise
the charge. The locked corners were run for comparison with ``signoff sim
signoff/rouse_ladder.toml refpulse --corner ss_cold,ff_hot`` at 0875b18.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 12 30

   * - Corner
     - Devices
     - VDD
     - Temp.
     - R and C
     - Reference charge
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
     - 2.51 pC
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -20 C
     - high
     - 2.92 pC
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
     - 2.63 pC
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 85 C
     - high
     - 2.91 pC

The charge rises 16 % from 1.62 to 1.98 V, a 22 % wider gate swing, so
most of it scales with the swing of the switch gates. The high passives add
about 11 % at 1.98 V. The row is met, so the landed ladder needs no change.
A change to the switches or their drivers must be checked at these two
crossings, since they now set the worst case of this row.

Rerunning after a change
------------------------

The ladder rows (``inl``, ``settle_up``, ``settle_down``, ``startup`` and
the reference-pulse rows) depend on the switches and drivers of the
ladder. After a change to the ladder, ``make crossings`` is run again and
the table above is replaced from the new ``build/crossings/spec/values.csv``,
with the new commit named in the first sentence of the results.
