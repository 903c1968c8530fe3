kickback: charge and disturbance at the channel inputs behind the 1 kOhm source, per clock edge
.include benches/fixture.spice
.include benches/selects.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
let kickback_ok = 1
let vdd_value = @vsupply[dc]
let half = vdd_value / 2
let source_p = @rinp[resistance]
let source_n = @rinn[resistance]
let lead = 0.2e-9
let latch_span = 5e-9
let change_start = 12e-9
let change_end = 13e-9
let stop = 102.5e-9
compose common_modes values 0.2 0.35 0.5

* RESULTS
* Window w of common mode m is entry 8 m + w. Windows 0 to 3 (sample, short, latch, track) belong
* to the period that holds -300 mV and tracks +2 mV after it, windows 4 to 7 to the next period,
* which holds +2 mV.
let charge_common = vector(24)
let charge_differential = vector(24)
let peak_common = vector(24)
let peak_differential = vector(24)
let window_start = vector(8)
let window_end = vector(8)

let mode = 0
while mode < 3
  let cm = common_modes[mode]

  * -300 mV through the first decision, then +2 mV, moved while the input switches are open
  let overload_p = cm - 0.15
  let overload_n = cm + 0.15
  let small_p = cm + 0.001
  let small_n = cm - 0.001
  alter vinp pwl = [ 0 $&overload_p $&change_start $&overload_p $&change_end $&small_p ]
  alter vinn pwl = [ 0 $&overload_n $&change_start $&overload_n $&change_end $&small_n ]
  destroy all
  let run_end = 0
  tran 10p $&stop 0 10p
  let run_end = time[length(time) - 1]
  if run_end < stop * 0.9999
    echo "kickback: transient stopped at $&run_end s"
    let kickback_ok = 0
  end

  * CURRENTS AND DISTURBANCES
  let current_p = (v(inp_source) - v(inp)) / source_p
  let current_n = (v(inn_source) - v(inn)) / source_n
  let current_common = (current_p + current_n) / 2
  let current_differential = current_p - current_n
  let disturbance_common = abs((v(inp) + v(inn) - v(inp_source) - v(inn_source)) / 2)
  let disturbance_differential = abs(v(inp) - v(inn) - v(inp_source) + v(inn_source))

  * EDGES
  * Each window opens 0.2 ns before its first phase crosses mid-supply and closes where the next
  * one opens, except the latch window, which closes 5 ns after latch_clk rises. The sample window
  * holds the phi1a and phi1 falls, the track window the latch_clk and phi2 falls and the phi1 and
  * phi1a rises.
  let period = 1
  while period < 3
    let next_period = period + 1
    let phi1a_fall = -1
    let phi1_fall = -1
    let phi2_rise = -1
    let latch_rise = -1
    let latch_fall = -1
    let phi1_rise = -1
    let next_sample = -1
    meas tran phi1a_fall when v(xdut.phi1a)=$&half fall=$&period
    meas tran phi1_fall when v(xdut.phi1_chan)=$&half fall=$&period
    meas tran phi2_rise when v(xdut.phi2)=$&half rise=$&period
    meas tran latch_rise when v(xdut.latch_clk)=$&half rise=$&period
    meas tran latch_fall when v(xdut.latch_clk)=$&half fall=$&period
    meas tran phi1_rise when v(xdut.phi1_chan)=$&half rise=$&period
    meas tran next_sample when v(xdut.phi1a)=$&half fall=$&next_period
    let ordered = 1
    if phi1a_fall < 0 | phi1_fall < phi1a_fall | phi2_rise - lead < phi1_fall
      let ordered = 0
    end
    if latch_rise < phi2_rise | latch_fall < latch_rise + latch_span
      let ordered = 0
    end
    if phi1_rise < latch_fall | next_sample < phi1_rise
      let ordered = 0
    end
    if ordered = 0
      echo "kickback: phases missing or out of order in period $&period at $&cm V"
      let kickback_ok = 0
    end
    let base = 4 * (period - 1)
    let window_start[base] = phi1a_fall - lead
    let window_end[base] = phi2_rise - lead
    let window_start[base + 1] = phi2_rise - lead
    let window_end[base + 1] = latch_rise - lead
    let window_start[base + 2] = latch_rise - lead
    let window_end[base + 2] = latch_rise + latch_span
    let window_start[base + 3] = latch_fall - lead
    let window_end[base + 3] = next_sample - lead
    let period = period + 1
  end

  * The input moves between the first latch window and the first track window, where no window
  * counts the current that charges the input wiring
  if window_end[2] > change_start | window_start[3] < change_end
    echo "kickback: the input change falls inside a window at $&cm V"
    let kickback_ok = 0
  end

  * CHARGE AND PEAK IN EVERY WINDOW
  let window = 0
  if kickback_ok = 0
    let window = 8
  end
  while window < 8
    let from = window_start[window]
    let to = window_end[window]
    let window_charge_common = 1
    let window_charge_differential = 1
    let window_peak_common = -1
    let window_peak_differential = -1
    meas tran window_charge_common integ current_common from=$&from to=$&to
    meas tran window_charge_differential integ current_differential from=$&from to=$&to
    meas tran window_peak_common max disturbance_common from=$&from to=$&to
    meas tran window_peak_differential max disturbance_differential from=$&from to=$&to
    if abs(window_charge_common) > 1e-9 | abs(window_charge_differential) > 1e-9
      echo "kickback: no charge in window $&window at $&cm V"
      let kickback_ok = 0
    end
    if window_peak_common < 0 | window_peak_differential < 0
      echo "kickback: no peak in window $&window at $&cm V"
      let kickback_ok = 0
    end
    let entry = 8 * mode + window
    let charge_common[entry] = window_charge_common
    let charge_differential[entry] = window_charge_differential
    let peak_common[entry] = window_peak_common
    let peak_differential[entry] = window_peak_differential
    let window = window + 1
  end
  let mode = mode + 1
  if kickback_ok = 0
    let mode = 3
  end
end
destroy all

* FIGURES
* Charges are drawn from the source (positive into inp or inn), in fC, and peaks are the largest
* distance of the input from its source, in mV. The figures without a common-mode tag are the worst
* of the three common modes, signed.
if kickback_ok = 1
  let mode = 0
  while mode < 3
    if mode = 0
      set tag = "0v20"
    end
    if mode = 1
      set tag = "0v35"
    end
    if mode = 2
      set tag = "0v50"
    end
    let window = 0
    while window < 8
      if window < 4
        set condition = overload
      else
        set condition = normal
      end
      let slot = window - 4 * floor(window / 4)
      if slot = 0
        set edge = sample
      end
      if slot = 1
        set edge = short
      end
      if slot = 2
        set edge = latch
      end
      if slot = 3
        set edge = track
      end
      let entry = 8 * mode + window
      let common_fc = 1e15 * charge_common[entry]
      let differential_fc = 1e15 * charge_differential[entry]
      echo "{$condition}_{$edge}_common_{$tag}_fc = $&common_fc"
      echo "{$condition}_{$edge}_differential_{$tag}_fc = $&differential_fc"
      let window = window + 1
    end
    let overload_common = 0
    let overload_differential = 0
    let normal_common = 0
    let normal_differential = 0
    let window = 0
    while window < 4
      let overload_common = max(overload_common, peak_common[8 * mode + window])
      let overload_differential = max(overload_differential, peak_differential[8 * mode + window])
      let normal_common = max(normal_common, peak_common[8 * mode + window + 4])
      let normal_differential = max(normal_differential, peak_differential[8 * mode + window + 4])
      let window = window + 1
    end
    let overload_common_mv = 1e3 * overload_common
    let overload_differential_mv = 1e3 * overload_differential
    let normal_common_mv = 1e3 * normal_common
    let normal_differential_mv = 1e3 * normal_differential
    echo "overload_peak_common_{$tag}_mv = $&overload_common_mv"
    echo "overload_peak_differential_{$tag}_mv = $&overload_differential_mv"
    echo "normal_peak_common_{$tag}_mv = $&normal_common_mv"
    echo "normal_peak_differential_{$tag}_mv = $&normal_differential_mv"
    let mode = mode + 1
  end

  * WORST OF THE COMMON MODES
  let overload_common = 0
  let overload_differential = 0
  let normal_common = 0
  let normal_differential = 0
  let window = 0
  while window < 8
    if window < 4
      set condition = overload
    else
      set condition = normal
    end
    let slot = window - 4 * floor(window / 4)
    if slot = 0
      set edge = sample
    end
    if slot = 1
      set edge = short
    end
    if slot = 2
      set edge = latch
    end
    if slot = 3
      set edge = track
    end
    let worst_common = charge_common[window]
    let worst_differential = charge_differential[window]
    let worst_peak_common = peak_common[window]
    let worst_peak_differential = peak_differential[window]
    let mode = 1
    while mode < 3
      let entry = 8 * mode + window
      if abs(charge_common[entry]) > abs(worst_common)
        let worst_common = charge_common[entry]
      end
      if abs(charge_differential[entry]) > abs(worst_differential)
        let worst_differential = charge_differential[entry]
      end
      let worst_peak_common = max(worst_peak_common, peak_common[entry])
      let worst_peak_differential = max(worst_peak_differential, peak_differential[entry])
      let mode = mode + 1
    end
    let common_fc = 1e15 * worst_common
    let differential_fc = 1e15 * worst_differential
    let peak_common_mv = 1e3 * worst_peak_common
    let peak_differential_mv = 1e3 * worst_peak_differential
    echo "{$condition}_{$edge}_common_fc = $&common_fc"
    echo "{$condition}_{$edge}_differential_fc = $&differential_fc"
    echo "{$condition}_{$edge}_peak_common_mv = $&peak_common_mv"
    echo "{$condition}_{$edge}_peak_differential_mv = $&peak_differential_mv"
    if window < 4
      let overload_common = max(overload_common, worst_peak_common)
      let overload_differential = max(overload_differential, worst_peak_differential)
    else
      let normal_common = max(normal_common, worst_peak_common)
      let normal_differential = max(normal_differential, worst_peak_differential)
    end
    let window = window + 1
  end
  let overload_common_mv = 1e3 * overload_common
  let overload_differential_mv = 1e3 * overload_differential
  let normal_common_mv = 1e3 * normal_common
  let normal_differential_mv = 1e3 * normal_differential
  echo "overload_peak_common_mv = $&overload_common_mv"
  echo "overload_peak_differential_mv = $&overload_differential_mv"
  echo "normal_peak_common_mv = $&normal_common_mv"
  echo "normal_peak_differential_mv = $&normal_differential_mv"
else
  echo "kickback: a check failed, no figures"
end
.endc
.end
