noise: input-referred noise, sampled top-plate noise plus the hold configuration at the preamp output
.include benches/fixture.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice

* HOLD CONFIGURATION
* Bench-only overrides of two internal phases: phi1a biases S2 to a high resistance, because a
* floating top plate has no operating point, and latch_clk keeps the StrongARM in reset.
vhold_phi1a xdut.phi1a 0 {vdd}
vhold_latch xdut.latch_clk 0 0
iprobe xdut.xcore.bp xdut.xcore.bn dc 0 ac 1

* SAMPLED CHARGE
* When S2 opens the top-plate charge freezes, and after the S3 short it shows as tp - alpha * bp,
* so the track-phase noise of that difference is the sampled noise
esample_top sample_top 0 xdut.xcore.tp xdut.xcore.tn 1
esample_bottom sample_top sample_charge xdut.xcore.bp xdut.xcore.bn 0.75

.control
let noise_ok = 1
let vdd_value = @vsupply[dc]

* HOLD OPERATING POINT
* Raise S2's gate from below ground until both top plates sit within 5 mV of vcm, so S2 is the
* highest resistance that still holds them against the gate leakage of the pair and the dummies
alter vclock pulse = [ 0 0 1 100p 100p 1 2 ]
let hold_gate = -0.3
let hold_settled = 0
while hold_settled = 0
  alter vhold_phi1a dc = $&hold_gate
  op
  let top_error = abs(v(xdut.xcore.tp) - v(xdut.vcm)) + abs(v(xdut.xcore.tn) - v(xdut.vcm))
  let load_drop = v(vdd) - (v(xdut.xcore.pre_p) + v(xdut.xcore.pre_n)) / 2
  set top_error_value = "$&top_error"
  set load_drop_value = "$&load_drop"
  destroy all
  if $top_error_value < 0.005
    let hold_settled = 1
  else
    let hold_gate = hold_gate + 0.025
    if hold_gate > 0.8
      echo "noise: top plates not within 5 mV of vcm at any S2 gate bias"
      let noise_ok = 0
      let hold_settled = 1
    end
  end
end
if $load_drop_value < 0.2
  echo "noise: the preamp pair does not carry its current (load drop $load_drop_value V)"
  let noise_ok = 0
end

* DIVIDER, GAIN AND S2 POLE
* The divider from bp to tp is a high pass through S2; its pole sets where the integration starts,
* ten times above it and never below 1 MHz
ac lin 3 1meg 10meg 100meg
let alpha_all = mag(v(xdut.xcore.tp) - v(xdut.xcore.tn)) / mag(v(xdut.xcore.bp) - v(xdut.xcore.bn))
let gain_all = mag(v(xdut.xcore.pre_p) - v(xdut.xcore.pre_n)) / mag(v(xdut.xcore.tp) - v(xdut.xcore.tn))
let alpha_ratio = alpha_all[0] / alpha_all[2]
let alpha_10meg = alpha_all[1]
let gain_10meg = gain_all[1]
set alpha_value = "$&alpha_10meg"
set gain_value = "$&gain_10meg"
set alpha_ratio_value = "$&alpha_ratio"
destroy all
let s2_pole = 1e6 * sqrt(1 / $alpha_ratio_value^2 - 1)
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
set hold_value = "$&hold_v"
destroy all

* SAMPLED NOISE, TRACK
alter esample_bottom gain = $alpha_value
alter vclock pulse = [ $&vdd_value $&vdd_value 1 100p 100p 1 2 ]
alter vhold_phi1a dc = $&vdd_value
noise v(sample_charge) iprobe dec 20 1k 100g
let sampled_v = onoise_total
set sampled_value = "$&sampled_v"
destroy all

if noise_ok = 1
  let alpha = $alpha_value
  let gain = $gain_value
  let sampled_mv = 1000 * $sampled_value / alpha
  let hold_mv = 1000 * $hold_value / (alpha * gain)
  let noise_mv = sqrt(sampled_mv^2 + hold_mv^2)
  echo "alpha = $&alpha"
  echo "gain = $&gain"
  echo "s2_gate_v = $&hold_gate"
  echo "noise_start_hz = $&noise_start"
  echo "sampled_mv = $&sampled_mv"
  echo "hold_mv = $&hold_mv"
  echo "noise_mv = $&noise_mv"
end
.endc
.end
