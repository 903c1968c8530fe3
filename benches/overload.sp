overload: top-plate residue of a 300 mV overload after the shortest phi1, on the whole circuit
.include benches/fixture.spice
.include benches/selects.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
let overload_ok = 1
let vdd_value = @vsupply[dc]

* -300 mV held from the first sampling edge, zero difference from 10 ns on, both at 0.5 V
alter vinp pwl = [ 0 0.35 10e-9 0.35 10.1e-9 0.5 ]
alter vinn pwl = [ 0 0.65 10e-9 0.65 10.1e-9 0.5 ]

* SHORTEST TRACKING PHASE
* The clock is held low 29.5 ns instead of 24.9 ns, so phi1 lasts the 20 ns that the phase
* generator guarantees rather than the 24.6 ns of a clock at half duty
alter vclock pulse = [ $&vdd_value 0 1e-9 100e-12 100e-12 29.5e-9 50e-9 ]
tran 50p 56n

let overload_end = time[length(time) - 1]
if overload_end < 55.9e-9
  echo "overload: transient stopped at $&overload_end s"
  let overload_ok = 0
end

* RESIDUE AT THE END OF TRACKING
* Read 0.2 ns before the second phi1a fall reaches 90% of vdd, while S2 is still fully on. Later
* in the edge the top plates also take S2's own charge, which is no residue.
let top_difference = v(xdut.xcore.tp) - v(xdut.xcore.tn)
let edge_level = 0.9 * vdd_value
let edge_time = -1
let held = 0
let residue_top = 1
meas tran edge_time when v(xdut.phi1a)=edge_level fall=2
let track_start = -1
let track_end = -1
let half_supply = vdd_value / 2
meas tran track_start when v(xdut.phi1_chan)=half_supply rise=1
meas tran track_end when v(xdut.phi1_chan)=half_supply fall=2
let sample_time = edge_time - 0.2e-9
meas tran held find top_difference at=20e-9
meas tran residue_top find top_difference at=sample_time
if edge_time < 40e-9
  echo "overload: no second phi1a fall"
  let overload_ok = 0
end
let phi1_ns = 1e9 * (track_end - track_start)
if phi1_ns < 19 or phi1_ns > 21
  echo "overload: phi1 lasted $&phi1_ns ns"
  let overload_ok = 0
end

* ALPHA FROM THE HELD OVERLOAD
let alpha = abs(held) / 0.3
if alpha < 0.5
  echo "overload: held difference $&held V gives no plausible alpha"
  let overload_ok = 0
end

if overload_ok = 1
  let residue_uv = 1e6 * abs(residue_top) / alpha
  echo "alpha = $&alpha"
  let sample_ns = 1e9 * sample_time
  echo "sample_ns = $&sample_ns"
  echo "phi1_ns = $&phi1_ns"
  echo "residue_uv = $&residue_uv"
end
.endc
.end
