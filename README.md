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

RESULTS_TABLE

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
| tests/ | tests of the measurement code on stand-in circuits |
| doc/ | design review and design failures |

## Measurement

The threshold is the differential input at which q flips, found by bisection in the deck's control
block. The search checks its bracket at -25 and +25 mV, runs twelve bisection steps (12 uV), repeats
its first step at the end, and prints no figure if a transient stops early, an output is off the
rails or a check fails. Each step starts from the operating point with the trial input applied and
q held at 0, decides at the first clock fall and stops 10 ns later. The test-bus bench runs two
cycles a step on both paths and counts the second.

SEARCH_TIME
