* DECISION SEQUENCE
* Caller sets vectors seq_cm and seq_vd (V, one entry a decision), seq_bus (1 through the test bus)
* and seq_idle (1 for a change-over period with both selects low, not judged), and seq_controlled
* (1 when cmp_ctrl drives the selects from test_en and rst_n, 0 for the static select sources). Cycle k decides at
* the clk fall at 1 ns + k * 50 ns, and its input is applied 10 ns after the previous fall, during
* the hold phase. Leaves errors, decisions, excursion_pct and sequence_ok (0 when the run, a
* strobe or an output measure failed). excursion_pct is the largest departure, in % of vdd, of an
* output that kept its level from its rail, or -1 when no judged cycle kept its level.
* Every wave value is positive, because a minus sign in a list would join two entries.
.control
let seq_supply_nominal = @vsupply[dc]
let seq_count = length(seq_vd)
let sequence_ok = 1
if length(seq_cm) <> seq_count
  let sequence_ok = 0
end
if length(seq_bus) <> seq_count
  let sequence_ok = 0
end
if length(seq_idle) <> seq_count
  let sequence_ok = 0
end
if sequence_ok = 0
  echo "sequence: the input vectors differ in length"
end
* The run ends at the clk fall after the last cycle, so that every cycle is judged whole
let seq_stop = 1e-9 + 50e-9 * seq_count
set wave_p = ( )
set wave_n = ( )
set wave_bp = ( )
set wave_bn = ( )
set wave_sc = ( )
set wave_sb = ( )
set wave_test = ( )
set wave_reset = ( )
let seq_k = 0
while seq_k < seq_count
  if seq_k = 0
    let seq_t0 = 0
    let seq_t1 = 0
  else
    let seq_t0 = 1e-9 + 50e-9 * (seq_k - 1) + 10e-9
    let seq_t1 = seq_t0 + 100e-12
  end
  let seq_p = seq_cm[seq_k] + seq_vd[seq_k] / 2
  let seq_n = seq_cm[seq_k] - seq_vd[seq_k] / 2
  let seq_chan = seq_supply_nominal * (1 - seq_bus[seq_k]) * (1 - seq_idle[seq_k])
  let seq_buson = seq_supply_nominal * seq_bus[seq_k] * (1 - seq_idle[seq_k])

  * cmp_ctrl selects a path four cycles after test_en moves (two synchroniser stages, one
  * period with both selects low), and the first select three cycles after rst_n rises
  let seq_ahead = seq_k + 3
  if seq_ahead > seq_count - 1
    let seq_ahead = seq_count - 1
  end
  let seq_test = seq_supply_nominal * seq_bus[seq_ahead]
  let seq_reset = 0
  if seq_k > 0
    let seq_reset = seq_supply_nominal
  end
  if seq_bus[seq_k] = 1
    let seq_chp = 0.35
    let seq_chn = 0.35
    let seq_bp = seq_p
    let seq_bn = seq_n
  else
    let seq_chp = seq_p
    let seq_chn = seq_n
    let seq_bp = 0.35
    let seq_bn = 0.35
  end
  if seq_k > 0
    set wave_p = ( $wave_p $&seq_t0 $&seq_last_p )
    set wave_n = ( $wave_n $&seq_t0 $&seq_last_n )
    set wave_bp = ( $wave_bp $&seq_t0 $&seq_last_bp )
    set wave_bn = ( $wave_bn $&seq_t0 $&seq_last_bn )
    set wave_sc = ( $wave_sc $&seq_t0 $&seq_last_sc )
    set wave_sb = ( $wave_sb $&seq_t0 $&seq_last_sb )
    set wave_test = ( $wave_test $&seq_t0 $&seq_last_test )
    set wave_reset = ( $wave_reset $&seq_t0 $&seq_last_reset )
  end
  set wave_p = ( $wave_p $&seq_t1 $&seq_chp )
  set wave_n = ( $wave_n $&seq_t1 $&seq_chn )
  set wave_bp = ( $wave_bp $&seq_t1 $&seq_bp )
  set wave_bn = ( $wave_bn $&seq_t1 $&seq_bn )
  set wave_sc = ( $wave_sc $&seq_t1 $&seq_chan )
  set wave_sb = ( $wave_sb $&seq_t1 $&seq_buson )
  set wave_test = ( $wave_test $&seq_t1 $&seq_test )
  set wave_reset = ( $wave_reset $&seq_t1 $&seq_reset )
  let seq_last_p = seq_chp
  let seq_last_n = seq_chn
  let seq_last_bp = seq_bp
  let seq_last_bn = seq_bn
  let seq_last_sc = seq_chan
  let seq_last_sb = seq_buson
  let seq_last_test = seq_test
  let seq_last_reset = seq_reset
  let seq_k = seq_k + 1
end
alter vinp pwl = [ $wave_p ]
alter vinn pwl = [ $wave_n ]
alter vtbp pwl = [ $wave_bp ]
alter vtbn pwl = [ $wave_bn ]
if seq_controlled = 1
  alter vtest_en pwl = [ $wave_test ]
  alter vreset pwl = [ $wave_reset ]
else
  alter vsel_chan pwl = [ $wave_sc ]
  alter vsel_bus pwl = [ $wave_sb ]
end

tran 50p $&seq_stop
let sequence_ok = const.sequence_ok
let seq_end = time[length(time) - 1]
if seq_end < seq_stop * 0.9999
  echo "sequence: transient stopped at $&seq_end s"
  let sequence_ok = 0
end

* MID-SUPPLY CROSSINGS
* A crossing is a change of side between two time points. The simulator's step stays at or
* below 50 ps, so a runt of 0.1 ns or longer is seen.
let seq_points = length(time)
let seq_q_high = v(q) gt (0.5 * v(vdd))
let seq_qb_high = v(qb) gt (0.5 * v(vdd))
let seq_q_edges = abs(seq_q_high[1, seq_points - 1] - seq_q_high[0, seq_points - 2])
let seq_qb_edges = abs(seq_qb_high[1, seq_points - 1] - seq_qb_high[0, seq_points - 2])
let seq_edge_time = time[1, seq_points - 1]

* STROBE AND HELD OUTPUTS OF EVERY DECISION
* Each cycle is judged from its clk fall to the next. An output may cross mid-supply once, and an
* output that keeps its level must stay within 10% of vdd of its rail, as a trip path that reads
* q without a clock would otherwise see a runt.
let errors = 0
let decisions = 0
let excursion_pct = -1
let control_errors = 0
let seq_k = 0
while seq_k < seq_count
  if seq_controlled = 1
    let seq_wrong_control = 0

    * selects in the middle of the cycle's tracking phase
    let seq_track = 1e-9 + 50e-9 * seq_k - 13e-9
    if seq_k = 0
      let seq_track = 0.5e-9
    end
    let seq_sel_chan = -1
    let seq_sel_bus = -1
    meas tran seq_sel_chan find v(sel_chan) at=$&seq_track
    meas tran seq_sel_bus find v(sel_bus) at=$&seq_track
    let seq_want_chan = (1 - seq_bus[seq_k]) * (1 - seq_idle[seq_k])
    let seq_want_bus = seq_bus[seq_k] * (1 - seq_idle[seq_k])
    if abs(seq_sel_chan / seq_supply_nominal - seq_want_chan) > 0.1
      let seq_wrong_control = 1
    end
    if abs(seq_sel_bus / seq_supply_nominal - seq_want_bus) > 0.1
      let seq_wrong_control = 1
    end

    * trip and valid 5 ns after the rising clk edge that registers this decision
    let seq_register = 31e-9 + 50e-9 * seq_k
    let seq_trip = -1
    let seq_valid = -1
    meas tran seq_trip find v(trip) at=$&seq_register
    meas tran seq_valid find v(valid) at=$&seq_register
    let seq_want_valid = 0
    if seq_k > 0
      let seq_want_valid = (1 - seq_idle[seq_k]) * (1 - seq_idle[seq_k - 1])
    end
    if abs(seq_valid / seq_supply_nominal - seq_want_valid) > 0.1
      let seq_wrong_control = 1
    end
    if seq_want_valid = 1
      let seq_want_trip = 0
      if seq_vd[seq_k] > 0
        let seq_want_trip = 1
      end
      if abs(seq_trip / seq_supply_nominal - seq_want_trip) > 0.1
        let seq_wrong_control = 1
      end
    end
    if seq_wrong_control = 1
      let control_errors = control_errors + 1
      echo "sequence: cycle $&seq_k control selects $&seq_sel_chan and $&seq_sel_bus V, trip $&seq_trip V, valid $&seq_valid V"
    end
  end
  if seq_idle[seq_k] = 0
    let seq_strobe = 1e-9 + 50e-9 * seq_k + 20e-9
    let seq_q = -1
    let seq_qb = -1
    let seq_supply = -1
    meas tran seq_q find v(q) at=$&seq_strobe
    meas tran seq_qb find v(qb) at=$&seq_strobe
    meas tran seq_supply find v(vdd) at=$&seq_strobe
    if seq_supply < 0
      let sequence_ok = 0
    end
    let seq_decision = -1
    if seq_q > 0.7 * seq_supply
      if seq_qb < 0.3 * seq_supply
        let seq_decision = 1
      end
    end
    if seq_q < 0.3 * seq_supply
      if seq_qb > 0.7 * seq_supply
        let seq_decision = 0
      end
    end
    let seq_expected = 0
    if seq_vd[seq_k] > 0
      let seq_expected = 1
    end

    let seq_start = 1e-9 + 50e-9 * seq_k
    let seq_end_window = seq_start + 50e-9
    let seq_inside = (time ge seq_start) and (time le seq_end_window)
    let seq_edge_inside = (seq_edge_time gt seq_start) and (seq_edge_time le seq_end_window)
    let seq_window_points = mean(seq_inside) * seq_points
    if seq_window_points < 500
      echo "sequence: cycle $&seq_k holds $&seq_window_points time points, too few to see a runt"
      let sequence_ok = 0
    end
    let seq_q_crossings = floor(mean(seq_q_edges * seq_edge_inside) * (seq_points - 1) + 0.5)
    let seq_qb_crossings = floor(mean(seq_qb_edges * seq_edge_inside) * (seq_points - 1) + 0.5)

    * an output without a crossing kept its level, and its departure is from the nearer rail
    let seq_q_departure = vecmax(v(q) * seq_inside)
    let seq_q_drop = vecmax((v(vdd) - v(q)) * seq_inside)
    if seq_q_drop < seq_q_departure
      let seq_q_departure = seq_q_drop
    end
    let seq_qb_departure = vecmax(v(qb) * seq_inside)
    let seq_qb_drop = vecmax((v(vdd) - v(qb)) * seq_inside)
    if seq_qb_drop < seq_qb_departure
      let seq_qb_departure = seq_qb_drop
    end
    let seq_held_pct = -1
    if seq_q_crossings = 0
      let seq_held_pct = 100 * seq_q_departure / seq_supply_nominal
    end
    if seq_qb_crossings = 0
      if 100 * seq_qb_departure / seq_supply_nominal > seq_held_pct
        let seq_held_pct = 100 * seq_qb_departure / seq_supply_nominal
      end
    end
    if seq_held_pct > excursion_pct
      let excursion_pct = seq_held_pct
    end
    let seq_wrong = 0
    if seq_q_crossings > 1
      let seq_wrong = 1
    end
    if seq_qb_crossings > 1
      let seq_wrong = 1
    end
    if seq_held_pct > 10
      let seq_wrong = 1
    end

    let seq_this_vd = seq_vd[seq_k]
    let seq_this_cm = seq_cm[seq_k]
    let seq_this_bus = seq_bus[seq_k]
    set seq_outputs = "crossings $&seq_q_crossings and $&seq_qb_crossings, held excursion $&seq_held_pct % of vdd"
    echo "decision: cycle $&seq_k, input $&seq_this_vd V at $&seq_this_cm V, bus $&seq_this_bus, q $&seq_decision, $seq_outputs"
    if seq_decision <> seq_expected
      let seq_wrong = 1
    end
    if seq_wrong = 1
      let errors = errors + 1
      echo "sequence: cycle $&seq_k input $&seq_this_vd V at $&seq_this_cm V decided $&seq_decision, $seq_outputs"
    end
    let decisions = decisions + 1
  end
  let seq_k = seq_k + 1
end

* a wrong select, trip or valid of the control logic counts as a wrong decision
let errors = errors + control_errors
.endc
