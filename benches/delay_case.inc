* DELAY AT ONE COMMON MODE
* Caller sets delay_cm (V), delay_slot (0 or 1) and the first search's delay_center_mv and
* delay_span_mv; fills delays[2 * slot], delays[2 * slot + 1], the same slots of clk_delays,
* hysteresis[slot] and clears delay_ok on any failure. Each measured cycle follows a 300 mV cycle
* of the other sign, so overload memory counts against the delay. clk_delays run from the clk fall
* at the comparator's pin, after the fixture's buffer.
.control
alterparam q_start=0
reset
let search_cm = delay_cm
let search_center_mv = delay_center_mv
let search_span_mv = delay_span_mv
.endc
.include benches/threshold.inc
.control
let delay_ok = delay_ok * search_ok
let rising_mv = threshold_mv

* The later searches lie within the hysteresis and the common-mode shift of the first
let delay_center_mv = rising_mv
let delay_span_mv = 0.5
alterparam q_start=1
reset
let search_center_mv = delay_center_mv
let search_span_mv = delay_span_mv
.endc
.include benches/threshold.inc
.control
let delay_ok = delay_ok * search_ok
let falling_mv = threshold_mv
let hysteresis[delay_slot] = rising_mv - falling_mv

* q = 1 after q = 0: -300 mV, then 2 mV above the rising threshold
alterparam q_start=0
reset
let delay_vp0 = delay_cm - 0.15
let delay_vn0 = delay_cm + 0.15
let delay_vp1 = delay_cm + (rising_mv + 2) / 2000
let delay_vn1 = delay_cm - (rising_mv + 2) / 2000
alter vinp pwl = [ 0 $&delay_vp0 11n $&delay_vp0 11.1n $&delay_vp1 ]
alter vinn pwl = [ 0 $&delay_vn0 11n $&delay_vn0 11.1n $&delay_vn1 ]
destroy all
let delay_clk = -1
let delay_latch = -1
let delay_q = -1
tran 20p 61n
meas tran delay_clk when v(clk)=$&vdd_half fall=2
meas tran delay_latch when v(xdut.latch_clk)=$&vdd_half rise=2
meas tran delay_q when v(q)=$&vdd_half rise=1
set delay_clk_value = "$&delay_clk"
set delay_latch_value = "$&delay_latch"
set delay_q_value = "$&delay_q"
destroy all
let delay_clk = $delay_clk_value
let delay_latch = $delay_latch_value
let delay_q = $delay_q_value
if delay_clk <= 0 | delay_latch < delay_clk
  echo "delay: no clk fall before the second latch clock at $&delay_cm V"
  let delay_ok = 0
end
if delay_q > delay_latch
  let delays[2 * delay_slot] = delay_q - delay_latch
  let clk_delays[2 * delay_slot] = delay_q - delay_clk
else
  echo "delay: q did not rise after the second latch clock at $&delay_cm V"
  let delay_ok = 0
end

* q = 0 after q = 1: +300 mV, then 2 mV below the falling threshold
alterparam q_start=1
reset
let delay_vp1 = delay_cm + (falling_mv - 2) / 2000
let delay_vn1 = delay_cm - (falling_mv - 2) / 2000
alter vinp pwl = [ 0 $&delay_vn0 11n $&delay_vn0 11.1n $&delay_vp1 ]
alter vinn pwl = [ 0 $&delay_vp0 11n $&delay_vp0 11.1n $&delay_vn1 ]
destroy all
let delay_clk = -1
let delay_latch = -1
let delay_q = -1
tran 20p 61n
meas tran delay_clk when v(clk)=$&vdd_half fall=2
meas tran delay_latch when v(xdut.latch_clk)=$&vdd_half rise=2
meas tran delay_q when v(q)=$&vdd_half fall=1
set delay_clk_value = "$&delay_clk"
set delay_latch_value = "$&delay_latch"
set delay_q_value = "$&delay_q"
destroy all
let delay_clk = $delay_clk_value
let delay_latch = $delay_latch_value
let delay_q = $delay_q_value
if delay_clk <= 0 | delay_latch < delay_clk
  echo "delay: no clk fall before the second latch clock at $&delay_cm V"
  let delay_ok = 0
end
if delay_q > delay_latch
  let delays[2 * delay_slot + 1] = delay_q - delay_latch
  let clk_delays[2 * delay_slot + 1] = delay_q - delay_clk
else
  echo "delay: q did not fall after the second latch clock at $&delay_cm V"
  let delay_ok = 0
end
.endc
