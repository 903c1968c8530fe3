delay: latch clock to q and clk fall to q at 2 mV beyond the threshold, from both latch states
.include benches/fixture.spice
.include benches/operating_point.spice
.include benches/selects.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
set search_p = vinp
set search_n = vinn
let search_stop = 9.5e-9
let search_step = 100e-12
let delay_ok = 1
let vdd_value = @vsupply[dc]
let vdd_half = vdd_value / 2
let delays = vector(4)
let clk_delays = vector(4)
let hysteresis = vector(2)
let delay_center_mv = 0
let delay_span_mv = 0
let delay_cm = 0.2
let delay_slot = 0
.endc
.include benches/delay_case.inc
.control
let delay_cm = 0.5
let delay_slot = 1
.endc
.include benches/delay_case.inc
.control
if delay_ok = 1
  let delay_ns = 1e9 * vecmax(delays)
  let clk_to_q_ns = 1e9 * vecmax(clk_delays)
  let hysteresis_mv = vecmax(abs(hysteresis))
  echo "delay_ns = $&delay_ns"
  echo "clk_to_q_ns = $&clk_to_q_ns"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc
.end
