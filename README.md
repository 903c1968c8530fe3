# scout-latch

A clocked, fully differential comparator for the overcurrent and threshold channels of IHP SG13G2
motor-drive chips. It resolves 2 mV within 3 ns at 20 MS/s from one 1.2 V supply (1.08 to 1.32 V)
that it shares with noisy gate-drive logic, from -40 to 125 C, on sg13_lv devices only. The inputs
sit at a common mode of 0.2 to 0.5 V.

The input is sampled onto 600 fF cap_cmim capacitors by their bottom plates, with an advanced phi1a
edge, so that the charge of the input switches returns to the source and the charge of the top-plate
switches is common mode. A resistively loaded NMOS pair amplifies the held difference, a StrongARM
latch resolves it, and a NAND SR latch holds the decision for a full period. Static select pins
connect the sampling network to a differential test bus for production test.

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
| tbp, tbn | analog in | differential test bus (2 kOhm and 2 pF a line in the datasheet's conditions) |
| clk | in | 20 MHz clock, high to track, the decision follows its falling edge |
| ibias | in | 10 uA bench current into the pin |
| sel_chan, sel_bus | in | static selects, never both high, both low for one period at a change |
| q, qb | out | decision, q = 1 when inp - inn exceeds the threshold, valid about 5 ns after clk falls |

## Results

Every figure below is from the schematic (transistors, kit junction areas, estimated wire loads as
plain capacitors), printed by `signoff run signoff/comparator.toml` on this machine, at the corner
named. No figure comes from a drawn layout yet, and the Python model is not built yet.

| Row | Specification | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 wrong decisions | 0 of 24 | function_long, typical | met |
| function_corners | 0 wrong decisions | 0 of 8 at each corner | function, all four corners | met |
| offset_sigma | at most 5 mV | 2.34 mV (2.24 to 2.34) | offset, fast_cold, 30 samples | met on the schematic; counts once the core is extracted |
| offset_sigma_stretch | 3 mV | 2.34 mV | offset, fast_cold, 30 samples | met on the schematic (stretch) |
| delay | at most 3 ns | 1.17 ns | delay, slow_hot | met on the schematic; counts once the core is extracted |
| hysteresis (printed) | none | 0.11 mV | delay, slow_hot and slow_cold | printed |
| cm_shift | at most 1.5 mV | 0.085 mV | cm_shift, fast_cold sample 5 | met |
| supply_shift | at most 2 mV | 0.049 mV | supply, typical sample 2 | met |
| testbus_agreement | at most 0.5 mV | 0.34 mV | testbus, fast_cold sample 3 | met |
| noise | at most 0.8 mV | 0.357 mV (0.197 sampled, 0.297 hold) | noise, fast_cold at 125 C | met |
| power | at most 200 uW | 138 uW | power, typical | met |
| overload_residue (own row) | at most 50 uV | 33 uV | block_sampler, slow_cold | met |
| model_agreement | at most 0.5 mV | not measured | | open: the model is not built yet |
| logic_bench, logic_setup_slack, logic_hold_slack, logic_route | | not measured | | open: cmp_ctrl is not built yet |

The supply and common-mode shifts sit near the search's 12 uV resolution, because no block references
vdd differentially and the phi2 dummies hold the preamp's input common mode. The test-bus figure is
the tightest; its largest part appears at fast_cold. The offset sigma is the spread of the threshold
at 0.35 V common mode over 30 mismatch samples; its mean is within 0.15 mV of zero at every corner.

Corners: typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 125 C, wcs passives), slow_cold
(ss, 1.08 V, -40 C, wcs), fast_cold (ff, 1.32 V, -40 C, bcs).

## Use

Two commands after a fresh clone:

- `make demo` runs the whole comparator at typical through 24 decisions (both paths, both
  common-mode ends, overloads, an input at vdd and a 60 mVpp supply square wave) and prints each
  decision.
- `make test` runs everything that CI runs: the tests of the measurement code, then `signoff run`
  on every configuration in signoff/, whole.

The project needs these tools on the machine: ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with pytest and pytest-xdist, and `signoff`, the project's sign-off command. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE block a file; comparator.spice is the top |
| benches/ | plain ngspice decks for sign-off, the shared fixture, the threshold search and the decision sequence |
| benches/blocks/ | block benches, run at every corner and read by no row |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement code on stand-in circuits (tests/cases) and planted faults (tests/faults) |
| doc/ | design review and design failures |

## Measurement

The threshold is the differential input at which q flips, found by bisection in the deck's control
block. The search checks its bracket at -25 and +25 mV, runs twelve bisection steps (12 uV), repeats
its first step at the end, and prints no figure if a transient stops early, an output is off the
rails or a check fails. Each step starts from the operating point with the trial input applied and
q held at 0, decides at the first clock fall and stops 5 ns after latch_clk rises. The test-bus bench runs two
cycles a step on both paths and counts the second.

## Open items and faults

`signoff/pending` lists every row and part that is not met or not built yet, and CI prints it. The
Python model, the control logic cmp_ctrl with its flow, the drawn and extracted core, our own rule
script and the runs at the crossings of the specification's ranges are still to come. One planted
fault, a StrongARM internal node without its reset device (tests/faults/strongarm_reset.patch),
must and does make function_corners fail.

The benches' measurement code (threshold search, decision sequence, delay, supply and common-mode
shifts, test-bus difference, noise and power) is tested in tests/ against ideal stand-ins with known
answers, and against stand-ins that never flip, never decide or carry no current, for which no
figure may be printed.

## Run time

One threshold search takes 16.4 s at typical on one core of this machine (15 transients of about
9.4 ns, offset bench, schematic). The whole `signoff run` of signoff/comparator.toml took 1,020 s of
wall time on this machine's 8 cores, with the planted fault. The whole CI run (`.ci/run` in a fresh
clone with an empty HOME: installs, tests of the measurement code, then `signoff run`) took 1,023 s,
about 17 minutes, and ended in `SIGNOFF OPEN`, with every failed item on the pending list. A
machine with 2 cores should take about four times as long.
