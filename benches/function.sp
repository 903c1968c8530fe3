function: 2 mV at both common-mode ends, after 300 mV of the other sign and 2 mV of the same
.include benches/fixture.spice
.include benches/selects.spice
.include circuits/phase_gen.spice
.include circuits/bias_gen.spice
.include circuits/sr_latch.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
* Pairs of one sign keep q, so the held output is judged while the losing StrongARM output dips
compose seq_cm values 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.5 0.5 0.5 0.5 0.5 0.5 0.5
compose seq_vd values (-0.3) 0.002 0.002 0.3 (-0.002) (-0.002) (-0.3) 0.3 (-0.002) (-0.002) (-0.3) 0.002 0.002 0.3
compose seq_bus values 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose seq_idle values 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let seq_controlled = 0
.endc
.include benches/sequence.inc
.include benches/function_report.inc
.end
