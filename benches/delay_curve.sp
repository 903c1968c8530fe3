delay_curve: latch clock to q against overdrive beyond the rising threshold, at 0.35 V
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
let vdd_value = @vsupply[dc]
let vdd_half = vdd_value / 2
.endc
.include benches/threshold.inc
.control
if search_ok = 0
  echo "curve: no threshold"
  quit 1
end
let rising_mv = threshold_mv
echo "curve threshold $&rising_mv"

* Each point follows a -300 mV cycle, as in the delay bench
compose overdrives values 0.1 0.2 0.5 1 2 5 10 20 50 100
let index = 0
while index < length(overdrives)
  let overdrive = overdrives[index]
  let curve_vp0 = search_cm - 0.15
  let curve_vn0 = search_cm + 0.15
  let curve_vp1 = search_cm + (rising_mv + overdrive) / 2000
  let curve_vn1 = search_cm - (rising_mv + overdrive) / 2000
  alter vinp pwl = [ 0 $&curve_vp0 11n $&curve_vp0 11.1n $&curve_vp1 ]
  alter vinn pwl = [ 0 $&curve_vn0 11n $&curve_vn0 11.1n $&curve_vn1 ]
  destroy all
  let curve_latch = -1
  let curve_q = -1
  tran 20p 61n
  meas tran curve_latch when v(xdut.latch_clk)=$&vdd_half rise=2
  meas tran curve_q when v(q)=$&vdd_half rise=1
  set curve_latch_value = "$&curve_latch"
  set curve_q_value = "$&curve_q"
  destroy all
  if $curve_q_value > $curve_latch_value & $curve_latch_value > 0
    let curve_delay_ns = 1e9 * ($curve_q_value - $curve_latch_value)
    echo "curve point $&overdrive $&curve_delay_ns"
  else
    echo "curve: q did not rise at $&overdrive mV of overdrive"
  end
  let index = index + 1
end
.endc
.end
