noise: input-referred noise, sampled top-plate noise plus the hold configuration and the latch
.include benches/fixture.spice
.include benches/selects.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so this figure is
* an estimate. Each share is a .noise analysis of one frozen phase (track, hold, start of latch
* evaluation), referred to the input and added in quadrature.

* HOLD CONFIGURATION
* Bench-only overrides of two internal phases: phi1a biases S2 to a high resistance, because a
* floating top plate has no operating point, and latch_clk keeps the StrongARM in reset.
vhold_phi1a xdut.phi1a 0 {vdd}
vhold_latch xdut.latch_clk 0 0
iprobe xdut.xcore.bp xdut.xcore.bn dc 0 ac 1

* START OF THE FLOATING NODES
.nodeset v(xdut.xcore.tp)=0.45 v(xdut.xcore.tn)=0.45 v(xdut.xcore.bp)=0.35 v(xdut.xcore.bn)=0.35
.nodeset v(q)=0 v(qb)={vdd}

* SAMPLED CHARGE
* When S2 opens the top-plate charge freezes, and after the S3 short it shows as tp - alpha * bp,
* so the track-phase noise of that difference is the sampled noise
esample_top sample_top 0 xdut.xcore.tp xdut.xcore.tn 1
esample_bottom sample_top sample_charge xdut.xcore.bp xdut.xcore.bn 0.75

* LATCH TIES
* Noiseless ties that hold the preamp outputs and the latch outputs in the latch analysis only.
* Elsewhere they stay at 1e15 Ohm, which no node notices.
vtie_pre_p tie_pre_p 0 dc 0.9 ac 1
vtie_pre_n tie_pre_n 0 0.9
vtie_out tie_out 0 {vdd}
rtie_pre_p xdut.xcore.pre_p tie_pre_p 1e15 noisy=0
rtie_pre_n xdut.xcore.pre_n tie_pre_n 1e15 noisy=0
rtie_outp xdut.outp tie_out 1e15 noisy=0
rtie_outn xdut.outn tie_out 1e15 noisy=0

* PMOS THRESHOLD
ithreshold threshold_gate 0 1u
xthreshold threshold_gate threshold_gate vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2 ; the latch's PMOS pair, 100 nA x W/L

.control
let noise_ok = 1
let vdd_value = @vsupply[dc]

* Every figure that outlives its analysis is made here, in the constants plot, with a value that
* fails its check. An analysis that did not run leaves the value as it was, and destroy all
* keeps it.
let top_error = 1
let load_drop = 0
let pre_common = 0
let threshold = 0
let alpha = 0
let gain = 0
let alpha_ratio = 1
let hold_v = -1
let sampled_v = -1
let clock_time = -1
let fall_time = -1
let stop_time = 0
let latch_v = -1

* The transient fallback is deselected: it would leave a floating plate or a latch unsettled and
* say so only in a note. An operating point that gmin and source stepping miss now fails loudly.
optran 0 1 1 0 0 0

* HOLD OPERATING POINT
* Lower S2's gate from 0.8 V in sweeps of four steps, each point starting from the one before, and
* keep the lowest bias at which both top plates still sit within 5 mV of vcm. That is the highest S2
* resistance that still holds them against the gate leakage of the pair and the dummies. The sweep
* stops there, because far below it the plates drift by tenths of a volt and stepping fails.
alter vclock pulse = [ 0 0 1 100p 100p 1 2 ]
let sweep_top = 0.8
let hold_gate = 1
let searching = 1
let within = 0
let points = 0
let index = 0
while searching = 1
  let sweep_bottom = sweep_top - 0.075
  let within = 0
  let points = 0
  destroy all
  dc vhold_phi1a $&sweep_top $&sweep_bottom -0.025
  let sweep_error = abs(v(xdut.xcore.tp) - v(xdut.vcm)) + abs(v(xdut.xcore.tn) - v(xdut.vcm))
  let points = length(sweep_error)
  let index = 0
  while index < points
    if sweep_error[index] < 0.005
      let within = within + 1
    else
      break
    end
    let index = index + 1
  end
  destroy all
  if points < 4
    echo "noise: the S2 gate sweep found no operating point"
    let noise_ok = 0
    let searching = 0
  else
    if within > 0
      let hold_gate = sweep_top - 0.025 * (within - 1)
    end
    if within < points
      let searching = 0
    else
      let sweep_top = sweep_top - 0.1
      if sweep_top < -0.3
        let searching = 0
      end
    end
  end
end
if hold_gate > 0.9
  echo "noise: top plates not within 5 mV of vcm at any S2 gate bias"
  let noise_ok = 0
  let hold_gate = 0.8
end

* A fresh operating point can settle the plates elsewhere than the sweep did, so S2's gate is
* raised by a step at a time, four at most, until this one holds them too
let attempts = 0
let settled = 0
while settled = 0
  alter vhold_phi1a dc = $&hold_gate
  let top_error = 1
  op
  let top_error = abs(v(xdut.xcore.tp) - v(xdut.vcm)) + abs(v(xdut.xcore.tn) - v(xdut.vcm))
  let load_drop = v(vdd) - (v(xdut.xcore.pre_p) + v(xdut.xcore.pre_n)) / 2
  let pre_common = (v(xdut.xcore.pre_p) + v(xdut.xcore.pre_n)) / 2
  let threshold = v(vdd) - v(threshold_gate)
  destroy all
  let attempts = attempts + 1
  if top_error < 0.005 | attempts >= 4
    let settled = 1
  else
    let hold_gate = hold_gate + 0.025
  end
end
if top_error >= 0.005
  echo "noise: top plates not within 5 mV of vcm at the chosen S2 gate bias"
  let noise_ok = 0
end
if load_drop < 0.2
  echo "noise: the preamp pair does not carry its current"
  let noise_ok = 0
end

* DIVIDER, GAIN AND S2 POLE
* The divider from bp to tp is a high pass through S2; its pole sets where the integration starts,
* ten times above it and never below 1 MHz
ac lin 3 1meg 10meg 100meg
let alpha_all = mag(v(xdut.xcore.tp) - v(xdut.xcore.tn)) / mag(v(xdut.xcore.bp) - v(xdut.xcore.bn))
let gain_all = mag(v(xdut.xcore.pre_p) - v(xdut.xcore.pre_n)) / mag(v(xdut.xcore.tp) - v(xdut.xcore.tn))
let alpha_ratio = alpha_all[0] / alpha_all[2]
let alpha = alpha_all[1]
let gain = gain_all[1]
destroy all
if alpha <= 0 | gain <= 0 | alpha_ratio >= 1
  echo "noise: the divider analysis gave no alpha or gain"
  let noise_ok = 0
  let alpha_ratio = 0.5
end
let s2_pole = 1e6 * sqrt(1 / alpha_ratio^2 - 1)
let noise_start = 10 * s2_pole
if noise_start < 1e6
  let noise_start = 1e6
end
if noise_start > 20e6
  echo "noise: the S2 pole lies above 2 MHz"
  let noise_ok = 0
end

* HOLD NOISE AT THE PREAMP OUTPUT
noise v(xdut.xcore.pre_p, xdut.xcore.pre_n) iprobe dec 20 $&noise_start 100g
let hold_v = onoise_total
destroy all

* SAMPLED NOISE, TRACK
alter esample_bottom gain = $&alpha
alter vclock pulse = [ $&vdd_value $&vdd_value 1 100p 100p 1 2 ]
alter vhold_phi1a dc = $&vdd_value
noise v(sample_charge) iprobe dec 20 1k 100g
let sampled_v = onoise_total
destroy all

* LATCH INTEGRATION TIME
* The latch integrates the difference of its input pair's currents on its outputs until they have
* fallen by about one PMOS threshold, where regeneration takes over. The time from the latch_clk
* 50% point to that fall is taken from a transient with equal inputs and free outputs. S2 stays on,
* because the top plates play no part here and a floating plate slows every operating point.
alter vclock pulse = [ 0 0 1 100p 100p 1 2 ]
alter vhold_latch pulse = [ 0 $&vdd_value 1n 100p 100p 10n 20n ]
let clock_half = vdd_value / 2
let fallen = vdd_value - threshold
tran 2p 3n
let output_common = (v(xdut.outp) + v(xdut.outn)) / 2
meas tran clock_time when v(xdut.latch_clk) = clock_half rise=1
meas tran fall_time when output_common = fallen fall=1
let stop_time = time[length(time) - 1]
destroy all
if stop_time < 2.99e-9
  echo "noise: the latch transient stopped early"
  let noise_ok = 0
end
let latch_time = fall_time - clock_time
if clock_time < 0 | latch_time <= 0
  echo "noise: no latch_clk edge or no output fall in the latch transient"
  let noise_ok = 0
  let latch_time = 1e-9
end
if threshold < 0.1
  echo "noise: the PMOS threshold probe reads no threshold"
  let noise_ok = 0
end

* LATCH NOISE
* At the start of evaluation (latch_clk high, equal inputs, outputs still at vdd) the latch's
* input-referred density is white, and an integration over T passes it with a noise bandwidth of
* 1/(2T). The ties short the preamp so that its noise, counted in the hold share, stays out.
let latch_band = 1 / (2 * latch_time)
alter vhold_latch dc = $&vdd_value
alter vtie_pre_p dc = $&pre_common
alter vtie_pre_n dc = $&pre_common
alter rtie_pre_p resistance = 1
alter rtie_pre_n resistance = 1
alter rtie_outp resistance = 1
alter rtie_outn resistance = 1
noise v(xdut.outp, xdut.outn) vtie_pre_p dec 20 1k $&latch_band
let latch_v = inoise_total
destroy all

* FIGURES
if hold_v <= 0 | sampled_v <= 0 | latch_v <= 0
  echo "noise: a noise analysis did not run"
  let noise_ok = 0
end
if noise_ok = 1
  let sampled_mv = 1000 * sampled_v / alpha
  let hold_mv = 1000 * hold_v / (alpha * gain)
  let latch_mv = 1000 * latch_v / (alpha * gain)
  let noise_mv = sqrt(sampled_mv^2 + hold_mv^2 + latch_mv^2)
  let latch_time_ps = 1e12 * latch_time
  echo "alpha = $&alpha"
  echo "gain = $&gain"
  echo "s2_gate_v = $&hold_gate"
  echo "noise_start_hz = $&noise_start"
  echo "latch_threshold_v = $&threshold"
  echo "latch_time_ps = $&latch_time_ps"
  echo "sampled_mv = $&sampled_mv"
  echo "hold_mv = $&hold_mv"
  echo "latch_mv = $&latch_mv"
  echo "noise_mv = $&noise_mv"
else
  echo "noise: a check failed, no figures"
end
.endc
.end
