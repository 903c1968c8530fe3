* FUNCTION FIGURES
* Printed only when the run is sound and at least one held output was judged
.control
if excursion_pct < 0
  echo "function: no judged cycle kept its level, so no held output was judged"
  let sequence_ok = 0
end
if sequence_ok = 1
  echo "errors = $&errors"
  echo "decisions = $&decisions"
  echo "excursion_pct = $&excursion_pct"
  if seq_controlled = 1
    echo "control_errors = $&control_errors"
  end
end
.endc
