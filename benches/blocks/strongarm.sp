strongarm: block bench on the schematic
.param vcm=0.8
.option method=gear reltol=1e-4

* SUPPLIES
Vsupply vdd 0 {vdd}
Vlatch vdd_latch 0 {vdd}

* CLOCK THROUGH A KIT BUFFER
Vclock clock_ideal 0 pulse(0 {vdd} 25n 50p 50p 22n 50n)
Xclock latch_clk clock_ideal vdd 0 sg13g2_buf_2

* INPUTS THROUGH THE PREAMP LOAD RESISTANCE
* The six cycles decide +8, -8, +1, -1, +8 and -8 mV. Each input step is placed early in the reset phase.
Vdrivep drive_p 0 pwl(0 {vcm+4m} 52n {vcm+4m} 53n {vcm-4m} 102n {vcm-4m} 103n {vcm+0.5m}
+ 152n {vcm+0.5m} 153n {vcm-0.5m} 202n {vcm-0.5m} 203n {vcm+4m} 252n {vcm+4m} 253n {vcm-4m})
Vdriven drive_n 0 pwl(0 {vcm-4m} 52n {vcm-4m} 53n {vcm+4m} 102n {vcm+4m} 103n {vcm-0.5m}
+ 152n {vcm-0.5m} 153n {vcm+0.5m} 202n {vcm+0.5m} 203n {vcm-4m} 252n {vcm-4m} 253n {vcm+4m})
Rdrivep drive_p pre_p 7k
Rdriven drive_n pre_n 7k

* DEVICE UNDER TEST
xdut latch_clk pre_p pre_n outp outn vdd_latch 0 strongarm

* SR LATCH INPUT LOADS
XMloadp 0 outp 0 0 sg13_lv_nmos w=1u l=0.13u
XMloadn 0 outn 0 0 sg13_lv_nmos w=1u l=0.13u
Cwirep outp 0 5f
Cwiren outn 0 5f

.control
save latch_clk pre_p pre_n drive_p drive_n outp outn xdut.side_p xdut.side_n i(Vlatch)
compose common values 0.7 0.75 0.8 1.0
compose positive values 1 0 1 0 1 0
compose large values 1 1 0 0 1 1
let delay_worst = 0
let reset_all = 1
let decision_all = 1
let kick_worst = 0
let kick_diff_worst = 0
let kick_reset_worst = 0
let power_nominal = -1
let failed = 0
let delay_missing = 0
let dip_worst = 10

* SWEEP OF INPUT COMMON MODE
let index = 0
while index < length(common)
  let cm = common[index]
  alterparam vcm = $&cm
  reset
  tran 5p 300n
  if time[length(time)-1] < 299.9e-9
    let failed = 1
  end
  let level = vdd[0]
  let half = level/2
  let kick_p = abs(v(pre_p)-v(drive_p))
  let kick_n = abs(v(pre_n)-v(drive_n))
  let kick_diff = abs(v(pre_p)-v(pre_n)-v(drive_p)+v(drive_n))
  let delay_cm = 0

  let cycle = 0
  while cycle < 6
    let start = cycle*50e-9
    let search_from = start+20e-9
    let reset_end = start+24.5e-9
    let decide_end = start+46e-9
    let kick_reset_from = start+46.5e-9
    let kick_reset_to = start+50e-9
    let edge_count = cycle+1

*   Delay from latch_clk to the falling output
    let clock_time = -1
    let fall_time = -1
    meas tran clock_time when v(latch_clk)=$&half rise=$&edge_count
    if positive[cycle] > 0
      meas tran fall_time when v(outn)=$&half fall=1 td=$&search_from
    else
      meas tran fall_time when v(outp)=$&half fall=1 td=$&search_from
    end
    if clock_time < 0 | fall_time < 0 | fall_time > decide_end
      let delay_missing = 1
      let decision_all = 0
    else
      if large[cycle] > 0
        let delay = fall_time-clock_time
        if delay > delay_cm
          let delay_cm = delay
        end
      end
      let kick_diff_peak = -1
      meas tran kick_diff_peak max kick_diff from=$&clock_time to=$&fall_time
      if kick_diff_peak < 0
        let failed = 1
      end
      if kick_diff_peak > kick_diff_worst
        let kick_diff_worst = kick_diff_peak
      end
    end

*   Dip of the output that stays high
    let dip = -1
    if positive[cycle] > 0
      meas tran dip min v(outp) from=$&reset_end to=$&decide_end
    else
      meas tran dip min v(outn) from=$&reset_end to=$&decide_end
    end
    if dip < 0
      let failed = 1
    end
    let dip_worst = min(dip_worst, dip)

*   Decision at the end of the evaluation phase
    let decided_p = -1
    let decided_n = -1
    meas tran decided_p find v(outp) at=$&decide_end
    meas tran decided_n find v(outn) at=$&decide_end
    if decided_p < 0 | decided_n < 0
      let failed = 1
    end
    if positive[cycle] > 0
      if decided_n > 0.1*level | decided_p < 0.9*level
        let decision_all = 0
      end
    else
      if decided_p > 0.1*level | decided_n < 0.9*level
        let decision_all = 0
      end
    end

*   Every node high at the end of reset
    let reset_p = -1
    let reset_n = -1
    let reset_side_p = -1
    let reset_side_n = -1
    meas tran reset_p find v(outp) at=$&reset_end
    meas tran reset_n find v(outn) at=$&reset_end
    meas tran reset_side_p find v(xdut.side_p) at=$&reset_end
    meas tran reset_side_n find v(xdut.side_n) at=$&reset_end
    if reset_p < 0 | reset_n < 0 | reset_side_p < 0 | reset_side_n < 0
      let failed = 1
    end
    if reset_p < 0.9*level | reset_n < 0.9*level | reset_side_p < 0.9*level | reset_side_n < 0.9*level
      let reset_all = 0
    end

*   Kickback at the inputs during evaluation and at the reset edge
    let kick_peak_p = -1
    let kick_peak_n = -1
    meas tran kick_peak_p max kick_p from=$&reset_end to=$&decide_end
    meas tran kick_peak_n max kick_n from=$&reset_end to=$&decide_end
    let kick_reset_p = -1
    let kick_reset_n = -1
    meas tran kick_reset_p max kick_p from=$&kick_reset_from to=$&kick_reset_to
    meas tran kick_reset_n max kick_n from=$&kick_reset_from to=$&kick_reset_to
    if kick_peak_p < 0 | kick_peak_n < 0 | kick_reset_p < 0 | kick_reset_n < 0
      let failed = 1
    end
    let kick_worst = max(kick_worst, max(kick_peak_p, kick_peak_n))
    let kick_reset_worst = max(kick_reset_worst, max(kick_reset_p, kick_reset_n))
    let cycle = cycle+1
  end

  if cm > 0.79 & cm < 0.81
    let supply_power = -i(Vlatch)*level
    let power_average = -1
    meas tran power_average avg supply_power from=50n to=300n
    let power_nominal = power_average
  end
  let delay_worst = max(delay_worst, delay_cm)
  let delay_cm_ns = delay_cm*1e9
  echo "vcm $&cm V, delay $&delay_cm_ns ns"
  let index = index+1
end

* FIGURES
if failed = 0
  let delay_ns = delay_worst*1e9
  let kickback_mv = kick_worst*1e3
  let kickback_diff_mv = kick_diff_worst*1e3
  let kickback_reset_mv = kick_reset_worst*1e3
  let power_uw = power_nominal*1e6
  if delay_missing = 0 & decision_all = 1
    echo "delay_ns = $&delay_ns"
  end
  echo "reset_ok = $&reset_all"
  echo "decision_ok = $&decision_all"
  if power_nominal > 0
    echo "power_uw = $&power_uw"
  end
  echo "kickback_mv = $&kickback_mv"
  if delay_missing = 0 & decision_all = 1
    echo "kickback_diff_mv = $&kickback_diff_mv"
  end
  echo "high_output_min_v = $&dip_worst"
  echo "kickback_reset_mv = $&kickback_reset_mv"
else
  echo "strongarm bench: a run or a measure failed, no figures"
end
.endc
.end
