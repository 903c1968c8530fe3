# scout-latch comparator datasheet

scout-latch is a clocked, fully differential comparator for the overcurrent and threshold channels
of IHP SG13G2 motor-drive chips. It resolves 2 mV within 3 ns at 20 MS/s from one 1.2 V supply that
it shares with gate-drive logic, on sg13_lv devices only.

The input is sampled by the bottom plates of two 600 fF cap_cmim capacitors. phi1a releases the top
plates before the input switches open, so the input switches' charge returns to the source and the
top-plate switches' charge is common mode. On phi2 the bottom plates are shorted, and the held
difference appears on the top plates scaled by alpha = C/(C+Cp). A resistively loaded NMOS pair in
weak inversion amplifies it by about 5, a StrongARM latch resolves it 1.5 to 3.5 ns after phi2, and
a NAND SR latch holds the decision for the rest of the period. Static selects connect the sampling
network to a differential test bus instead of the channel, so that a tester can sweep the input
and find the 50% point. The control logic cmp_ctrl synchronises the test pin, drives the selects
with one idle period at every change, and registers the decision. It also calibrates an offset
trim from a zero-input path, which this release of the comparator does not yet carry, so it is
held on its middle code.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | channel input |
| tbp, tbn | analog in | differential test bus |
| clk | in | clock, high to track; the decision follows its falling edge |
| ibias | in | 10 uA bias current into the pin |
| sel_chan, sel_bus | in | path selects from cmp_ctrl, never both high |
| q, qb | out | decision, q = 1 when inp - inn exceeds the threshold |

cmp_ctrl: clk, rst_n (asynchronous reset), test_en (static test pin), cal_req (calibration
request), trim_load with trim_in[6:0] (tester code) and q in; sel_chan, sel_bus, sel_cal,
trim[6:0], trim_half, cal_done, trip (q registered on the rising clk edge) and valid out. valid is
low through reset, a calibration, the period with the selects low and the first decision after
it. The comparator of this release has no trim and no zero-input path, so cmp_ctrl is held on its
middle code with trim_load and sel_cal is left open (README, section Offset trim).

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, with a 60 mVpp square wave of 100 ps edges from shared logic |
| Temperature | -40 to 125 C |
| Input common mode | 0.2 to 0.5 V |
| Clock | 20 MHz, phi1 at least 20 ns, edges from a kit buffer (sg13g2_buf_2) |
| Bias | 10 uA into ibias |
| Channel source | 1 kOhm a line (the shunt amplifier's output) |
| Test-bus source | 2 kOhm and 2 pF a line (pad, bus wiring and the other channels' off switches). Each level is applied in the hold phase at least 40 ns before its sampling clk fall, or held for two periods with the second decision read. A level moved by 300 mV at the start of tracking leaves the next decision at 2 mV wrong. |
| Load | one kit flip-flop D input and 20 fF of wire on each of q and qb |

Every figure below holds under these conditions. A higher source impedance on the test bus slows
the recharge of the bottom plates after each short and moves the test-bus threshold.

Corners: typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 125 C, worst-case passives), slow_cold
(ss, 1.08 V, -40 C, worst-case passives), fast_cold (ff, 1.32 V, -40 C, best-case passives). The
noise row runs at 125 C at each corner. The crossings of the ranges (fast and hot at both supply
ends, slow and cold, transistors against passives) are run outside sign-off and recorded in
doc/crossings.rst.

## Performance

Every figure comes from the clean-clone CI run recorded in the README (section Run time), which
runs `signoff run` on signoff/comparator.toml and signoff/core.toml, except where a make target is
named. The source says what was simulated: the extracted core is the drawn sampler, preamplifier and
StrongARM as Magic extracts them (capacitance only, parallel fingers joined), with the phase generator, bias and SR latch as
schematics with kit junction areas and estimated wire loads. The specification sets cm_shift,
supply_shift, noise, power and testbus_agreement on the schematic. We run them on the extracted
core instead, and for noise the schematic gives the higher figure (README, section Results). The
margin is the distance to the limit.

| Row | Specification | Worst figure | Corner | Margin | Source | Run |
|---|---|---|---|---|---|---|
| Offset sigma before trim | at most 5 mV | 1.79 mV | fast_cold (1.45 to 1.79 over the corners) | 3.21 mV | extracted core, 30 mismatch samples a corner | offset |
| Offset sigma, stretch | 3 mV | 1.79 mV | fast_cold | 1.21 mV | extracted core, 30 samples a corner | offset |
| Delay, latch_clk to q at 2 mV beyond the threshold | at most 3 ns | 1.74 ns | slow_hot (1.40 at slow_cold) | 1.26 ns | extracted core, both edges at 0.2 and 0.5 V after 300 mV of the other sign | delay |
| clk fall to q at 2 mV beyond the threshold (own row) | at most 6.5 ns, q's input delay in cmp_ctrl's constraint | 6.25 ns | slow_hot (5.99 at slow_cold) | 0.25 ns | extracted core, the later of both edges at 0.2 and 0.5 V after 300 mV of the other sign, clk at the pin after sg13g2_buf_2 | delay |
| Threshold shift over 0.2 to 0.5 V common mode | at most 1.5 mV | 0.112 mV | typical, sample 6 of 6 | 1.39 mV | extracted core, mismatch samples | cm_shift |
| Threshold shift under a 60 mVpp supply square wave | at most 2 mV | 0.150 mV | slow_hot, sample 1 of 4 | 1.85 mV | extracted core, edges at four phases, mismatch samples | supply |
| Input-referred noise at 125 C | at most 0.8 mV rms | 0.321 mV | fast_cold at 125 C | 0.479 mV | estimate from .noise of three frozen phases plus sampled kT/C, extracted core | noise |
| Supply power at 20 MS/s, bias current included | at most 200 uW | 143 uW | typical | 57 uW | extracted core, average over 10 cycles | power |
| Test-bus offset against channel offset | at most 0.5 mV | 0.166 mV | fast_cold, sample 6 of 6 | 0.334 mV | extracted core, mismatch samples | testbus |
| Hysteresis (printed, no limit) | none | 0.051 mV | slow_hot | | extracted core | delay |
| Wrong decisions, long run | 0 | 0 of 29, control logic 0 wrong | typical | | extracted core, cmp_ctrl's RTL co-simulated | function_long |
| Wrong decisions at 2 mV after 300 mV | 0 | 0 of 14 | every corner | | extracted core | function |
| Held output excursion (within function) | at most 10% of vdd | 2.60% | slow_hot | 7.4% of vdd | extracted core | function |
| Model against transistors, threshold over common mode | at most 0.5 mV | 0.013 mV | slow_hot, sample 2 of 3 | 0.487 mV | model fitted at 0.2 and 0.5 V against the extracted core at 0.25, 0.35 and 0.45 V, same sample | model |
| Systematic offset of the model's charge and preamp terms (own row) | at most 0.5 mV | 0.114 mV | slow_hot, nominal (0.079 to 0.114) | 0.386 mV | model from the extracted core | model |
| Overload residue after a 20 ns phi1 (own row) | at most 50 uV | 9.3 uV | slow_cold | 40.7 uV | extracted core | overload |
| Core function (core configuration) | 0 | 0 of 14 | every corner | | extracted core alone, with DRC and LVS clean | function in signoff/core.toml |
| Control logic bench and reset test | 0 failed checks | 0 of 38,117 | no corner | | RTL in Icarus | logic |
| Control logic setup slack, 5% derate | at least 0 | 9.13 ns | slow Liberty corner | 9.13 ns | routed layout, OpenROAD | flow |
| Control logic hold slack, 5% derate | at least 0 | 0.108 ns | fast Liberty corner | 0.108 ns | routed layout, OpenROAD | flow |
| Control logic routing violations | 0 | 0 | | | routed layout, OpenROAD | flow |

The model gives these figures beside the rows (`make records`, typical, mismatch sample 1 of the
model bench with its supply runs, extracted core with a draw for each finger). They come from the
CI run of c5d08b7 and were not drawn again for this release, whose draws differ (README, section
Results):

| Figure | Model | Transistors |
|---|---|---|
| Threshold at 0.25, 0.35 and 0.45 V, predicted from 0.2 and 0.5 V | -0.4346, -0.4436, -0.4526 mV | -0.4313, -0.4373, -0.4471 mV (model bench searches) |
| Offset sigma at 0.35 V | 2.27 mV from the Pelgrom terms, 2.31 mV over 1000 samples | 2.18 to 2.49 mV (offset, extracted core, 30 samples a corner) |
| Noise at 125 C | 0.271 mV | 0.282 mV (noise bench at typical) |
| Worst threshold shift from a 30 mV supply edge | 0.129 mV at the latch_clk rise | 0.127 mV at the latch_clk rise (supply, same sample) |

The model is not used for any row.

### Supply edges

The supply bench (typical, mismatch sample 1) and the model bench's record run draw the same
devices: the bench's quiet threshold is -0.4374 mV and the model bench's search at 0.35 V gives
-0.4373 mV. The model's shift is its static terms, each at the supply level of its own instant,
plus the kick that the edge runs add to them.

| Edge | Static (model) | Kick (model) | Model | Supply bench | Difference |
|---|---|---|---|---|---|
| phi1a fall, falling | 0.0167 mV | -0.0046 mV | 0.0121 mV | 0.0130 mV | 7% |
| phi2 rise, rising | -0.0138 mV | 0.0060 mV | -0.0077 mV | -0.0093 mV | 17% |
| latch_clk rise, falling | 0.0145 mV | 0.1141 mV | 0.1286 mV | 0.1273 mV | 1% |
| 0.3 ns after latch_clk, rising | 0.0022 mV | -0.0478 mV | -0.0456 mV | -0.0453 mV | 1% |
| Worst | | | 0.1286 mV | 0.1273 mV | 1% |

Most of the shift comes from the edge that lands on the start of evaluation. The static terms alone
give a ninth of it, which is why the static model alone read 0.023 mV. On sample 2 the model gives
-0.0039, 0.0223, 0.1038 and -0.0202 mV against the bench's -0.0027, 0.0248, 0.1071 and -0.0182 mV.
Its phi1a figure differs by 1.2 uV, which is 44% of a 2.7 uV shift, and every other edge is within
11%.

### Noise shares

Noise bench at typical and 125 C, model with alpha 0.685 from sample 1 at 0.35 V. Each share is
counted once. The hold share holds the S3 loop as the preamp passes it together with the preamp's
own noise, and the model takes it and the latch share from the bench.

| Share | Model | Noise bench |
|---|---|---|
| Sampled | 0.1635 mV, kT/(C+Cp) | 0.1823 mV, track-phase .noise of tp - alpha·bp |
| Hold | 0.1966 mV | 0.1966 mV |
| Latch | 0.0889 mV | 0.0889 mV |
| Total | 0.2707 mV | 0.2825 mV |

The model is 4.2% below the bench, all of it in the sampled share. The S3 loop's whole kT/Cs,
0.241 mV, is larger than the hold share that contains it, because the preamp passes only part of
the loop's bandwidth, so it is not added as a share of its own.

## Input kickback

The channel source sees the sampler switch through inp and inn. When phi1 falls, S1a's channel
charge and the phi1_chan swing through its gate overlap land on the pin behind the 1 kOhm source.
When tracking starts, S1a takes that charge back and S2 returns the top plates to vcm. After an
overload, that return pulls the held difference back through the capacitors. phi2 (S3 and the
dummies) and latch_clk (the StrongARM, through the preamp and the plates) reach the pins only
through the open S1a.

We run the bench kickback with `make kickback` at typical, nominal (no mismatch), with the extracted
core, at 0.2, 0.35 and 0.5 V common mode. Each run holds -300 mV in its first period, moves the
input to +2 mV during that hold, and holds +2 mV in the second period. The edges are read from the
circuit's own phases. Each window opens 0.2 ns before the first phase of its edge crosses mid-supply
and closes where the next window opens, except that the latch_clk window closes 5 ns after its edge.
The charge is the integral of the current through each 1 kOhm resistor over the window, positive
from the source into the pin, given as common mode (Qp + Qn)/2 and differential Qp - Qn. Every
figure is the worst of the three common modes, and each common mode's own figures are in the run's
log.

| Edge | Phases in the window | +2 mV, common | +2 mV, differential | -300 mV, common | -300 mV, differential |
|---|---|---|---|---|---|
| clk fall | phi1a, then phi1 fall | 28.4 fC | -0.09 fC | 29.7 fC | 8.4 fC |
| phi2 rise | phi2 rises | -0.34 fC | 0.02 fC | -0.29 fC | 0.62 fC |
| latch_clk rise | latch_clk rises | -0.0004 fC | 0.00003 fC | -0.002 fC | -0.003 fC |
| Start of tracking | latch_clk and phi2 fall, then phi1 and phi1a rise | -28.9 fC | 0.75 fC | -34.5 fC | 139 fC |

The -300 mV columns are the period that holds -300 mV, and the start of tracking that follows it
with the input already at +2 mV. The peak disturbance is the largest distance of (inp + inn)/2 from
its source value, and of inp - inn from the source difference, in any window.

| Peak disturbance | +2 mV | -300 mV |
|---|---|---|
| Common mode | 305 mV at the clk fall | 285 mV at the clk fall |
| Differential | 2.2 mV at the clk fall | 153 mV at the clk fall, 93 mV at the start of tracking |

The clk fall dominates. S1a's channel charge and the phi1 edge pull each pin down, and the source
supplies about 28 fC to restore it (most at 0.2 V, where the switch has the most gate drive), which
the pin gives back when tracking starts. The pin carries nothing but its own wiring and junctions
behind the 1 kOhm, so it falls by about 0.3 V for some 50 ps. At 0.2 V common mode the pin that
holds 0.05 V in the -300 mV period dips to -0.23 V, which forward-biases the junctions at the pin by
a quarter volt for that time. A capacitance at the amplifier's output would lower that peak but not
the charge. After an overload, S2's reset draws 139 fC of difference when tracking starts, and the
unequal gate drive of the two S1a switches adds 8 fC at the clk fall. The run takes 75 to 82 s on
one core.

## Curves

Each curve is committed with the command that draws it, and all of them except the layout come
from the CI run of c5d08b7; they were not drawn again for this release. `make records` draws all of
them except the layout: the model's records from mismatch sample 1 of the model bench at typical with its supply
runs, from the supply bench on the same sample and from the noise bench at typical and 125 C, and
the delay curve from a run at slow_hot.

### Threshold against common mode

![Threshold against common mode](threshold_common_mode.png)

Model and transistors for two mismatch samples of the model bench at typical (extracted core), at
the three common modes where the model took no figure. It predicts them from its fit points at 0.2
and 0.5 V within 0.026 mV. `make curves`.

### Offset histogram

![Offset histogram](offset_histogram.png)

1000 samples of the model's threshold, each term drawn from its Pelgrom sigma (device sizes from
circuits/, mismatch figures from the PDK), at typical. The preamp pair dominates (1.90 mV at the
input), then the load resistors (0.80 mV) and the StrongARM's input and cross pairs (0.61 and
0.59 mV). `make histogram`.

### Delay against overdrive

![Delay against overdrive](delay_overdrive.png)

latch_clk to q at slow_hot, 0.35 V common mode, each point after a -300 mV cycle (extracted core,
benches/delay_curve.sp). 1.54 ns at 2 mV, 2.46 ns at 0.1 mV. `make curves`.

### S-curve

![S-curve](scurve.png)

Probability of q = 1 against input at typical and 0.35 V, from the model's threshold and noise
(0.271 mV), beside the transistor threshold with the noise bench's estimate (0.282 mV, at 125 C).
`make scurve`.

### Threshold shift against supply-edge phase

![Threshold shift against supply-edge phase](supply_phase.png)

The model's static terms for a +/-30 mV edge placed over the whole 50 ns period, and at the
supply bench's four phases the model with each edge's kick beside the supply bench's shifts,
typical, mismatch sample 1 (table under Supply edges). `make supply_sweep`.

### Layout

![Layout of the core](layout.png)

comparator_core, 150 by 129 um: sampler switches, preamp and StrongARM in rows on the left, the
2 by 4 common-centroid capacitor array with its dummy ring on the right. `make picture`.
