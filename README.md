# scout-latch

A clocked, fully differential comparator for the overcurrent and threshold channels of IHP SG13G2
motor-drive chips. It resolves 2 mV within 3 ns at 20 MS/s from one 1.2 V supply (1.08 to 1.32 V)
that it shares with noisy gate-drive logic, from -40 to 125 C, on sg13_lv devices only. The inputs
sit at a common mode of 0.2 to 0.5 V.

The input is sampled onto 600 fF cap_cmim capacitors by their bottom plates, with an advanced phi1a
edge, so that the charge of the input switches returns to the source and the charge of the top-plate
switches is common mode. A resistively loaded NMOS pair amplifies the held difference, a StrongARM
latch resolves it, and a NAND SR latch holds the decision for a full period. Static select pins
connect the sampling network to a differential test bus for production test. The core (sampler,
preamplifier and StrongARM) is drawn in KLayout from the kit's PCells, and every row of the
specification is simulated on its extracted netlist. The control logic already calibrates an
offset trim, which is built and drawn on a branch but not yet in the core (section Offset trim).

```
 inp,inn ──S1a──┐                        ┌────────┐ pre_p,pre_n ┌───────────┐ outp,outn ┌──────────┐ q,qb
 tbp,tbn ──S1b──┴─ bp,bn ══C══ tp,tn ────┤ preamp ├─────────────┤ strongarm ├───────────┤ sr_latch ├────►
          S3 shorts bp to bn (phi2)  S2 ties tp,tn to vcm (phi1a)└───────────┘           └──────────┘
 ibias ──► bias_gen ── vbn, vcm                                         ▲ latch_clk
 clk ────► phase_gen ── phi1_chan, phi1_bus, phi1a, phi2, latch_clk ────┘     (sel_chan, sel_bus gate phi1)
           comparator_core = sampler + preamp + strongarm
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | channel input, 0.2 to 0.5 V common mode, from a source of 1 kOhm or less |
| tbp, tbn | analog in | differential test bus (2 kOhm and 2 pF a line in the datasheet's conditions). Each level is applied in the hold phase at least 40 ns before its sampling clk fall, or held for two periods with the second decision read. A level moved by 300 mV at the start of tracking leaves the next decision at 2 mV wrong. |
| clk | in | 20 MHz clock, high to track, the decision follows its falling edge |
| ibias | in | 10 uA bench current into the pin |
| sel_chan, sel_bus | in | static selects, never both high, both low for one period at a change |
| q, qb | out | decision, q = 1 when inp - inn exceeds the threshold. At 2 mV beyond the threshold the later q edge comes 6.25 ns after the clk fall at slow_hot and 5.99 ns at slow_cold (delay bench, extracted core, CI run of e09168d). q comes later for smaller inputs (datasheet, Delay against overdrive). |

The control logic cmp_ctrl (rtl/cmp_ctrl.sv) sits beside the comparator in the channel's digital
block and drives its selects.

| Port | Direction | Function |
|---|---|---|
| clk | in | the comparator's clock |
| rst_n | in | asynchronous reset, active low |
| test_en | in | static test pin, asynchronous (1 selects the test bus) |
| cal_req | in | calibration request, asynchronous, taken on its rising edge |
| trim_load, trim_in[6:0] | in | tester code, asynchronous and static; while trim_load is high the code follows trim_in and no calibration runs |
| q | in | the comparator's decision |
| sel_chan, sel_bus, sel_cal | out | path selects (channel, test bus, zero input), all low for one full period at every change and for three periods after reset |
| trim[6:0], trim_half | out | the trim code, 64 from reset until a calibration moves it |
| cal_done | out | high once a calibration has ended or a tester code is loaded |
| trip | out | q registered on the rising clk edge |
| valid | out | trip holds a decision taken on a settled path; low through reset, a calibration, the change-over period and the first decision after it |

In this release the comparator has no trim and no zero-input path, so the benches hold trim_load
high with the middle code through reset, and cmp_ctrl behaves as before, edge for edge.

## Results

The core is simulated as extracted from its layout (Magic, capacitance only, parallel fingers
joined), and the phase generator, bias and SR latch as schematics with kit junction areas and
estimated wire loads. The control logic runs as RTL in Icarus, as a routed layout in OpenROAD, and
in function_long as RTL co-simulated with the transistors. Every figure below is printed by
`signoff run signoff/comparator.toml` in the clean-clone CI run of this release recorded under Run
time, at the corner named. The datasheet (doc/datasheet.md) gives each row with its margin and
source.

| Row | Specification | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 wrong decisions | 0 of 29, control logic 0 wrong | function_long, typical | met |
| function_corners | 0 wrong decisions | 0 of 14 at each corner | function, all four corners | met |
| offset_sigma | at most 5 mV | 1.79 mV (1.45 to 1.79) | offset, fast_cold, 30 samples | met |
| offset_sigma_stretch | 3 mV | 1.79 mV | offset, fast_cold, 30 samples | met (stretch) |
| delay | at most 3 ns | 1.74 ns (1.40 at slow_cold) | delay, slow_hot | met |
| hysteresis (printed) | none | 0.051 mV | delay, slow_hot | printed |
| cm_shift | at most 1.5 mV | 0.112 mV | cm_shift, typical sample 6 | met |
| supply_shift | at most 2 mV | 0.150 mV | supply, slow_hot sample 1 | met |
| testbus_agreement | at most 0.5 mV | 0.166 mV | testbus, fast_cold sample 6 | met |
| noise | at most 0.8 mV | 0.321 mV (0.187 sampled, 0.213 hold, 0.151 latch) | noise, fast_cold at 125 C | met |
| power | at most 200 uW | 143 uW | power, typical | met |
| model_agreement | at most 0.5 mV | 0.013 mV, predicted at 0.25, 0.35 and 0.45 V | model, slow_hot sample 2 | met |
| logic_bench | 0 failed checks | 0 of 38,117 | logic (Icarus benches and reset test) | met |
| logic_setup_slack | at least 0 ns | 9.13 ns | flow, worst of the slow and fast Liberty corners | met |
| logic_hold_slack | at least 0 ns | 0.108 ns | flow, worst of the slow and fast Liberty corners | met |
| logic_route | 0 violations | 0 | flow, detailed routing | met |
| overload_residue (own row) | at most 50 uV | 9.3 uV | overload, slow_cold | met |
| systematic_offset (own row) | at most 0.5 mV | 0.114 mV (0.079 to 0.114) | model, slow_hot, nominal | met |
| clk_to_q (own row) | at most 6.5 ns, q's input delay in flow/constraint.sdc | 6.25 ns (5.99 at slow_cold) | delay, slow_hot | met |
| core_function (core configuration) | 0 wrong decisions | 0 of 14 at each corner | function with the extracted core, `signoff run signoff/core.toml` | met |

The held output of the SR latch moves at most 2.60% of vdd while the losing StrongARM output
dips (function, every corner), against the 10% that the function benches allow. signoff's own
table labels these rows "on the schematic", although its notes for the run list only the blocks
around the core as simulated from SPICE.

Extraction moved these figures against the schematic. The schematic column comes from the last
schematic runs of the same benches, before the core was drawn.

| Figure | Schematic | Extracted core |
|---|---|---|
| alpha (noise bench, AC, at 125 C) | 0.73 to 0.77 | 0.67 to 0.71 |
| offset sigma | 2.24 to 2.34 mV | 2.18 to 2.49 mV |
| delay at slow_hot, half the overdrive (see below) | 1.30 ns | 2.14 ns |
| testbus_agreement | 0.34 mV | 0.291 mV |
| noise at fast_cold, 125 C | 0.403 mV | 0.322 mV |

The delay grew because outp, outn and the StrongARM's inner nodes carry 20 to 35 fF more of wiring
than the schematic's estimate. Both delay figures of this table were taken by a delay bench that
applied half of the 2 mV overdrive (doc/failures.rst). With the full overdrive the extracted core
gives 1.86 ns at slow_hot with each finger extracted as its own device, and 1.74 ns with the
fingers joined. The offset without mismatch is -0.25 mV at typical (offset bench, no samples,
extracted core), after the pair routing was made symmetric (doc/failures.rst).

Joining the fingers changed the mismatch draws of every sample, since a draw follows the order of
the devices in the netlist. The offset sigma came out at 1.45 to 1.79 mV against 2.18 to 2.49 mV
with a draw for each finger, and the schematic, which also draws once for each multi-finger
device, gave 2.24 to 2.34 mV. The kit's threshold and current-factor terms scale with the whole
device's area either way. Its width and length terms draw once a device, so a joined device no
longer averages them over its fingers, which would widen the spread, not narrow it. Two sets of
30 samples differ this much about one time in fifteen, so we read the drop as the draw and not as
the join. testbus_agreement moved from 0.291 to 0.166 mV the same way.

Corners: typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 125 C, wcs passives), slow_cold
(ss, 1.08 V, -40 C, wcs), fast_cold (ff, 1.32 V, -40 C, bcs). The crossings of the ranges are run
outside CI and recorded in doc/crossings.rst.

## Layout

![Layout of comparator_core](doc/layout.png)

layout/comparator_core.py draws comparator_core, 150 by 129 um. The transistors stand in rows
on the left (sampler switches, preamp tail, the preamp pair in two rows, loads, StrongARM NMOS and
PMOS), and the capacitor array on the right.

- The eight 150 fF units sit in a 2 by 4 common-centroid array (ABBA over BAAB) inside a ring of
  dummy units on vss. The tp and tn routes (TopMetal1, with the bp and bn routes on Metal5 below
  them) are mirror images about the axis between the rows, except that each jumper into its inner
  pair sits in the opposite outer gap. Both have the same length and neither crosses the other, so
  no TopMetal2 crossing is needed.
- Each side of the preamp pair is six single-finger 6/0.5 um halves, ABABAB over BABABA, with
  dummies at the row ends. The loads lie side by side between two longer dummy strips.
- The StrongARM input pair is drawn ABBA about the tail device, and the cross-coupled pairs are
  mirrored about the centre line.
- Nets run on Metal3 tracks in the channels between rows and on Metal4 trunks. The two nets of
  every pair lie side by side between shields, and the n trunk of a pair mirrors its p trunk.
- Substrate ties run along every NMOS row, an N-well tie along the PMOS row, and every port is
  labelled on Metal3 or Metal4.

`make layout` writes build/gds/comparator_core.gds and the core's LVS schematic
build/lvs/comparator_core.spice, which holds the sampler, preamp and StrongARM. `make pex`
extracts the layout with Magic through signoff's own extraction (layout/extract.toml), and
layout/join_fingers.py writes the netlist that sign-off simulates, with every set of parallel
fingers of one shape joined into one device with ng fingers, as LVS joins them (26 devices for 83
fingers). The kit then models each as one multi-finger transistor, with one mismatch draw. This
took 22% off a search run of the offset bench, and the trim's 128 unit fingers would have doubled
each Newton iteration's time without it. No GDS is committed.
signoff/core.toml judges the core alone: DRC, LVS, extraction and its row core_function. `make
rules` runs our own check of two of the kit's rules (below), and `make picture` draws
doc/layout.png from the GDS.

## Use

Two commands after a fresh clone:

- `make demo` runs the whole comparator at typical through 29 decisions (both paths, both
  common-mode ends, overloads, equal-sign pairs, an input at vdd and a 60 mVpp supply square wave)
  and prints each decision.
- `make test` runs everything that CI runs: the tests of the measurement code, the layout and our
  rule check, then `signoff run` on every configuration in signoff/, whole.

Outside CI:

- `make crossings` runs the block benches and the function bench at the crossings of the ranges.
- `make records` draws the model's records and the datasheet's curves (below) into doc/.
- `make logic`, `make flow` and `make netlist` run the control logic's Icarus benches, take it
  through the kit's OpenROAD flow, and write its kit-cell netlist for ngspice. `make cosim`
  compiles its RTL for ngspice's co-simulation, which function_long uses.
- `make kickback` runs the input kickback deck at typical for the datasheet.
- `make operating_point` writes benches/operating_point.spice, the search benches' starting
  guesses, from a run of the offset bench at typical.

The project needs these tools on the machine: ngspice, KLayout with its Python module, Magic and
Netgen, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest and pytest-xdist, and `signoff`, the project's
sign-off command. The records install matplotlib into build/venv. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE block a file; comparator.spice is the top |
| layout/ | the core's layout script, the picture script and our own rule check |
| benches/ | plain ngspice decks for sign-off, the shared fixture, the threshold search, the decision sequence, and the command benches of the model, the logic and the flow |
| benches/blocks/ | block benches on the schematic blocks, run at the crossings and read by no row of CI, and a deck of cmp_ctrl's kit-cell netlist with the middle code held |
| benches/logic/ | the self-checking Icarus benches of cmp_ctrl (selects and calibration, and the calibration against a noisy comparator), its reset test, and the time unit for co-simulation |
| rtl/ | cmp_ctrl in SystemVerilog |
| flow/ | cmp_ctrl's OpenROAD flow settings and constraints, and the script that writes its kit-cell netlist |
| model/ | the Python model, its mismatch terms and its records |
| signoff/ | the locked limits, the configurations of the comparator and of the core, and the pending list |
| signoff/crossings/ | the configuration of the crossings, outside CI |
| tests/ | tests of the measurement code on stand-ins (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, design review, design failures, crossings, the layout picture and the curves |

## Measurement

The threshold is the differential input at which q flips. The search (benches/threshold.inc) runs
in the deck's control block, and every run starts from the operating point with the trial input
applied and q held at 0, and decides at the first clock fall. The test-bus bench runs two cycles a
run on both paths and counts the second.

- Two bracket runs at -25 and +25 mV go 3 ns past the latch_clk rise and must end with q = 0 and
  q = 1 on the rails.
- Between them the search runs regula falsi (Illinois) with a bisection safeguard on a continuous
  measure of the StrongARM's decision, in short runs that stop 6 t_base after the latch_clk rise.
  t_base is the time the outputs' common mode takes to fall to 0.8 vdd, about 90 ps at fast_cold
  and 270 ps at slow_hot, and it hardly depends on the input. The measure is outp - outn referred
  back to the latch_clk rise, d(t)·exp(-(t - t_latch)/t_base), taken where |d| first reaches 0.3 vdd
  or at 6 t_base if it stays below. Since t_base also sets the regeneration rate, the measure grows
  nearly in proportion to the input over the whole bracket, and its zero is where the decision
  flips.
- The search stops at a bracket of 10 uV and prints the interpolated zero. A bracket run that does
  not decide, a transient that stops early, a measure that falls back beyond its own bracket end
  over more than 100 uV of input (not monotonic), or 20 interior runs without convergence leave no
  figure.
- The first search of every deck repeats its first interior run, which must give the same measure,
  because the mismatch draw must not change between runs.
- Later searches of the same sample (cm_shift at 0.35 and 0.5 V, supply with its four edges, the
  test-bus path, delay from q = 1 and at the second common mode, and the model's compared points)
  start from a bracket of 0.5 mV either side of the first threshold, and widen to -25 and +25 mV
  when that bracket does not hold.
- Inputs move on a 1 uV grid, because ngspice substitutes a vector into a source with six digits.

A wide search takes 7.3 runs on average and a narrow one 4.3, against fifteen runs of the
bisection that it replaced (twelve steps over 50 mV to 12 uV, with the bracket and a repeated step).
The search benches include benches/operating_point.spice, starting guesses for Newton at every node
of the phase generator, the SR latch, the load flip-flops and the core's labelled nets, which
benches/operating_point.py writes from a run log (`make operating_point`). gmin stepping from a flat
start took 0.25 to 1.2 s of every run, and it failed at typical on about one run in eight. A guess
that no longer fits after a circuit or layout change falls back to gmin stepping, so it costs time,
never a figure.

The function benches judge the held outputs as well as the decision. A cycle counts as wrong when
q or qb crosses mid-supply more than once, or when an output that keeps its level leaves its rail
by more than 10% of vdd, and the benches print the largest such excursion.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. The noise bench runs `.noise` on three frozen phases and adds the shares in
quadrature, each referred to the input through alpha and the preamp gain:

- sampled: the track-phase noise of tp - alpha·bp, the charge that the top plate keeps when S2
  opens;
- hold: the preamp output noise with S3 closed and S2 biased to about a gigaohm, integrated from ten
  times the S2 pole;
- latch: the StrongARM's input-referred density at the start of evaluation, integrated to 1/(2T),
  where T runs from the latch_clk 50% point until the outputs have fallen by one PMOS threshold.

The bench turns off ngspice's transient fallback, so a missed operating point fails the run instead
of leaving a plate or latch unsettled.

The overload residue is read on the whole circuit (benches/overload.sp): the top-plate difference
0.2 ns before the second phi1a fall after a -300 mV hold at 0.5 V common mode, referred to the input
by the alpha of the held overload. The deck holds the clock low for 29.5 ns, so phi1 lasts the
20 ns that the phase generator guarantees.

No block has feedback and none is self-biased: the bias comes from the 10 uA bench current, the
preamplifier and the latches are open loop. So no stability or start-up row applies.

The benches' measurement code (threshold search, decision sequence with its judgement of the held
outputs and of cmp_ctrl's selects, trip and valid, delay from latch_clk and from the clk fall,
supply and common-mode shifts, test-bus difference, noise and power) is tested in tests/ against
ideal stand-ins with known answers, and against stand-ins that never flip, never decide, glitch,
carry no current or hold a stuck control logic, for which no figure may be printed or every wrong
cycle must count. A stand-in run fails on any ngspice error, as a sign-off run does. The model, the
model bench's reading of its runs, the readers of the logic bench, the flow's reports and the curves
have their own tests with known answers and garbled inputs.

## Model

The Python model (model/comparator.py) forms the threshold from the figures of the blocks, each
taken inside the whole circuit at one corner and mismatch sample, so a disagreement with the
transistors points at the block whose figure is off. With Vd = inp - inn:

- at the latch_clk rise the top plates differ by d_tp = -alpha·Vd + e_s, where e_s is the sampled
  charge error (the top-plate difference at zero input);
- the preamplifier gives d_pre = A·(-d_tp - Vos_pre);
- the StrongARM decides q = 1 when d_pre > Vos_latch.

So the threshold is Vth = (e_s + Vos_pre + Vos_latch/A)/alpha, and the systematic offset, the part
that a symmetric circuit cancels, is (e_s + Vos_pre)/alpha at nominal.

The model takes block figures at two common modes only, 0.2 and 0.5 V (the fit points), and
predicts the threshold at 0.25, 0.35 and 0.45 V, where it takes nothing. model_agreement compares
model and transistors at these three points alone.

### Charge law

When phi1a falls, the top-plate charge is frozen, and from then on each top plate follows its
bottom plate by its own alpha. S1 opens and leaves part of its channel charge on the bottom plates,
and when phi2 rises S3 and the bottom-plate dummies take charge from them. After the S3 short both
bottom plates sit at one level, a step s away from the input common mode. Every one of these
charges is a gate capacitance times the gate drive vdd - Vcm - Vt(Vcm), which the body effect bends
only slightly over 0.2 to 0.5 V, so s is taken as linear in Vcm. A difference between the two sides' alpha turns the
common step into a differential error:

    e_s(Vcm) = e_0 + (alpha_p - alpha_n)·s(Vcm)

where e_0 is the frozen charge's own difference (S2 and the top-plate dummies). The bench reads s as
the bottom plates' common mode at the latch_clk rise less the input common mode. From e_s and s at
the two fit points it finds alpha_p - alpha_n and e_0, and s at a compared point lies on the line
through the fit points. Since the law is affine in Vcm, its prediction of e_s is that same line. The
step and the alpha difference tell how much of e_s moves with the common mode and why: at typical
the step runs from -31.7 mV at 0.2 V to +4.1 mV at 0.5 V (119 mV/V), and alpha_p - alpha_n is
-54 ppm at nominal, so e_s moves by less than 2 uV over the range. The planted S2 width slip
(tests/faults/phi1a_width.patch) moves e_0 instead, to -4.03 mV at fast_cold, and the bench prints
a systematic offset of 6.47 mV there (nominal, extracted core).

alpha, A and Vos_pre are interpolated linearly in Vcm between the fit points. The preamplifier
sees the input common mode only through the top plates, whose common mode moves with the step, and
the step is linear in Vcm.

| Parameter | Taken from |
|---|---|
| alpha, A | two runs at -5 and +5 mV at each fit point, interpolated between them |
| Vos_pre | the run at zero input at each fit point, interpolated between them |
| e_s | the charge law, from e_s and the step of the run at zero input at each fit point |
| Vos_latch | d_pre of a run at the transistors' threshold at 0.2 V (a fit point), used at every common mode |
| C, Cp | 600 fF a side, Cp = C·(1/alpha - 1) |
| noise shares | sampled kT/(C+Cp) from the equation, hold and latch from the noise bench |
| supply coupling | pairs of runs 0.25 mV below and above the threshold at 0.35 V (record runs only, below) |

The model bench (benches/model_bench.py) is a command bench. It writes one deck from signoff's
header and netlist (extracted core, schematic phase generator, bias and SR latch), and that one
ngspice run holds every block run and threshold search of the sample, so every figure comes from
the same mismatch draw. The block runs sit at the fit points. The first search runs at 0.2 V from
-25 and +25 mV and is followed by the block run at its threshold. The searches at 0.25, 0.35 and
0.45 V start from a bracket of 0.5 mV either side of that first threshold, since the threshold moves
by far less than that over the range, and widen to -25 and +25 mV when the bracket fails its check.
The bench prints each term, the law's coefficients, the model's and the transistors' thresholds at
the compared points, and error_mv, the largest difference among them. At nominal it runs no search
and prints systematic_offset_mv, the worst of the fit and compared points, for the own row
systematic_offset. The bench exits non-zero on a missing or garbled record, a failed search, a
latch run that was not at its threshold, a record at a common mode where none belongs, or a step
that does not move between the fit points.

On mismatch samples 1 to 3 at the four corners (model bench, extracted core with a draw for each
finger, the CI run of c5d08b7) error_mv was 0.0012 to 0.0328 mV, worst at fast_cold sample 2, and
the systematic offset at nominal 0.079 to 0.116 mV. When the model still read e_s and Vos_pre at
the compared points and Vos_latch at 0.35 V, the same samples gave 0.001 to 0.018 mV. The figure
rose because the model now predicts. Its largest errors (0.017 to 0.033 mV, sample 2 at every
corner) grow towards 0.45 V, where the model's threshold falls with the common mode and the
transistors' rises. We have not traced which term carries this; a Vos_latch that moves with the
common mode, left out below, would. With the joined fingers of this release (CI run of b0b7aad)
the new draws give 0.004 to 0.013 mV, again worst on sample 2, and 0.079 to 0.114 mV.

### Supply coupling and noise

A record run (MODEL_RECORD=1, outside CI) adds pairs of runs at 0.35 V, 0.25 mV below and above
the sample's threshold there: quiet, with vdd 30 mV higher, and with each edge of the supply bench
(30 mV either way, 100 ps edges, starting 50 ps before the phi1a fall, the phi2 rise, the latch_clk rise and
0.3 ns after it, in the quiet run's timing). Each pair gives e_s and Vos_pre at its mean input and
Vos_latch where the line through its two values of outp - outn crosses zero. Those are read at the
latest offset after the latch_clk rise, on a 0.1 ns grid from 0.6 ns, at which both pairs compared
are within 0.25 V and on either side of zero, so the regenerating part has taken over but has not
yet limited. The raised pair gives each term's change per volt (the static terms, each at the
supply level of its own instant). Each edge pair gives the terms' change under that edge, whose
part beyond the static terms is the edge's kick into the floating plates and the regenerating
latch.

The noise counts each share once: the sampled share from kT/(C+Cp), and the hold and latch shares
from the noise bench. The hold share is the preamp output with S3 closed, so it holds the S3 loop
as the preamp passes it together with the preamp's own noise, and the loop's whole kT/Cs is printed
beside it but not added.

The model leaves out the gain's supply dependence, input-dependent charge injection, any common-mode
dependence of Vos_latch (it is read at 0.2 V), and in the offset histogram the StrongARM's PMOS
cross pair and the length and width terms of S2 and the dummies.

## Control logic

cmp_ctrl samples test_en through two flip-flops that have no reset, so a path requested during
reset is the first one selected. Reset asserts at once and releases through a two-stage
synchroniser. When the synchronised pin differs from the selected path, both selects fall at the
next rising clk edge and the new one rises one period later, and a request that moves back inside
that period starts it again. trip registers q on every rising edge. valid is high when a select
was up through the period just ended and the one before it, which leaves out the period with both
selects low and the first decision on the new path.

- benches/logic/cmp_ctrl_tb.sv runs cmp_ctrl against a behavioural comparator that decides through
  the selected path only (X while it settles and when no select or both are high), with inputs of
  opposite sign on the two paths. It checks every edge and traces reset, both paths, change-overs
  both ways, a change-over requested during reset, a request that moves back, and pulses shorter
  than a period (a pulse across a rising edge becomes a one-period request, one between two edges
  is missed).
- benches/logic/cmp_ctrl_reset_tb.sv starts every flip-flop unknown, random or X, drives X or
  random inputs during reset, and fails on any unknown output after reset is asserted.
- benches/logic.py runs both in Icarus and prints their failed checks as logic.failures.
- benches/flow.py takes cmp_ctrl through the kit's OpenROAD flow (flow/) with the slow and fast
  Liberty corners and a 5% derate, then times the routed and extracted result with OpenSTA one
  corner at a time, and reads the detailed router's violation count. flow/constraint.sdc has q
  arrive 6.5 ns after the clk fall, which the row clk_to_q holds the comparator to. The worst setup
  path is trim_in's 10 ns bound (9.13 ns of slack at the slow corner), and the paths from q keep
  16.75 ns (flow, CI run of e09168d).
- function_long co-simulates cmp_ctrl's RTL in Icarus through ngspice's d_cosim (`make cosim`,
  benches/control.spice): test_en moves the comparator from the channel to the test bus through
  it, and the sequence checks its selects, trip and valid in every cycle. A tester code held on
  trim_load through reset keeps the code at 64 and skips the calibration. The kit-cell netlist
  (`make netlist`) grew to 183 cells with the calibration and took 11.7 CPU-minutes for 3.5 us at
  transistor level beside an ideal comparator, so no CI bench runs it any more.

After reset with trim_load low, or at a rising edge of the synchronised cal_req, cmp_ctrl
calibrates. It drops the selects for the usual idle period and raises sel_cal, discards the first
decision on that path, then tries the bits from the MSB with the lower bits at 0, seven decisions a
bit by majority; q = 1 keeps the bit, because at zero input it means the threshold is still below
zero. A final seven decisions with trim_half high, halfway to the next code, choose between that
code and the next, so the residual is within half a step. It then keeps the code, drops sel_cal,
passes the idle period, returns to the path that test_en asks for and raises cal_done, 61 periods
after reset release. A request during a calibration is ignored, because the running one already
measures at the present supply and temperature. An even N breaks a tie with the group's last
decision, which adds no bias. N = 7 comes from the residual records below: from 5 to 7 the rms falls
by 0.017 mV, and 9 gains 0.004 mV for 16 periods more.

- benches/logic/cmp_ctrl_tb.sv adds calibration after reset and on request, a request during a
  path change, trim_load and reset in the middle of a calibration, and replays every search against
  its recorded decisions (MSB first, lower bits at 0, half step last).
- benches/logic/cmp_ctrl_cal_tb.sv runs the calibration against a behavioural comparator with an
  offset, a step of 0.2 to 0.4 mV and seeded Gaussian noise. Without noise it checks that every
  offset from -12 to +12 mV ends within half a step; with noise it prints the residual for N = 1 to
  9.

## Offset trim

Untrimmed, the threshold spreads 1.45 to 1.79 mV sigma in this release's run (2.18 to 2.49 mV with
the earlier draws), against the 2 mV that the comparator resolves.
The trim that cancels it is built, drawn and simulated on branch trim-in-core, and is not in this
release, because drawn into the core it costs rows that the core meets without it (below). This
release carries the parts that stand alone: cmp_ctrl's calibration (section Control logic), the
extraction with joined fingers that makes the trim affordable to simulate, and the model's records.

### The trim on branch trim-in-core

- trim_dac steers a binary-weighted current between the preamp's load nodes, so the preamp output
  moves by (I_p - I_n) R_L, which is (I_p - I_n)/(gm alpha) at the input. The top-plate reset stays
  on the one vcm node. 127 NMOS unit fingers (0.5 by 40 um, about 42 nA each) in seven groups sink
  from pre_p for a set bit and from pre_n for a clear one, a half unit on pre_n centres code 64 and
  moves to vdd for the calibration's last decision, and a PMOS pair returns half the sum to each
  node. The switches are one 0.3 um finger a unit, both gates of a pair come from inverters on the
  block's own vdd, and every gate carries about 16 fF a finger of MIM.
- The zero-input path: S1c (two 14/0.5 um switches, inn to bp and inn to bn) on phi1_cal, and
  sel_cal with phi1_cal in phase_gen beside the other selects.
- The drawn core, 178 by 223 um, with the units in a row of their own, interleaved so every
  group's centroid is the row's centre.
- benches/trim.py (calibration on the static trim pins, then the threshold with that code from a
  1 mV bracket; and the groups' shares of the preamp output about the middle code, referred by the
  run's gain and alpha), benches/calibration.sp (cmp_ctrl co-simulated, calibrating after reset,
  then 0.4 mV decisions at 0.2 and 0.5 V), their rows and the planted fault trim_gates.

The failures met on the way, each with its runs, are in doc/failures.rst (section Offset trim):
PMOS units that left saturation in the StrongARM's reset kick, switch gates moved by the kicks,
supply steps through the pre_p gates, and the drawn trim's load on the preamp output. The
sign-off run of that line (extracted core, stopped after its spec check) gave:

| Row | Limit | Figure | Where |
|---|---|---|---|
| trim_residual | within 0.3 mV | -0.46 to -0.11 mV | trim, typical, 6 samples |
| trim_step | at most 0.4 mV | 0.36 to 0.43 mV | trim_steps, typical, 6 samples |
| trim_monotonic | above 0 | 0.28 mV at least | trim_steps, typical, 6 samples |
| trim_range | at least 12 mV | 21.4 mV at least | trim_steps, typical, 6 samples |
| calibration_typical | 0 wrong | 0 and 2 of 8 wrong | calibration, typical, samples 1 and 2 |
| testbus_agreement | at most 0.5 mV | 0.539 mV | testbus, fast_cold sample 3 |
| systematic_offset | at most 0.5 mV | 0.502 mV | model, typical |
| supply_shift | at most 2 mV | 1.95 mV | supply, slow_hot sample 3 |

The drawn trim adds about 95 fF of wiring to each preamp output, and the preamp's gain at the
latch_clk rise falls from 5.3 to 3.6 at typical. The switch row has to move next to the preamp's
loads before the trim can enter the core; signoff/pending lists the trim's parts and rows.

### Model of the trim

model/trim.py holds the trim's one term, (I_n - I_p)/(gm alpha) at the input, zero at the middle
code, where every other term of the model is read, so the trim is never counted twice. It runs
the calibration as cmp_ctrl does and prints two records (`python3 -m model.trim`):

- The residual after calibration with the transistors' noise, over 4,000 offsets of 2.5 mV sigma,
  with a step of 0.3 mV:

| Noise (rms) | N | Residual rms | Worst | Within 0.3 mV |
|---|---|---|---|---|
| 0.27 mV | 1 | 0.2124 mV | 0.7927 mV | 84.4% |
| 0.27 mV | 4 | 0.1590 mV | -0.5738 mV | 94.5% |
| 0.27 mV | 7 | 0.1301 mV | 0.4498 mV | 98.4% |
| 0.27 mV | 8 | 0.1312 mV | 0.4513 mV | 98.5% |
| 0.32 mV | 1 | 0.2416 mV | 0.8660 mV | 78.6% |
| 0.32 mV | 4 | 0.1762 mV | -0.6682 mV | 91.3% |
| 0.32 mV | 7 | 0.1439 mV | -0.5314 mV | 96.7% |
| 0.32 mV | 8 | 0.1407 mV | -0.6105 mV | 97.3% |

- The drift after calibration against the temperature change since, for the trim's own term,
  whose step grows as absolute temperature (the pair's gm is I/(n kT/q)): calibrated at 27 C on an
  untrimmed offset of -7.5 mV (code 89), the threshold moves by -1.674 mV at -40 C and +2.449 mV
  at 125 C. The untrimmed threshold's own drift is not in this record. The drawn trim on branch
  trim-in-core does not follow this law across the corners: its steps run from 0.21 mV at
  slow_cold to 0.45 mV at fast_cold (trim_steps, 2 samples a corner), because the preamp's gain
  at the latch_clk rise moves with the corner, so its drift has to come from its own bench at one
  process and several temperatures, which has not run.

## Own rule check

layout/rules.py measures two of the kit's rules on a GDS, besides the kit's DRC. LU.b requires every
part of an N+ area outside a well to lie within 20 um of a substrate tie. N+ is Activ without pSD
or nSD:block, and the wells are NWell and PWell:block. A tie is Activ with pSD outside them. The
wide-metal rules require 0.22 um beside Metal1 lines wider than 0.3 um and 0.24 um beside Metal2 to
Metal5 lines wider than 0.39 um, over a parallel run above 1 um, 0.6 um where width and run both
exceed 10 um (Metal1 to Metal5), and 5 um on TopMetal2 beside lines wider than 5 um over a run
above 50 um, outside inductors. `python3 layout/rules.py GDS [--cell TOP]` prints the count for
each rule and every violation with a box in um, worst first. It exits 1 on any violation and 2 when
the file, its top cell, Activ or all the metal layers are missing. Unlike the kit's deck, it flags
the far end of an N+ area that is only partly within reach, and the gap between two wide lines.
CI runs it on the built core (0 violations of either rule).

## Open items and faults

`signoff/pending` lists every row and part that is not met or not built yet, and CI prints it.
Every row of the specification is met. What it lists is the offset trim (section Offset trim):
trim_dac and the zero-input path, which are built on branch trim-in-core but not in this core, the
trim's own rows and faults, which wait for them, and its crossings.

Six planted faults are caught by the faults check of `signoff run`. Those in the core patch its
schematic and the layout script together and are rebuilt by `make pex`, or by `make layout` for the
LVS fault:

- tests/faults/strongarm_reset.patch removes the reset device of a StrongARM inner node, and fails
  function_corners in signoff/comparator.toml.
- tests/faults/phi1a_width.patch draws one S2 at 10 um against its partner's 8 um. It fails
  function_corners and the own row systematic_offset (2.6 to 6.5 mV against 0.5 mV), which the
  model bench prints at nominal. model_agreement alone could not catch it, because the fault moves
  the model and the transistors alike.
- tests/faults/mim_plates.patch joins one capacitor unit with its plates swapped, and fails lvs in
  signoff/core.toml.
- tests/faults/changeover.patch lets cmp_ctrl raise the new select at the edge where the old one
  falls, and fails logic_bench.
- tests/faults/calibration_lsb.patch makes cmp_ctrl's calibration try the bits from the LSB, and
  fails logic_bench.

## Run time

Every run below is `.ci/run` in a fresh clone with ../shared beside it and an empty HOME, timed with
`time` on one machine, 8 cores (AMD EPYC, one thread a core), except the runs of e09168d and 736af84
(below). CPU minutes are user plus sys. Experiments of one to four ngspice processes ran beside the
run of 771e153 for part of its time, which lengthens its wall time more than its CPU minutes.
Nothing else ran beside the run of c5d08b7. One ngspice process of a trim experiment ran beside the
run of b0b7aad, and nothing beside the runs of 405fb82 and 29d4655. 405fb82 differs from b0b7aad
only in documents and the pending list's text, and 29d4655 also drops the kit-cell netlist that CI
built and no bench read; both gave the same figures.

| Commit | Wall | CPU | Verdicts |
|---|---|---|---|
| 771e153, before | 35.5 min | 232.4 CPU-min (231.2 user, 1.2 sys) | comparator and core SIGNOFF PASS |
| c5d08b7, after | 15.2 min | 92.5 CPU-min (91.8 user, 0.8 sys) | comparator and core SIGNOFF PASS |
| b0b7aad, this release | 14.5 min | 84.4 CPU-min (83.5 user, 0.9 sys) | comparator and core SIGNOFF PASS |
| 405fb82, this release | 13.4 min | 78.3 CPU-min (77.5 user, 0.8 sys) | comparator and core SIGNOFF PASS |
| 29d4655, this release | 13.6 min | 78.7 CPU-min (77.9 user, 0.8 sys) | comparator and core SIGNOFF PASS |
| e09168d, this release, another machine | 16.6 min | 97.9 CPU-min (96.9 user, 1.0 sys) | comparator and core SIGNOFF PASS |
| 736af84, this release, the same other machine | 16.0 min | 95.1 CPU-min (94.2 user, 1.0 sys) | comparator and core SIGNOFF PASS |

This release takes 33.7% of the CPU of 771e153 (405fb82, with nothing beside it), with the joined
extraction, the calibration's logic benches and one more planted fault. The results above and the
datasheet name the run of b0b7aad, whose figures the run of 405fb82 repeats exactly. The run of
e09168d repeats them to every digit that the results and the datasheet print, and adds clk_to_q.
736af84 changes only a test stand-in, comments and this text, and its run gave the same figures.

The run of e09168d ran in a later session on a machine that also reports 8 AMD EPYC cores, with
nothing beside it, so its CPU minutes are not compared with the rows above. At 97.9 CPU-minutes a
machine with 2 cores needs about 49 minutes of wall time. The only work that the change adds to a
run is the clk fall measure in the delay bench's four long transients. On that machine the delay
bench at slow_hot (`signoff sim`, one thread) took 49.0 to 53.3 CPU-seconds in four runs before
the change and 54.0 to 58.8 in five after it. Its two decks, run directly side by side with each
pinned to a core, took 51.0 to 67.0 CPU-seconds without the measure and 54.7 to 66.6 with it
(three runs each). The first pair puts the measure at about 5 CPU-seconds a run and the second
finds it smaller than the machine's spread, so the two delay runs of CI gain 10 CPU-seconds at
most.

On branch trim-in-core, measured a run at a time, the calibration bench took 4.5 CPU-minutes a
sample (two samples, and as much again for its fault), the two trim benches about 21 s a sample
(24 samples, and 2 minutes for the trim fault), and the trim's devices made a run of the offset
bench a quarter slower (schematic, typical).

The run of c5d08b7 takes 39.8% of the CPU of the run before, on the same rows, samples and corners,
with every planted fault still caught. On a machine with 2 cores its CPU minutes come to about
46 minutes of wall time, some more where one long run holds a core alone, inside CI's 120, and
this release's 78.3 to about 39.

Where the time went, as the sum of each run's wall time (one thread a run, eight side by side, so
the figures also carry some contention), in seconds:

| Bench | Runs | Before | After | Transients before | Transients after |
|---|---|---|---|---|---|
| offset | 120 | 3,243 | 1,135 | 1,800 | 870 |
| testbus | 24 | 3,628 | 1,227 | 720 | 298 |
| supply | 16 | 2,616 | 558 | 1,216 | 407 |
| cm_shift | 24 | 1,878 | 470 | 1,080 | 374 |
| model | 16 | 1,263 | 476 | | |
| delay | 2 | 294 | 121 | | |
| function_long, function, noise, power, overload, flow | 15 | 795 | 710 | | |

The tests of the measurement code took 750 CPU-seconds at 771e153, with other work beside them,
and 170 at c5d08b7, with the new search's own tests (`python3 -m pytest -q -n 8 tests`). One of
them, which ran function_long with cmp_ctrl's kit-cell netlist, alone took 143 s, so their wall
time fell only from 297 s to 146 s. With the calibration that netlist timed out at 600 s; the test
now co-simulates cmp_ctrl's RTL and takes 6 s, and all 324 tests take 30 s on 6 workers.

What was tried, with its measured effect (offset bench unless named, extracted core):

- The continuous measure and regula falsi take 7.3 transients a search on average instead of 15,
  and the narrow searches 4.3. An offset sample took 25 to 29 s before and 8 to 10 s after, by
  corner (the two runs above).
- Narrow brackets for the later searches of a sample: included in the figures above.
- Starting guesses for Newton (benches/operating_point.spice): the operating point with its first
  0.2 ns fell from 0.25 to 1.2 s to 0.13 to 0.34 s a run, and the search benches' CPU by 15%
  (4,738 to 4,045 CPU-seconds for offset, cm_shift, supply, testbus and delay, together with a stop
  at an 8 instead of 4 uV bracket and the measure at 8 instead of 10 t_base). Skipping gmin stepping instead failed every
  operating point at slow_cold. A larger gmin factor (100) saved 1.5% and was not kept.
- Reading the measure 6 t_base instead of 8 t_base after latch_clk saved 11% of the offset bench
  at slow_hot and fast_cold (12 samples each), and moved its thresholds by 3.5 uV rms against a
  reference run, against 2.4 uV rms at 8 t_base.
- reltol 1e-3 instead of 1e-4 ran a search in about 60% of the time, but moved thresholds by up to 19 uV
  against reltol 1e-5 (slow_hot sample 2; 1e-4 moved it by 0.1 uV), so every run keeps 1e-4.
- The print step (100, 250 and 500 ps on the test-bus channel search, typical sample 1) changed
  its CPU by less than 12%: the solver's step is set by its error control, not by the print step.
- Stand-ins of the fixture's kit cells and of cmp_ctrl let the tests load no kit model where they
  do not need one (kept).

Every figure that the spec group prints was compared sample for sample with the run of 771e153.
The figures of function, function_long, noise, power and overload are equal to every printed
digit, delay_ns moved by 0.04% at most, and the model's figures changed as its repair intended
(Model). Of the 386 threshold figures (offset, cm_shift, supply, testbus and delay's hysteresis),
383 lie within 15 uV:

| Bench | Figures | rms difference | Largest |
|---|---|---|---|
| offset | 120 | 5.4 uV | 30.7 uV, fast_cold sample 21 |
| cm_shift | 96 | 5.1 uV | 13.5 uV |
| supply | 96 | 4.2 uV | 9.7 uV |
| testbus | 72 | 9.0 uV | 59.1 uV, fast_cold sample 6, bus path |
| delay (hysteresis) | 2 | 7.4 uV | 8.1 uV |

The three beyond 15 uV are at fast_cold. There the solver's own error at reltol 1e-4 reaches the
size of the difference: against a reference run of the offset, cm_shift and supply benches at
fast_cold with reltol 1e-5 (75 figures), the search before differs by 6.3 uV rms and 20.8 uV at
most, and the search after by 5.6 uV rms and 16.4 uV at most. On sample 21 the reference gives
0.8294 mV, the search before 0.8118 mV and the search after 0.8425 mV. The test-bus figure of
sample 6 is of another kind. Its second-cycle decision is not monotonic within a few tens of uV of
the threshold (q = 0, 1, 0, 0, 1, 1 at -1.19 to -1.09 mV in steps of 20 uV), so the bisection and
the new search land on two crossings of that band, -1.178 and -1.119 mV. Neither row moves
materially: testbus_agreement reads 0.291 mV against 0.293 mV.

The search still must check its bracket, so a dead comparator gives no figure, and the threshold
benches keep reltol 1e-4 and their print steps.
