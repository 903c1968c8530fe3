Design failures
===============

Each failure met while building the comparator, with its cause and the fix. Figures name their
bench and corner, and come from the schematic unless the extracted core is named. Open items are marked as such and are also listed in
``signoff/pending`` where they touch a row of the specification.

Sampler
-------

Overload residue at slow_cold
   With S1 at 10 um the top plates kept 51 uV (input-referred) of a -300 mV hold at the end of a
   20 ns phi1 (sampler block bench, slow_cold, common mode 0.5 V). Cause: the reset current also
   flows through S1 and the 1 kOhm source, and S1 sees 0.65 V on one side during the overload.
   Fix: S1 widened to 14 um, 33 uV at slow_cold and 24 uV at slow_hot with the phi2 dummies below.

Held common mode collapsed at fast_cold
   The first whole-circuit run missed three rows at fast_cold only (``signoff run``, schematic):
   cm_shift 3.89 mV, supply_shift 2.28 mV and testbus_agreement 2.08 mV, all at sample 2, with an
   offset sigma of 4.73 mV against about 2.5 mV at the other corners. Cause: after phi1a and phi1
   fall, both plates float, and the charge of S2 and S1 lands on them. In a deck of sampler,
   bias_gen and preamp with ideal phases (fast_cold, schematic, run outside the repository) the
   bottom plates fell 455 mV and the top plates held 0.24 V against a vcm of 0.39 V, so the preamp
   tail went into triode and its gain depended on the input common mode. Tried first, in the same
   deck: 600 fF from each bottom plate to ground halved the drop but raised the overload residue
   to 216 uV at slow_cold (sampler block bench), and a slower phi1 fall moved the drop between
   -62 and +32 mV with corner and common mode. Fix: shorted
   NMOS dummies on phi2, 4 um on each top plate (half of S2) and 2 um on each bottom plate, which
   take the charge back before the latch clock. The held common mode is now 7 to 34 mV above its
   reset level after a 300 mV overload (sampler block bench, all four corners), and cm_shift at
   fast_cold fell to 0.07 mV, supply_shift to 0.04 mV and testbus_agreement to 0.34 mV
   (``signoff sim``, fast_cold, the rows' samples).

S2 charge step
   Opening S2 still moves the top plates by 38 mV at fast_cold (sampler block bench, cm_step_mv),
   against a plan target of 20 mV, because slow_cold needs an 8 um S2 for the residue. The phi2
   dummies restore the level before the decision, so the step no longer reaches the preamp.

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

StrongARM and SR latch
----------------------

Offset from the cross-coupled NMOS pair
   The first StrongARM had 5.1 to 5.3 mV of offset sigma at its input at slow_hot and 1.0 V common
   mode (own searches on 24 samples in the block's run folder). Cause: at a high input common mode
   the internal nodes collapse early and about 0.7 of the NMOS cross pair's mismatch reaches the
   input. Fix: a wider input pair at L = 0.3 um and an 8/0.4 um cross pair, 4.56 mV.

Length mismatch at short L
   With the input pair at L = 0.18 um the kit's unscaled 2 nm length sigma alone gave 2.3 mV. Fix:
   the input pair and the PMOS pair at L = 0.3 um.

Runt on the held output
   When a decision keeps the last one, the losing StrongARM output dips during regeneration. In the
   first SR latch it drove the NAND's pull-up PMOS directly, which turned on while the source-side
   pull-down weakened. A 2 mV decision after 2 mV of the same sign moved the held output by 14.4%
   of vdd at typical, 12.1% at slow_hot and 19.3% at fast_cold (function bench, schematic), so 4 of
   14 cycles were counted wrong. Near the threshold it got worse: ±0.2 mV pairs reached 49% at
   fast_cold (a copy of the function deck with the inputs changed). Fix: outp and outn drive only a
   small inverter each and the source-side NMOS. Each pull-up is driven through a second inverter
   and gated off by the inverter of the other output, which closes the gate one stage before the
   loser's dip can reach the pull-up. The held output moves at most 2.4% of vdd at every corner
   (function, four corners, and function_long, typical, schematic). A first version drove the
   gating PMOS from outp and outn directly and raised the hysteresis to 0.74 mV and the delay to
   1.48 ns (delay bench, slow_hot). The kept version costs 0.13 ns of delay (1.30 ns against 1.17 ns
   at slow_hot, schematic), and the hysteresis fell from 0.11 to 0.085 mV.

Drawn core
----------

Systematic offset of the first extraction
   The first drawn core decided +2 mV after -300 mV wrongly at typical (function bench, extracted
   core) and had 5.37 mV of offset without mismatch (offset bench, typical, no samples). Removing
   the extracted capacitances of outp, outn and the StrongARM's inner nodes from a copy of the
   netlist brought it to 0.14 mV. Cause: every channel track had whatever neighbour the net list
   gave it, so outn ran beside latch_clk for 6.1 fF against 1.4 fF on outp, and all trunks stood in
   one column on the left. Fix: the two nets of every pair lie side by side between shields on
   vss or vdd, their tracks are drawn to the same extent, the n trunk of each pair mirrors the p
   trunk about the centre line, S3 has one finger so that its strips mirror too, and the preamp's
   B halves are mirrored. The offset without mismatch is -0.25 mV (offset bench, typical).

latch_clk beside outp
   With the latch_clk trunk next to the outp trunk, 0.44 fF more from latch_clk to outp than to
   outn gave -0.91 mV of offset without mismatch (offset bench, typical, extracted core), and
   +0.14 mV with latch_clk's extracted capacitances removed. Fix: the latch_clk trunk stands
   between the vdd and vss trunks, -0.25 mV.

Tail fingers wider than the bias unit's
   The tail was first drawn with two 20 um fingers a unit while bias_gen's unit had eight 5 um
   fingers. The extracted core then made 2 wrong decisions of 8 at slow_cold, +2 mV after -300 mV
   and -2 mV after +300 mV at 0.5 V common mode (function bench), and the schematic with the same
   tail made 3. The preamp output before the latch clock had the right sign and about 10 mV, so
   the StrongARM decided against it. Cause: the kit's NMOS threshold depends on finger width, so
   the mirror ratio moved with the fingering and the tail's operating point with it. Fix: the tail
   units in the preamp and the bias units in bias_gen have the same two 20 um fingers, which also
   keeps the extracted netlist at 12 tail devices instead of 48. No wrong decision at any corner
   since (function bench, extracted core).

Slower latch after extraction
   The delay at slow_hot grew from 1.30 ns on the schematic to 2.14 ns on the extracted core (delay
   bench, first sign-off run of the drawn core), and alpha fell from 0.73 to 0.77 to 0.67 at
   fast_cold and 125 C (noise bench). Cause: outp, outn and the StrongARM's inner nodes carry 20 to
   35 fF of wiring and shields, and tp and tn about 30 fF, against the 5 fF estimates of the
   schematic. No fix: the delay keeps 0.86 ns of margin to its 3 ns, and the offset sigma stayed
   at 2.18 to 2.49 mV.

Benches and measurement code
----------------------------

Overload residue read inside the phi1a edge
   The first whole-circuit overload deck read the top-plate difference at the 50% point of the phi1a
   fall and gave 80.5 uV at fast_cold and 59.7 uV at typical (overload bench, extracted core),
   over the 50 uV of the own row. Two and five nanoseconds before the edge the difference was
   0.04 uV, at the edge's 90% point 14 uV and at its 10% point 59 uV. Cause: what the deck read
   was S2's own charge as it opens, which is a small systematic offset and no residue. Fix: the
   deck reads the difference 0.2 ns before the edge reaches 90% of vdd. It also holds the clock
   low for 29.5 ns, so that phi1 lasts the 20 ns that the phase generator guarantees (19.9 to 20.2
   ns measured) rather than the 24.6 ns of a clock at half duty, which read only 0.06 to 1.7 uV.
   With the shortest phi1 the residue is 0.07 to 13.0 uV, worst at slow_cold (overload bench,
   extracted core).

Test-bus threshold from a settled start
   The channel threshold found from a settled operating point (one cycle a step) was 0.45 mV
   below the one found in the periodic steady state (two cycles a step), at typical without
   mismatch (testbus bench). Comparing a one-cycle channel search with a two-cycle bus search then
   read 0.43 mV of disagreement that was not the bus's. Fix: both paths use two cycles a step.

Lists joined by minus signs
   The common-mode shift of a stand-in with a known spread read 2.04 mV instead of 3.15 mV. Cause:
   ngspice reads ``compose`` values and ``alter`` vectors as expressions, so "1.1 -0.47" became one
   entry. Fix: every value that can be negative is written in parentheses, and the decision sequence
   checks that its vectors have equal length.

Slow operating point
   Every bisection step spent 0.73 s on the operating point (1,480 iterations, source stepping)
   before its transient (offset bench, typical). Fix: ``noopiter`` sends the solver straight to
   gmin stepping, which converges in about 200 iterations, and a search fell from 27.5 s to 22.5 s.
   A 50 ps print step instead of 20 ps, which left the threshold unchanged to the microvolt, and a
   stop 5 ns after latch_clk brought it to 16.4 s (one core, idle machine).

Noise deck
   The first noise run aborted because the channel source had no AC value, and the first estimate of
   the sampled noise integrated the top plate alone, which gave 0.43 mV (kT/Cp rather than
   kT/(C+Cp)). Fix: the probe current drives both analyses, and the sampled noise is taken on
   tp - alpha·bp, the charge that the top plate keeps when S2 opens (0.18 mV at typical, 125 C,
   noise bench, schematic).

Ideal switches in the noise stand-in
   The first stand-in for the noise deck's test used ngspice's voltage-controlled switch and read a
   hold noise 27 times too low. Cause: the switch conducts in the operating point but is open in AC
   and noise analysis, so the S3 loop was broken. Fix: the stand-in uses wide kit NMOS switches in
   series with 1 kOhm, whose integrated noise is kT/C whatever the resistance.

Transient fallback in the noise deck
   The first S2 gate steps (gate at -0.3 V) fell back to a transient operating point at typical,
   slow_hot and slow_cold (noise bench, 125 C, schematic). Cause: far below the chosen bias the top
   plates are held only by leakage, and gmin and source stepping fail. Fix: the fallback is turned
   off, and the gate is lowered from 0.8 V in DC sweeps of four steps that stop at the first point
   more than 5 mV off vcm. At ss with bcs passives a fresh operating point at the swept bias then
   put the plates more than 5 mV off vcm and the deck printed nothing, so it now raises the gate by
   up to four 25 mV steps.

Latch in reset during the first latch noise analysis
   The first latch share read 50,875 mV at typical. Cause: a pulse added by ``alter`` to a source
   that has a DC value leaves its DC value in the operating point, so latch_clk stayed at 0. Fix:
   the DC value is altered to vdd, 0.109 mV.

Floating plate in the latch operating point
   The latch operating point failed at slow_hot while S2 sat at its hold bias. Fix: S2 is on for the
   latch transient and the latch noise analysis, where the top plates play no part.

Stand-in that dropped its decision
   The comparator stand-in returned q to 0 in every tracking phase, which the new judgement of the
   held outputs rightly counts as two crossings a cycle. Fix: the stand-in holds its decision through
   the tracking phase, with a 0.1 uV tie-break and a later-closing update switch, without which its
   transient stopped in the idle cycle with "timestep too small".

Transmission lines in the delay stand-in
   The delay stand-in first made its latch delays with lossless transmission lines, and ngspice
   once aborted with a heap error after a ``reset`` in a clean-clone CI run. Fix: each delay is an
   RC followed by a sharp threshold, which has passed every run since.

Delay overdrive at half its size
   The delay bench applied (threshold + 2 mV)/2 instead of threshold + 2 mV, because each input
   moved by the millivolt figure over 4000 rather than 2000. The figure stayed plausible (2.14 ns
   at slow_hot on the extracted core), since the nominal threshold is small and half the overdrive
   only slows the latch, and the stand-in tests used a threshold of 1.1 mV where half the
   overdrive still decides. Fix: the factor is 2000, and a new test with stand-in thresholds of +4
   and -4 mV fails with the old factor (the cycle stays undecided) and passes with the new one.

Vector of length one in the model bench
   The model bench's run at the measured threshold printed the figures of the last block run
   instead of its own, because ngspice does not index a vector of length one and kept the old
   value without an error. Fix: the block runs read such a vector whole, and the bench checks that
   the latch point ran at the latch's common mode and at the threshold found, which it did not.

Operating points without gmin stepping
   gmin stepping failed on about one run in eight at typical and then took over a second, so the
   first cut of the faster search sent every operating point straight to source stepping. At
   slow_cold source stepping failed on every run, and 21 of the 30 offset samples there gave no
   figure (offset bench, extracted core). Fix: gmin stepping stays, and the search benches start
   Newton from written guesses (benches/operating_point.spice), which converge at every corner
   with up to 300 iterations.

Forced crossing read inside the last step
   The search's measure forces a crossing at the cap time when the outputs have not parted by
   0.3 vdd, and the first cut read the output difference where ngspice interpolated that crossing.
   That point can lie anywhere in the last step before the cap, up to 100 ps early, so two runs 20
   uV apart gave measures in the wrong order and the search stopped as not monotonic (offset bench,
   fast_cold sample 8, extracted core). Fix: a crossing short of the level is read at the cap
   itself.

Non-monotonic decision in the test bus's second cycle
   The test-bus bench decides in the second of two cycles, after the first cycle's decision at the
   same input has moved charge through the bus. Within a few tens of uV of the threshold that
   decision is not monotonic: at fast_cold, sample 6, the bus path gave q = 0, 1, 0, 0, 1, 1 at
   -1.19, -1.17, -1.15, -1.13, -1.11 and -1.09 mV (full runs, extracted core). The search rejected
   the channel search of sample 1 there as not monotonic. Fix: a step back of the measure counts
   only beyond 100 uV of input, far above this band and far below the 2.5 mV at which the
   non-monotonic stand-in is caught. The bisection and the new search land on different crossings
   of that band, 58 uV apart on sample 6, which the README's comparison lists.

Known threshold on the input grid
   A stand-in test of the delay bench placed the falling threshold at exactly 1.31 mV, a point of
   the search's 1 uV grid, and the search ran there. The ideal latch balanced on its edge and the
   transient stopped with "timestep too small". Fix: the known thresholds sit between grid points,
   as those of the other search tests already did.

Offset trim
-----------

PMOS units out of saturation in the StrongARM's reset kick
   The first trim sourced PMOS units (0.5 by 18 um, on pgate) into pre_p and pre_n. With 127 units
   on equal switches, code 63 put the threshold 13.8 mV below its place and code 64 13.7 mV above
   it (offset bench, typical, nominal, schematic). With 0.3 by 30 um units on switches scaled with
   their group, code 32 moved it by 16.3 mV where the static current difference gave about 4 mV,
   and the step from 63 to 64 was a seventh of the others. The dc operating points were exactly
   linear (252.8 nA a code). Cause: the StrongARM's reset kicks both load nodes above vdd at the
   start of tracking, the group nodes follow through the switches, the units leave saturation, and
   their channel charge flows back over tens of nanoseconds, in proportion to the units on each
   side. Fix: NMOS units sinking from the load nodes, with the switches as their cascodes, and a
   PMOS pair (XLP, XLN) that returns half the units' sum to each node, so the output common mode
   does not fall. 40 nA units then moved the threshold 0.11 to 0.13 mV a code, with no step out
   of line (codes 32, 63, 64 and 96).

Switch gates moved by the kicks
   With NMOS units, 1 um switches and their gates driven by the bench on one side and by small
   inverters on the other, code 64 sat 2.1 mV from its place and the MSB step was 1.08 mV
   against 0.60 mV for the LSB (typical, nominal, schematic). Equal switches also left the group
   nodes at different levels, and the step from 64 to 65 turned negative. Cause: the kicks reach
   the switch gates through their channels. Fix: a switch finger for each unit, so every group
   node sits at one level, and about 16 fF of MIM a finger on every switch gate. Ideal gate drive
   gave an MSB step 4% above the others, the decoupled gates 6 to 8%.

Supply steps through the pre_p switch gates
   On the extracted core with the trim, function_long missed 6 of 29 decisions at typical (2 mV
   at cycles 11, 18 and 22, and their trip). It missed none with the supply square wave off, none on
   the schematic, none on the extracted core without the trim, and none when the trim pins followed
   vdd. Cause: the pins come from outside and stayed put, while the inverter outputs on the pre_n
   gates followed each 30 mV step, and the group tracks couple to pre_p and pre_n in the drawn row.
   Fix: both gates of a pair come from inverters on the block's own vdd (trim_a and trim_b).

Drawn trim loads the preamp output (open)
   The NMOS trim row, drawn with a 0.5 um switch finger for each unit, put 170 fF of wiring on
   pre_p and on pre_n against 72 fF before, and the preamp's gain at the latch_clk rise fell from
   5.3 to 3.5 at typical (trim steps bench, extracted core). 0.3 um fingers and a 25% smaller unit
   current brought the trim's steps to 0.25 to 0.45 mV, but left the wiring at 167 fF. In the
   sign-off run of that line (branch trim-in-core, extracted core, stopped after its spec check) the
   core with the trim missed testbus_agreement (0.539 mV at fast_cold sample 3) and
   systematic_offset (0.502 mV at typical); supply_shift rose to 1.6 to 1.95 mV, offset sigma to
   3.2 to 3.45 mV and the overload residue to 46.5 uV at slow_hot, against 0.137 mV, 2.49 mV and
   13.0 uV in the run of c5d08b7. Not fixed: the trim stays out of the core. The switch row is as
   wide as the unit row, so pre_p and pre_n run beside the group tracks over 144 um. The switches
   have to stand next to the preamp's loads. Part of the supply coupling is in the circuit: on the
   schematic the trim alone gives a supply_shift of 0.50 mV at slow_hot, nearly all of it from the
   edge at the phi2 rise and the same on both samples (supply bench, 2 samples). Without the PMOS
   pair that returns the units' sum it was 0.81 mV, so the pair is not the cause. Cause: every
   switch gate follows vdd through an inverter of one size into a MIM that grows with its group
   (16 fF to 1 pF), so after a supply step the gates of the larger groups lag, and at code 64 the
   MSB is alone on pre_p. Inverters that grow with their group from the fourth on (2/1 um up to
   32/16 um), so that every gate has about one time constant, gave 0.22 mV, with the phi2 edge's
   share down to 0.06 mV (same bench, schematic). Not yet in the drawn trim.

Sweep of the trim over 128 codes
   A dc sweep of the code through the whole comparator took 35 to 48 s a sample, mostly in gmin
   stepping at the codes where bits turn over. A Gray-order walk and pins that ramp between codes
   did not help, and a transient walk took 94 s. Fix: operating points at the middle code and at
   the seven codes one group from it (63 for the MSB), and the curve built from the groups' shares
   about the middle, where the preamp is within a few steps of balance, as at the threshold. On
   typical samples 1 and 2 the shares gave the sweep's largest step within 0.01 mV and its range
   within 0.02 mV.

Control logic too slow at transistor level
   With the calibration, cmp_ctrl grew to 183 kit cells with 41 flip-flops. Its kit-cell netlist
   took 11.7 CPU-minutes for 3.5 us beside an ideal comparator, and the stand-in test of
   function_long timed out at 600 s. Fix: function_long, the calibration bench and that test
   co-simulate cmp_ctrl's RTL in Icarus (make cosim); the test takes 6 s. A reset that is low from
   time zero gave the logic simulator no edge, so the logic's reset input falls at 0.5 ns. Bridge
   thresholds apart left a band that Icarus saw as two clock edges, which halved the calibration,
   so both thresholds sit at vdd/2.

Sign-off run
------------

Layout builds that collided
   The three planted faults of the core rebuild the layout side by side, and the kit's PCell library
   writes its preprocessed modules into the temporary folder under fixed names. In one run a build
   lost its file, KLayout reported the error but exited with status 0, and the fault check
   simulated the previous, clean layout, so strongarm_reset was not caught and the run failed.
   Fix: every build gets its own temporary folder under build/, and make layout removes the GDS
   first and fails when none is written.

Control logic
-------------

Channel decision flagged valid before a requested test-bus path
   With test_en held high through reset, the first cut of cmp_ctrl selected the channel for two
   periods and flagged one channel decision valid before it changed over to the bus, because its
   test-pin synchroniser was held in reset and read 0 (Icarus logic bench). A tester that holds the
   pin high would have read that decision as a test-bus result. Fix: the two synchroniser stages
   have no reset and sample the pin while reset is asserted, so the bus is the first path selected.
   The reset test still finds every output known after reset.

