offset: threshold at 0.35 V input common mode
.include benches/fixture.spice
.include benches/operating_point.spice
.include benches/selects.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
set search_p = vinp
set search_n = vinn
let search_cm = 0.35
let search_stop = 9.5e-9
let search_step = 100e-12
let search_center_mv = 0
let search_span_mv = 0
.endc
.include benches/threshold.inc
.control
if search_ok = 1
  echo "offset_mv = $&threshold_mv"
end
.endc
.end
