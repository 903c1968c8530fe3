Crossings of the ranges
=======================

The four sign-off corners pair slow transistors with worst-case passives and low supply, and fast
transistors with best-case passives, high supply and cold. The specification's ranges also allow
the crossings below, and each block bench and the function bench is run once at each of them,
outside CI. Every figure here is from the schematic (transistors, kit junction areas, estimated
wire loads), with the SR latch that holds its output without runts, S3 of one finger and tail and
bias units of two 20 um fingers.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 12 40

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Passives
     - What it stresses
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - switch resistance and vcm (the sign-off corner of that name)
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
     - leakage of the floating plates with the least gate drive
   * - fast_hot_high
     - ff
     - 1.32 V
     - 125 C
     - bcs
     - leakage of the floating plates, largest switch charge
   * - slow_hot_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
     - preamp gain and tail headroom with the shortest resistors
   * - fast_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - phase timing and preamp output common mode with the longest resistors

The corners are defined in ``signoff/crossings/crossings.toml``, which includes the locked limits
and lists the schematic cells itself, so that the block benches keep their blocks once the drawn
core replaces them in the main configuration. It lies outside ``signoff/*.toml``, so CI never runs
it. ``make crossings`` runs the 25 cases two at a time and keeps each log in ``build/crossings/``.
One case is run by hand with::

   signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING

where BENCH is one of block_phase_gen, block_sampler, block_preamp, block_strongarm and function.
The whole set took 7.5 to 20 minutes of wall time on this machine, depending on its other work.

Results
-------

Whole circuit
~~~~~~~~~~~~~

The function bench (14 decisions at 2 mV, both common-mode ends, after 300 mV of the other sign
and 2 mV of the same) made no wrong decision at any crossing, so function_corners is met there,
and the held output moved at most 2.39% of vdd. The noise bench
was also run by hand at the two crossings with the least preamp gain (``signoff sim
signoff/crossings/crossings.toml noise --corner fast_hot_low``, and slow_hot_bcs); it is not part
of ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - slow_hot_bcs
     - fast_cold_wcs
   * - function errors (of 14)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - noise_mv at 125 C (at most 0.8)
     - not run
     - 0.388
     - not run
     - 0.389
     - not run

Phase generator
~~~~~~~~~~~~~~~

Every target is met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (target)
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - slow_hot_bcs
     - fast_cold_wcs
   * - phi1a lead, ns (> 0)
     - 0.56
     - 0.39
     - 0.29
     - 0.58
     - 0.26
   * - nonoverlap, ns (at least 0.2)
     - 0.55
     - 0.37
     - 0.27
     - 0.58
     - 0.23
   * - latch_clk after phi2, ns (1.5 to 3.5)
     - 2.96
     - 1.90
     - 1.79
     - 2.05
     - 2.44
   * - phi1 high, ns (at least 20)
     - 24.6
     - 24.7
     - 24.8
     - 24.6
     - 24.8
   * - edge, ps (at most 150)
     - 97
     - 91
     - 73
     - 115
     - 60
   * - power, uW
     - 15.6
     - 20.3
     - 34.8
     - 16.1
     - 30.1

The nonoverlap is the smaller of the two edges (nonoverlap_fall_ns and nonoverlap_rise_ns). The
bench loads phi1_chan and phi1_bus with two 14 um switch gates each, as S1 is drawn; the first
figures of this table were taken with 10 um, which gave edges 7 to 13 ps faster. This table was
run again for the phase generator alone.

Sampler
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (target)
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - slow_hot_bcs
     - fast_cold_wcs
   * - overload residue, uV (at most 50)
     - 38.5
     - 0.24
     - 0.02
     - 3.26
     - 0.02
   * - S2 charge step, mV (at most 20)
     - -21.9
     - -37.3
     - -47.3
     - -30.7
     - -33.0
   * - held common mode, mV
     - 12.3
     - -51.1
     - -35.7
     - 17.5
     - 31.6
   * - alpha
     - 0.815
     - 0.768
     - 0.772
     - 0.782
     - 0.798

- The residue row (overload_residue) is met everywhere, and slow_cold stays the worst case.
- The S2 charge step misses the plan's 20 mV at every crossing, as it does at the sign-off corners
  (38 mV at fast_cold). The largest step is 47.3 mV at fast_hot_high. The phi2 dummies take the
  charge back before the latch clock, and no row moves with it.
- At 125 C on fast transistors the held common mode ends 36 to 51 mV below its reset level,
  where the four sign-off corners stay 7 to 34 mV above it. Leakage of the off switches at
  125 C pulls the floating plates down during the 25 ns hold. The preamp then runs 51 mV below
  vcm, with its tail deeper in triode than the preamp bench shows.

Preamplifier
~~~~~~~~~~~~

The preamp bench biases the block from its own replica of bias_gen (one tail unit and one pair
unit on a 20 um rppd, each fed 10 uA), so vcm below is that replica's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (target)
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - slow_hot_bcs
     - fast_cold_wcs
   * - gain (at least 5)
     - 7.20
     - 4.46
     - 4.73
     - 4.13
     - 8.06
   * - output common mode, V (at least 0.70)
     - 0.764
     - 0.764
     - 0.999
     - 0.796
     - 0.982
   * - settling to 5%, ns (before latch_clk)
     - 1.59
     - 1.43
     - 1.47
     - 1.40
     - 1.69
   * - vcm, V (at most 0.50)
     - 0.493
     - 0.270
     - 0.270
     - 0.361
     - 0.402
   * - tail current, uA (60)
     - 52.4
     - 62.3
     - 63.1
     - 56.0
     - 56.1
   * - tail above Vdsat, mV (at least 50)
     - 29.3
     - -43.8
     - -37.3
     - -40.2
     - 34.3
   * - input noise, uV
     - 122
     - 221
     - 212
     - 235
     - 112

- The gain misses 5 at the three hot crossings. The lowest, 4.13 at slow_hot_bcs, is below the
  4.7 of slow_hot, because bcs resistors shorten the loads by 10%. The pair is in weak inversion,
  so its gm per current falls as the temperature rises.
- The tail headroom misses 50 mV at every crossing, as at the sign-off corners. It is 40 to 44 mV
  below Vdsat at fast_hot_low and slow_hot_bcs, where the low vcm leaves the tail in triode. The
  tail still carries 52 to 63 uA.
- Settling ends before latch_clk at every crossing (compare the phase generator's latch_clk
  delay), so the latch sees the held difference.

StrongARM latch
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - slow_hot_bcs
     - fast_cold_wcs
   * - resets every node, decides every cycle
     - yes
     - yes
     - yes
     - yes
     - yes
   * - delay at 1 to 8 mV, ns
     - 0.46
     - 0.24
     - 0.25
     - 0.36
     - 0.30
   * - output that stays high, minimum, V
     - 0.47
     - 0.41
     - 0.51
     - 0.43
     - 0.53
   * - differential kickback, mV
     - 5.9
     - 5.0
     - 5.1
     - 5.1
     - 5.7
   * - power, uW
     - 3.4
     - 5.1
     - 7.4
     - 4.1
     - 6.0

The losing output dips to 0.41 V at fast_hot_low, a little below the 0.42 V seen at the sign-off
corners. The SR latch still decides right at every crossing (function bench above).

Bias generator
~~~~~~~~~~~~~~

bias_gen has no bench of its own. It runs inside the function and sampler benches, which pass at
every crossing, and its structure is the preamp bench's replica, whose vcm stays at or below
0.493 V (slow_cold). Its total current (at most 30 uA) is not measured at the crossings.

Open items
----------

- Preamp gain below 5 at fast_hot_low (4.46), fast_hot_high (4.73) and slow_hot_bcs (4.13),
  schematic, preamp bench. The rows that rest on the gain are met there (function, noise).
- Tail headroom below 50 mV at every crossing, as at the sign-off corners.
- S2 charge step above 20 mV at every crossing, as at the sign-off corners.
- Held common mode 36 to 51 mV below reset at 125 C on fast transistors.
- bias_gen's current is not measured at the crossings, because no bench prints it.

No circuit was changed for the crossings. The noise bench was run at two crossings only, and the
offset, delay and threshold benches were not run at any crossing.
