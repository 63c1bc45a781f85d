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

The crossings are in ``crossings/crossings.toml`` and
``crossings/headroom.toml``, configurations of kind models beside
``signoff/`` so that CI, which runs every configuration in ``signoff/``, does
not run them. They use the same benches, library and measurement scripts as
``signoff/rouse_ladder.toml`` and ``signoff/headroom.toml``. The first lists
the drawn buffer with its layout, so its rows run on the extracted buffer and
the schematic ladder. The headroom bench reads each device's Vdsat by its
schematic name, so the headroom rows run on the schematic, as they do in CI.
Neither can include the locked limits, because included files add up and
their five corners and every row would run here too, so each row is
repeated with the same figure, limit and points. ``signoff validate`` finds
the keys valid, and the lock check passes with the note "this configuration
includes no locked \*.limits.toml, so its limits are its own".

The run is started from the project's root::

    make crossings

which builds the layout and then runs ``signoff run crossings/crossings.toml
-j 2 --out build/crossings`` and ``signoff run crossings/headroom.toml -j 2
--out build/crossings_headroom``. It writes nothing outside ``build/`` and
took 8 minutes on two cores at 8bc3d5d.

The rows are the specification's ``ugf``, ``phase_margin`` (10 to 30 pF),
``phase_margin_ends``, ``fvf_peaking``, ``dc_gain``, ``settle_up``,
``settle_down`` and ``inl``, the stretch rows ``settle_up_fast`` and
``settle_down_fast``, and the project's ``fvf_gain``, settling at 10 and
30 pF with its stretch overshoot row, ``carry_glitch``,
``carry_glitch_bits``, headroom rows,
``startup`` and reference-pulse rows. These are left out:

- ``dnl`` and ``offset``, which need mismatch samples,
- ``function`` and ``power``, which are not block benches,
- ``model_up`` and ``model_down``, whose command bench is run at the five corners,
- ``inl_50_ohm_references``, a listed case outside the port table,
- the project's rows at 1.62 V on the fast corners
  (``headroom_pair_low_supply``, ``settle_down_low_supply``,
  ``inl_low_supply``, ``carry_glitch_low_supply``), because
  ff_hot_low_supply runs every row there.

Results
-------

The first run on the redesigned ladder (``make crossings`` at commit
fa9f386) missed ``carry_glitch`` at ff_hot_low_supply with 10 pF, at
2.05 LSB against 2 LSB, while every other row was met. The ladder then got
a 1 pF filter on VLAD (the design notes give the cause and the fix), and the
case is kept as the project's row ``carry_glitch_low_supply``.

After that fix, a trial on the real buffer found the carry of bit 6 near
the limit, and bit 6 got its own delay capacitor (the design notes give it).
Bits 6 and 5 now have the project's row ``carry_glitch_bits``, repeated
here. The buffer has changed since (the fold above the tail, stage 2 at
100 uA with a capacitor on V2, the catch on V2, the doubled feedforward
device, the 70 uA tail and the wider output mirror), so the crossings were
run again. The figures below come from ``make crossings`` at commit 8bc3d5d
(8 minutes on two cores), on the extracted buffer and the schematic ladder
(headroom rows on the schematic). Both configurations ended ``SIGNOFF
PASS``. Every row is met at every crossing and both settling stretch rows
are met. The stretch row ``overshoot`` misses at 30 pF, as it does at the
five corners. Each entry is the worst figure of that row at that corner,
over the row's loads, codes and carries (``values.csv`` under
``build/crossings/spec`` and ``build/crossings_headroom/spec``). The
project's rows added with the changed buffer (``fold_over_tail`` and the
rows of ``signoff/schematic.toml``) are not repeated here.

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
     - 22.9
     - 21.2
     - 21.9
     - 17.8
   * - phase_margin
     - at least 55 deg
     - 71.1
     - 68.1
     - 67.4
     - 72.3
   * - phase_margin_ends
     - at least 55 deg
     - 70.8
     - 68.7
     - 68.0
     - 72.4
   * - fvf_peaking
     - at most 3 dB
     - 2.36
     - 2.14
     - 2.23
     - 2.10
   * - fvf_gain
     - at least -0.5 dB
     - -0.112
     - -0.128
     - -0.121
     - -0.127
   * - dc_gain
     - at least 75 dB
     - 115.7
     - 107.7
     - 109.3
     - 109.6
   * - settle_up
     - at most 150 ns
     - 49.9
     - 43.4
     - 42.9
     - 56.9
   * - settle_down
     - at most 150 ns
     - 48.7
     - 43.8
     - 44.9
     - 55.2
   * - settle_up_loads
     - at most 150 ns
     - 50.9
     - 45.1
     - 44.6
     - 58.4
   * - settle_down_loads
     - at most 150 ns
     - 51.6
     - 54.5
     - 55.3
     - 58.0
   * - overshoot
     - at most 4 LSB (stretch)
     - 13.4
     - 25.3
     - 25.5
     - 9.4
   * - inl, 2 Ohm references
     - at most 1 LSB
     - 0.150
     - 0.244
     - 0.245
     - 0.175
   * - carry_glitch
     - at most 2 LSB
     - 0.18
     - 0.84
     - 0.70
     - 0.24
   * - carry_glitch_bits
     - at most 2 LSB
     - 0.75
     - 0.66
     - 0.73
     - 0.62
   * - headroom_tail
     - at least 50 mV
     - 414
     - 358
     - 209
     - 659
   * - headroom_pair
     - at least 50 mV
     - 690
     - 296
     - 411
     - 341
   * - headroom_mirror
     - at least 50 mV
     - 112
     - 77
     - 118
     - 81
   * - headroom_cascode
     - at least 50 mV
     - 304
     - 161
     - 160
     - 156
   * - headroom_fvf_follower
     - at least 0 mV
     - 495
     - 350
     - 393
     - 360
   * - headroom_fvf_shunt
     - at least 0 mV
     - 74
     - 63
     - 51
     - 53
   * - headroom_feedforward
     - at least 50 mV
     - 414
     - 384
     - 382
     - 383
   * - startup
     - at most 2 LSB
     - 0.032
     - 0.198
     - 0.200
     - 0.081
   * - ref_peak_current
     - at most 20 mA
     - 15.2
     - 9.2
     - 8.8
     - 14.5
   * - ref_charge
     - at most 3 pC
     - 2.75
     - 2.12
     - 2.18
     - 2.71
   * - switch_gate_overlap
     - at most 200 mV
     - 9
     - 9
     - 9
     - 12

The stretch rows ``settle_up_fast`` and ``settle_down_fast`` repeat the
settling figures against 100 ns.

The mid-scale carry glitch is largest on fast devices at 1.62 V (0.84 LSB)
and on slow devices with low passives (0.70 LSB), both hot. At 1.98 V it
stays under 0.25 LSB. The reference charge is largest at 1.98 V with high
passives (2.75 pC at ss_cold_high_supply and 2.71 pC at
ff_hot_high_passives), about 2 % over the worst of the five corners
(2.68 pC at ss_hot in the CI run at the same commit).

Rerunning after a change
------------------------

The ladder rows (``inl``, the settling rows, ``carry_glitch``, ``startup``
and the reference-pulse rows) depend on the switches and drivers of the
ladder. After a change to the ladder or the buffer, ``make crossings`` is
run again and the table above is replaced from the new ``values.csv``
files, with the new commit named in the results.
