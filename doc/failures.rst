Design failures
===============

Each failure met while building the comparator, with its cause and the fix. Figures are from the
schematic at the bench and corner named. Open items are marked as such and are also listed in
``signoff/pending`` where they touch a row of the specification.

Sampler
-------

Overload residue at slow_cold
   With S1 at 10 um the top plates kept 51 uV (input-referred) of a -300 mV hold at the end of a
   20 ns phi1 (sampler block bench, slow_cold, common mode 0.5 V). Cause: the reset current also
   flows through S1 and the 1 kOhm source, and S1 sees 0.65 V on one side during the overload.
   Fix: S1 widened to 14 um, 30 uV at slow_cold and 22 uV at slow_hot.

S2 charge step at fast_cold (open)
   Opening S2 moves the top-plate common mode by 38 mV at fast_cold, 29 mV at typical and 17 mV at
   slow_cold (sampler block bench), against a plan target of 20 mV. Cause: the channel charge and
   overlap of an 8 um S2, which slow_cold needs for the residue. A narrower S2 (5 um) still gave
   25 mV at fast_cold and left 250 uV of residue at slow_cold. The step is common mode and eats
   into the preamp tail's headroom. Planned fix: half-size dummy switches on a complementary phase.

Preamp and bias
---------------

Gain at slow_hot (open)
   The gain reaches 4.7 at slow_hot with 21.5 um loads (preamp block bench, 1.05 V), against a
   plan target of 5. Cause: the 0.70 V output common mode caps I·R near 0.35 V, and the pair's
   output conductance at L = 0.5 um costs the rest. Longer loads give more gain but miss the
   1.5 ns settling.

Tail headroom (open)
   The tail sits -22 to +31 mV from its Vdsat over the corners (preamp block bench), against a plan
   target of 50 mV. Cause: vcm at or below 0.50 V at slow_cold leaves about 0.12 V for the tail,
   and a weak-inversion tail needs 0.10 to 0.16 V. The plan's two rules cannot hold together with
   this kit. The tail current falls to 51 to 56 uA, which the loads are sized for.

vcm resistor too short
   A 10 um rppd under the vcm replica starved the tail (0.09 V, 48 uA). Fix: 20 um, which keeps vcm
   at 0.493 V at slow_cold.

Tail unit lost current at slow_cold
   A 20/1 um tail unit carried 20% less than its diode. Cause: DIBL between the diode's 0.37 V and
   the tail's 0.13 V. Fix: 40/2 um units with eight fingers.

Phase generator
---------------

Nonoverlap too short
   phi1 to phi2 nonoverlap was 0.13 ns at typical (phase_gen block bench). Cause: a NOR3 and two
   inverters are too fast. Fix: weak NOR3 pull-ups and a six-inverter chain with two L = 0.3 um
   stages, 0.23 ns at fast_cold.

latch_clk late at slow_cold
   latch_clk came 3.43 ns after phi2 at slow_cold. Cause: a minimum inverter on the slow RC ramp and
   a PMOS-stacked NOR on the output. Fix: a larger first inverter, a NAND and inverter output stage
   and 36 kOhm instead of 50 kOhm, 1.75 to 3.07 ns over the corners.

Slow phi1 edge
   phi1's rising edge took 143 ps at slow_hot and 1.05 V. Cause: the weakened NOR3 drove the select
   NANDs directly. Fix: two restoring inverters after the NOR3.

Benches and measurement code
----------------------------

Lists joined by minus signs
   The common-mode shift of a stand-in with a known spread read 2.04 mV instead of 3.15 mV. Cause:
   ngspice reads ``compose`` values and ``alter`` vectors as expressions, so "1.1 -0.47" became one
   entry. Fix: every value that can be negative is written in parentheses, and the decision sequence
   checks that its vectors have equal length.

Slow operating point
   Every bisection step spent 0.73 s on the operating point (1,480 iterations, source stepping)
   before its transient (offset bench, typical). Fix: ``noopiter`` sends the solver straight to
   gmin stepping, which converges in about 200 iterations, and a search fell from 27.5 s to 22.5 s.

Noise deck
   The first noise run aborted because the channel source had no AC value, and the first estimate of
   the sampled noise integrated the top plate alone, which gave 0.43 mV (kT/Cp rather than
   kT/(C+Cp)). Fix: the probe current drives both analyses, and the sampled noise is taken on
   tp - alpha·bp, the charge that the top plate keeps when S2 opens (0.18 mV at typical, 125 C).
