testbus: threshold through the channel and through the test bus, same sample
.include benches/fixture.spice
.include benches/operating_point.spice
.include benches/selects.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
let vdd_value = @vsupply[dc]
* Two cycles a step on both paths, the second counts, so each path is in its periodic steady state
set search_p = vinp
set search_n = vinn
let search_cm = 0.35
let search_stop = 59.5e-9
let search_step = 100e-12
let search_center_mv = 0
let search_span_mv = 0
.endc
.include benches/threshold.inc
.control
let channel_ok = search_ok
let channel_mv = threshold_mv
alter vinp pwl = [ 0 0.35 ]
alter vinn pwl = [ 0 0.35 ]
alter vsel_chan pwl = [ 0 0 ]
alter vsel_bus pwl = [ 0 $&vdd_value ]
set search_p = vtbp
set search_n = vtbn
let search_center_mv = channel_mv
let search_span_mv = 0.5
.endc
.include benches/threshold.inc
.control
if channel_ok = 1
  echo "channel_mv = $&channel_mv"
end
if search_ok = 1
  echo "bus_mv = $&threshold_mv"
end
if channel_ok * search_ok = 1
  let difference_mv = abs(threshold_mv - channel_mv)
  echo "difference_mv = $&difference_mv"
end
.endc
.end
