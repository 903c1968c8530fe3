Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the plan.
Their findings, each with a failing case worked by hand, are kept below with the fix that the plan
took and the run that now covers it. A second reading of the plan later added case S1, a review of
the first circuit cases C1 to C4, a review of the plan for the drawn core cases D1 to D5, a review
of the finished comparator cases E1 to E5, and a review of the plan for the offset trim cases T1
to T5.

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
     - overload_residue (overload bench on the whole circuit, every corner); delay; function

Review of the first circuit
---------------------------

The landed schematic was read block by block and run at fast_cold and slow_cold (block benches) and
at the four corners (a four-decision deck). Four cases remained.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A decision that keeps the last one lifts the held output while the losing StrongARM output
       dips, because that output drove the NAND's pull-up directly. A 2 mV decision after 2 mV of
       the same sign moved q by 14.4% of vdd at typical, 12.1% at slow_hot and 19.3% at fast_cold
       (function bench with the new judgement, schematic).
     - breaks "holds each decision for a full cycle"
     - The function benches count a cycle as wrong when an output crosses mid-supply twice or a held
       output leaves its rail by more than 10% of vdd, print the largest excursion, and include
       equal-sign 2 mV pairs at both common-mode ends. The SR latch takes outp and outn through
       input inverters, and each pull-up is gated off by the other side's inverter. At most 2.39%
       at every corner (function, schematic).
     - function_corners; function_typical; core_function; tests/test_sequence.py (stand-ins that
       glitch by 12% and 9.5%, and that cross twice)
   * - C2
     - The noise bench held the StrongARM in reset, so the latch's own noise never entered the
       estimate.
     - estimate incomplete
     - The latch's input-referred density at the start of evaluation (latch_clk high, equal inputs)
       is integrated to 1/(2T), where T runs from the latch_clk 50% point until the outputs have
       fallen by one PMOS threshold. It is printed as latch_mv and added in quadrature: 0.189 mV of
       0.403 mV at fast_cold, 125 C (noise bench, schematic).
     - noise; tests/test_noise.py (known latch share on a stand-in)
   * - C3
     - The noise bench's first operating points fell back to a transient one at typical and both
       slow corners.
     - measurement risk
     - The transient fallback is off, the floating nodes have nodesets, and the S2 gate is found by
       DC sweeps that start each point from the one before and a fresh operating point that confirms
       the plates within 5 mV. An analysis that does not run leaves a failing value, so no figure is
       printed.
     - noise at the four corners; tests/test_noise.py (a stand-in with no operating point)
   * - C4
     - No statement that no stability or start-up row applies.
     - documentation
     - The README says why: no block has feedback and none is self-biased.
     - README

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Once comparator_core has its layout key every deck simulates the extracted GDS, so a fault
       that patches circuits/strongarm.spice alone reaches no simulation and is never caught.
     - blocks the landing
     - The StrongARM reset fault patches the schematic and the layout script together and is
       rebuilt by make layout. The swapped MIM plates are a patch of the layout script, rebuilt the
       same way.
     - faults of signoff/comparator.toml (function_corners) and signoff/core.toml (lvs)
   * - D2
     - The sampler block bench instantiates sampler, preamp and bias_gen by name, which the main
       configuration no longer supplies, so overload_residue could not run.
     - blocks the landing
     - The residue is measured in a whole-circuit deck (benches/overload.sp) from xdut.xcore.tp and
       tn on the extracted core, just before the second phi1a fall after a -300 mV hold, with the
       clock's high time cut so that phi1 lasts its guaranteed 20 ns. The block benches run in the
       crossings configuration, which lists the schematic blocks, and say so.
     - overload_residue at every corner
   * - D3
     - Magic extracts one device a finger, so a search and CI grow with the number of fingers.
     - margin risk on CI time
     - The tail units are drawn and simulated with two 20 um fingers each (12 tail devices instead of
       48), and bias_gen's units match them. One search on the extracted core takes 25.8 s at typical
       (offset bench, one core, other work on the machine), against 16.4 s on the schematic.
     - README run time
   * - D4
     - ABA over BAB is not common centroid across two rows, and a top plate routed round the array
       gains 5 to 10 fF on one side only.
     - breaks the common-centroid requirement; margin risk
     - Each side of the preamp pair is six single-finger 6/0.5 um halves, ABABAB over BABABA. The tp
       and tn routes are mirror images about the axis between the rows, except that each jumper into
       its inner pair sits in the opposite outer gap, so both have equal lengths and neither crosses
       the other. They need no TopMetal2 crossing at all.
     - lvs; cm_shift and testbus_agreement on the extracted core
   * - D5
     - model_agreement compares the model and the transistors of one netlist, so a slip that moves
       both, such as an S2 wider on one side, cannot fail it. A doubled S2 gives about 50 mV of
       offset, outside the search's 25 mV bracket, so every search stops and the fault would be a
       crash instead of a catch.
     - false pass of the fault that must move a figure of the model
     - The planted fault draws one S2 at 10 um against its partner's 8 um, in the schematic and the
       layout script together. The model bench prints systematic_offset_mv, the model's charge-error
       and preamplifier terms referred to the input at nominal, which are zero by symmetry, and the
       own row systematic_offset holds it to 0.5 mV at every corner. With the fault it reads 2.6 to
       6.5 mV (worst at fast_cold), against 0.08 to 0.12 mV without it, and function_corners counts
       4 wrong decisions at typical (signoff faults check, extracted core).
     - faults phi1a_width_function and phi1a_width_systematic of signoff/comparator.toml


Review of the comparator as specified
-------------------------------------

A clean-clone CI run of the finished comparator was read and timed, together with the model, its
bench and the configuration. Four cases were found, and a later reading of the documents added E5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - model_agreement could not fail for a wrong charge-injection law, because e_s and Vos_pre were
       read at each compared common mode and Vos_latch at the transistors' own threshold at 0.35 V,
       so the model reproduced what it was given (0.018 mV).
     - false pass of the model row
     - The model takes block figures at 0.2 and 0.5 V only and predicts the threshold at 0.25, 0.35
       and 0.45 V. e_s follows a charge law, e_0 plus the alpha difference times the bottom plates'
       common-mode step after the S3 short, Vos_latch comes from the threshold at 0.2 V, and alpha,
       A and Vos_pre are interpolated. error_mv is now 0.001 to 0.033 mV (model bench, extracted core,
       four corners, samples 1 to 3), worst at fast_cold sample 2.
     - model_agreement (model bench, four corners, samples 1 to 3)
   * - E2
     - The model's supply coupling was static and gave 0.023 mV against the supply bench's
       0.134 mV, because it left out the edge's kick into the floating plates and the latch.
     - the model did not cover supply coupling
     - A record run takes each term's change under each of the supply bench's four edges from pairs
       of block runs around the threshold. On typical sample 1 the model gives 0.129 mV at its worst
       edge against the supply bench's 0.127 mV, and every edge within 17%.
     - datasheet record (make records)
   * - E3
     - The model's noise counted the S3 loop twice, 0.363 against the noise bench's 0.282 mV.
     - estimate inconsistent
     - The model adds the sampled kT/(C+Cp) to the noise bench's hold and latch shares, and no
       longer adds the loop's kT/Cs, which the hold share holds as the preamp passes it: 0.271
       against 0.283 mV at typical, 125 C.
     - datasheet record (make records)
   * - E4
     - A clean-clone CI run took 451 CPU-minutes on one 8-core machine, about 225 minutes on 2 cores,
       past CI's 120-minute stop.
     - blocks landing on a 2-core machine
     - The search runs regula falsi on a continuous measure of the StrongARM's decision in short
       runs, later searches of a sample start within 0.5 mV of its first threshold, Newton starts
       from written guesses, and the stand-in tests load no kit model. On one machine the run fell
       from 232.4 to 92.5 CPU-minutes (39.8%), with every row, sample and corner kept.
     - README run time, before and after on one machine
   * - E5
     - cmp_ctrl was timed with q 5 ns after the clk fall, but q comes 6.25 ns after it at slow_hot
       (delay bench, extracted core).
     - optimistic constraint
     - The delay bench prints clk_to_q_ns, and q's -max is 6.5 ns.
     - clk_to_q (own row)

Review of the plan for the offset trim
--------------------------------------

The plan for the self-calibrated offset trim was reviewed before any of it was built, and T1 was
tried on the schematic. The trim was then built and drawn on branch trim-in-core, and the runs
named below are from that line's sign-off run (extracted core, stopped after its spec check). The
trim is not in this release (README, section Offset trim).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A trim as split top-plate reset levels lands the differential reset charge of a 300 mV
       overload on two nodes that recover only through the trim resistor: 399 uV of residue against
       5.7 uV (1 kOhm and 1 pF a side, schematic, slow_cold, overload bench).
     - breaks overload_residue
     - The trim is a current steered between the preamp's load nodes, and S2 stays on the shared
       vcm.
     - overload_residue with the trim in the core: 46.5 uV at slow_hot (overload bench), met, against
       9.3 uV without it in this release
   * - T2
     - A plain successive approximation leaves a residual of up to one step, 0.39 to 0.52 mV with
       6 bits, and a calibration at vcm adds the common-mode shift, so a 0.5 mV residual row fails
       on about one sample in ten.
     - breaks the residual row
     - 7 bits, a final decision between the last two codes, and calibration on the channel's own
       common mode and source through S1c.
     - trim_residual (trim bench, typical, 6 samples): -0.46 to -0.11 mV, not met. The zero-input
       path now ends within half a step, and the channel's threshold sits 0.1 to 0.35 mV below it.
   * - T3
     - Benches that take tp = tn = vcm at rest, and a model that adds a trim term already inside
       e_s, would break with split reset levels.
     - breaks noise, overload_residue, model_agreement
     - Removed with T1. The reset level stays shared, and the model counts the trim in one term.
     - with the trim in the core: noise 0.22 to 0.29 mV (noise, 125 C), overload_residue 46.5 uV,
       model_agreement 0.116 mV at most (model, 3 samples a corner), all met
   * - T4
     - The trim's rows as first planned add about 2,900 CPU-seconds to a run that was already past
       the stop on 2 cores.
     - blocks landing
     - The run's cost is cut first (E4), and the extraction joins parallel fingers. The trim search
       starts from a 1 mV bracket after the calibration, the steps come from eight operating
       points, and the calibration run co-simulates cmp_ctrl's RTL, since its kit-cell netlist took
       11.7 CPU-minutes for 3.5 us.
     - README run time, for this release; the trim line's run was stopped before its total
   * - T5
     - With split reset levels the reset voltages pass 0.51 V at slow_cold at the code extremes.
     - margin risk
     - Removed with T1.
     - none needed
