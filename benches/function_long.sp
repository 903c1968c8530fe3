function_long: 29 decisions on both paths, both common-mode ends and a supply square wave
.include benches/fixture.spice
.include benches/control.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
* 60 mVpp square wave at 7.3 MHz, asynchronous to the clock
alter vsupply_step pulse = [ 0.03 (-0.03) 3.7n 100p 100p 68.4n 136.99n ]

* inp at vdd is entered as common mode 0.775 V and 0.85 V of difference
compose seq_cm values 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.775 0.35 0.35 0.35 0.35 0.35 0.35 0.2 0.5
compose seq_vd values 0.002 0.002 0.002 0.002 (-0.002) 0.3 (-0.002) (-0.3) 0.002 0.002 (-0.3) 0.002 0.002 0.3 (-0.002) (-0.002) (-0.3) (-0.002) (-0.002) 0.3 (-0.002) (-0.3) 0.002 0.002 0.85 (-0.002) 0 0.002 (-0.3) 0.002 0.3 (-0.002) 0.002
compose seq_bus values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1
compose seq_idle values 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0
let seq_controlled = 1
.endc
.include benches/sequence.inc
.include benches/function_report.inc
.end
