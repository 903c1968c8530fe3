power: supply power at 20 MS/s with the decision toggling every cycle
.include benches/fixture.spice
.include benches/selects.spice
.include circuits/comparator_core.spice
.include circuits/comparator.spice
.control
compose seq_cm values 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35
compose seq_vd values 0.01 (-0.01) 0.01 (-0.01) 0.01 (-0.01) 0.01 (-0.01) 0.01 (-0.01) 0.01 (-0.01)
compose seq_bus values 0 0 0 0 0 0 0 0 0 0 0 0
compose seq_idle values 0 0 0 0 0 0 0 0 0 0 0 0
let seq_controlled = 0
.endc
.include benches/sequence.inc
.control
* Ten whole periods after two settling cycles; vmeasure carries the IP and its bias current only
let supply_current = -1
meas tran supply_current avg i(vmeasure) from=101n to=601n
if sequence_ok = 1
  if supply_current > 0
    let power_uw = 1e6 * @vsupply[dc] * supply_current
    echo "power_uw = $&power_uw"
    echo "errors = $&errors"
  end
end
.endc
.end
