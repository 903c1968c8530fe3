cm_shift: threshold at 0.2, 0.35 and 0.5 V input common mode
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
let shift_ok = 1
let search_cm = 0.2
let search_center_mv = 0
let search_span_mv = 0
.endc
.include benches/threshold.inc
.control
let shift_ok = shift_ok * search_ok
let threshold_low_mv = threshold_mv
if search_ok = 1
  echo "threshold_0v20_mv = $&threshold_mv"
end
* The common mode moves the threshold by far less than the 0.5 mV bracket half-width
let search_cm = 0.35
let search_center_mv = threshold_low_mv
let search_span_mv = 0.5
.endc
.include benches/threshold.inc
.control
let shift_ok = shift_ok * search_ok
let threshold_mid_mv = threshold_mv
if search_ok = 1
  echo "threshold_0v35_mv = $&threshold_mv"
end
let search_cm = 0.5
let search_center_mv = threshold_low_mv
let search_span_mv = 0.5
.endc
.include benches/threshold.inc
.control
let shift_ok = shift_ok * search_ok
let threshold_high_mv = threshold_mv
if search_ok = 1
  echo "threshold_0v50_mv = $&threshold_mv"
end
if shift_ok = 1
  compose thresholds values ($&threshold_low_mv) ($&threshold_mid_mv) ($&threshold_high_mv)
  let shift_mv = vecmax(thresholds) - vecmin(thresholds)
  echo "shift_mv = $&shift_mv"
end
.endc
.end
