sampler: overload residue over the shortest phi1, S2 charge step and held common mode, on the schematic blocks
.param cm=0.5 overload=0.3 track=20n

* BLOCKS AROUND THE SAMPLER
ibias vdd ibias 10u
xbias ibias vbn vcm vdd 0 bias_gen
xdut inp inn 0 0 bp bn tp tn vcm phi1_chan 0 phi1a phi2 0 sampler
xpreamp tp tn pre_p pre_n vbn vdd 0 preamp
vsupply vdd 0 {vdd}

* SOURCES
* 1 kOhm channel source; -overload is held in the first cycle, zero difference in the second
vinp inp_source 0 pwl(0 {cm - overload / 2} 30n {cm - overload / 2} 30.1n {cm})
vinn inn_source 0 pwl(0 {cm + overload / 2} 30n {cm + overload / 2} 30.1n {cm})
rinp inp_source inp 1k
rinn inn_source inn 1k

* IDEAL PHASES
* Hold from 1 ns to 26 ns, then track for the shortest phi1, with phi1a falling 0.4 ns early
vphi1 phi1_chan 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 26n 0 26.1n {vdd} {26.1n + track} {vdd} {26.2n + track} 0)
vphi1a phi1a 0 pwl(0 {vdd} 0.6n {vdd} 0.7n 0 26n 0 26.1n {vdd} {25.7n + track} {vdd} {25.8n + track} 0)
vphi2 phi2 0 pwl(0 0 1.3n 0 1.4n {vdd} 25.6n {vdd} 25.7n 0)

.control
let vdd_value = @vsupply[dc]
let strobe = 25.6e-9 + 20e-9
let sample_ok = 1
tran 10p 50n
let top_difference = v(tp) - v(tn)
meas tran alpha_hold find top_difference at=25e-9
let top_common = (v(tp) + v(tn)) / 2
meas tran top_before find top_common at=0.5e-9
meas tran top_after find top_common at=0.95e-9
meas tran top_held find top_common at=25e-9
meas tran residue_top find top_difference at=$&strobe
let alpha = abs(alpha_hold) / 0.3
let residue_uv = 1e6 * abs(residue_top) / alpha
let cm_step_mv = 1000 * (top_after - top_before)
let held_cm_mv = 1000 * (top_held - top_before)
echo "alpha = $&alpha"
echo "residue_uv = $&residue_uv"
echo "cm_step_mv = $&cm_step_mv"
echo "held_cm_mv = $&held_cm_mv"
.endc
.end
