supply: threshold under 60 mVpp supply edges at four instants of the decision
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
let search_step = 50e-12
let search_center_mv = 0
let search_span_mv = 0
let shift_ok = 1

* INSTANTS OF THE QUIET DECISION
let vdd_value = @vsupply[dc]
let vdd_half = vdd_value / 2
let t_phi1a = -1
let t_phi2 = -1
let t_latch = -1
tran 20p 11n
meas tran t_phi1a when v(xdut.phi1a)=$&vdd_half fall=1
meas tran t_phi2 when v(xdut.phi2)=$&vdd_half rise=1
meas tran t_latch when v(xdut.latch_clk)=$&vdd_half rise=1
set instants = ( $&t_phi1a $&t_phi2 $&t_latch )
destroy all
compose edge_times values $instants 0
let edge_times[3] = edge_times[2] + 0.3e-9
if vecmin(edge_times) <= 0
  echo "supply: an instant of the quiet decision was not found"
  let shift_ok = 0
end
.endc

* QUIET THRESHOLD
.include benches/threshold.inc
.control
let shift_ok = shift_ok * search_ok
let quiet_mv = threshold_mv
let shifts = vector(4)

* Each edge moves the threshold by far less than the 0.5 mV bracket half-width around the quiet one

* EDGE AT THE PHI1A FALL, FALLING
let edge_start = edge_times[0] - 50e-12
alter vsupply_step pulse = [ 0.03 (-0.03) $&edge_start 100p 100p 1 2 ]
let search_center_mv = quiet_mv
let search_span_mv = 0.5
.endc
.include benches/threshold.inc
.control
let shift_ok = shift_ok * search_ok
let shifts[0] = threshold_mv - quiet_mv

* EDGE AT THE PHI2 RISE, RISING
let edge_start = edge_times[1] - 50e-12
alter vsupply_step pulse = [ (-0.03) 0.03 $&edge_start 100p 100p 1 2 ]
let search_center_mv = quiet_mv
let search_span_mv = 0.5
.endc
.include benches/threshold.inc
.control
let shift_ok = shift_ok * search_ok
let shifts[1] = threshold_mv - quiet_mv

* EDGE AT THE LATCH_CLK RISE, FALLING
let edge_start = edge_times[2] - 50e-12
alter vsupply_step pulse = [ 0.03 (-0.03) $&edge_start 100p 100p 1 2 ]
let search_center_mv = quiet_mv
let search_span_mv = 0.5
.endc
.include benches/threshold.inc
.control
let shift_ok = shift_ok * search_ok
let shifts[2] = threshold_mv - quiet_mv

* EDGE 0.3 NS INTO REGENERATION, RISING
let edge_start = edge_times[3] - 50e-12
alter vsupply_step pulse = [ (-0.03) 0.03 $&edge_start 100p 100p 1 2 ]
let search_center_mv = quiet_mv
let search_span_mv = 0.5
.endc
.include benches/threshold.inc
.control
let shift_ok = shift_ok * search_ok
let shifts[3] = threshold_mv - quiet_mv
if shift_ok = 1
  echo "quiet_mv = $&quiet_mv"
  let shift_phi1a_mv = shifts[0]
  let shift_phi2_mv = shifts[1]
  let shift_latch_mv = shifts[2]
  let shift_regeneration_mv = shifts[3]
  echo "shift_phi1a_mv = $&shift_phi1a_mv"
  echo "shift_phi2_mv = $&shift_phi2_mv"
  echo "shift_latch_mv = $&shift_latch_mv"
  echo "shift_regeneration_mv = $&shift_regeneration_mv"
  let shift_mv = vecmax(abs(shifts))
  echo "shift_mv = $&shift_mv"
end
.endc
.end
