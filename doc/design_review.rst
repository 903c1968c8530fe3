Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the plan.
Their findings, each with a failing case worked by hand, are kept below with the fix that the plan
took and the run that now covers it. A second reading of the plan later added case S1.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A vcm replica stacked on a vbn-driven tail copy puts two current sources in series, so a few
       percent of mismatch drives vcm to about 1 V or into triode and S2 resets the top plates far
       from the preamp's common mode.
     - blocks the design
     - bias_gen makes vcm = Vgs + I·R from one PMOS copy of the bench current through one pair unit
       and a kit rppd.
     - function at every corner; noise (asserts tp and tn within 5 mV of vcm)
   * - R2
     - At slow_cold with vcm near 0.62 V, S2 has no gate overdrive and 26 mV of a -300 mV hold is
       left at the next sample, so +2 mV decides wrongly.
     - blocks the design
     - Weak-inversion pair units and a 10 kOhm resistor keep vcm at or below 0.50 V at slow_cold,
       and S2 is sized for the overload residue.
     - function (+2 mV after -300 mV) at slow_cold; sampler block bench
   * - R3
     - A 10 kOhm, 1 pF test bus recharges the bottom plates with tau = 14 ns after every S3 short, so
       the bus threshold is several percent low, and a step from a settled operating point hides it.
     - breaks testbus_agreement
     - The datasheet states the source impedances (channel 1 kOhm, bus 2 kOhm with 2 pF). The
       test-bus search runs two cycles a step and counts the second.
     - testbus
   * - R4
     - In the noise deck the floating top plates settle where gate tunnelling balances S2's leakage,
       0.2 to 0.3 V off vcm, so the preamp is linearised off its bias.
     - breaks the noise row
     - The noise deck biases S2's gate until both top plates sit within 5 mV of vcm, asserts the pair's
       load drop, checks that the S2 pole lies far below 1 MHz and integrates from there.
     - noise
   * - R5
     - A 500 MHz preamp pole with 45 fF of load needs about 110 uA a side, over the power budget.
     - margin risk
     - The preamp is specified by settling instead: within 5% at the latch_clk rise, which comes 1.5 to
       3.5 ns after phi2.
     - preamp block bench; delay; function
   * - R6
     - NAND inputs whose gate charge depends on the latch state give about 4 mV of hysteresis, so
       -2 mV after a positive decision decides 1.
     - breaks function and delay
     - outp and outn drive the source-side NMOS of each NAND. The delay bench finds the threshold from
       both latch states and prints the hysteresis.
     - delay (hysteresis_mv); function
   * - R7
     - A bisection that never sees q rise returns +24.99 mV, so thirty dead samples give a sigma of 0
       and every difference row passes.
     - false passes
     - The search checks its bracket at -25 and +25 mV, requires every transient to reach its stop and
       both outputs to sit on a rail, repeats its first bisection step at the end, and prints no figure
       when any of these fails.
     - tests/test_threshold.py on stand-ins with known thresholds, one that never flips and one that
       never decides
   * - R8
     - reset re-reads the deck and could draw a new mismatch sample at every bisection step.
     - claimed to block the design, found false
     - The sign-off header's ``.option seed`` re-seeds at every parse, so the draw is kept. The search
       changes its input with ``alter`` and reruns the transient without reset. No deck sets a seed.
     - the search's repeated first step
   * - R9
     - Supply edges placed mid phi1 and mid phi2 test a static level and an edge after the decision,
       so the row reads 0 by construction.
     - margin risk
     - Edges at the phi1a fall, the phi2 rise, the latch_clk rise and 0.3 ns after it, polarities
       alternating, each step run past its edge. The instants are measured per corner.
     - supply
   * - R10
     - The CPU plan assumed 15 s a search without basis.
     - margin risk
     - One search was timed and recorded in the README, and so was the CI wall time.
     - README
   * - R11
     - With the pair's Miller capacitance alpha is 0.67 to 0.70 and the offset sum is 3.0 mV, over
       the 2.7 mV target.
     - margin risk (stretch row)
     - C = 600 fF a side. The noise bench prints alpha from the netlist, 0.73 to 0.77 over the
       corners at 125 C (schematic), and the offset sigma is 2.24 to 2.34 mV.
     - offset_sigma and offset_sigma_stretch; noise (alpha)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The S2 reset current also flows through S1 and the 1 kOhm source. With S1 at 2 kOhm the slow
       time constant is about 4 ns, so after a 300 mV input about 2 mV stays on the plates at the end
       of a 20 ns phi1, and the delay bench, which starts from a settled point, never sees it.
     - breaks function and delay
     - The residue is specified with S1 and the source in the loop over the shortest phi1, and held
       to 50 uV by the project's own row overload_residue. With S1 at 10 um it read 51 uV at
       slow_cold and 0.5 V, so S1 was widened to 14 um (33 uV, sampler block bench, schematic). Every
       measured delay cycle follows a 300 mV cycle of the other sign.
     - overload_residue (sampler block bench, every corner); delay; function
