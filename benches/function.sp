function: 2 mV at both common-mode ends, each after 300 mV of the other sign
.include benches/fixture.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
compose seq_cm values 0.2 0.2 0.2 0.2 0.5 0.5 0.5 0.5
compose seq_vd values (-0.3) 0.002 0.3 (-0.002) (-0.3) 0.002 0.3 (-0.002)
compose seq_bus values 0 0 0 0 0 0 0 0
compose seq_idle values 0 0 0 0 0 0 0 0
.endc
.include benches/sequence.inc
.control
if sequence_ok = 1
  echo "errors = $&errors"
  echo "decisions = $&decisions"
end
.endc
.end
