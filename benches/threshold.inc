* THRESHOLD SEARCH
* Caller sets: search_p, search_n (names of the two input sources), vectors search_cm (V),
* search_stop (the first step's stop, s) and search_step (s). Leaves threshold_mv and search_ok (1 found,
* 0 not). The first step finds the last latch_clk rise, and later steps stop 5 ns after it.
* A step that does not reach its stop, or ends with q and qb off the rails, clears search_ok,
* and the caller then prints no figure.
.control
let search_ok = 1
let search_low = -0.025
let search_high = 0.025
let search_index = 0
let search_first = -1
let search_repeat = -1
let threshold_mv = 0
let search_run_stop = search_stop

* bracket at -25 and +25 mV, twelve bisections, then the first bisection step again
while search_index < 15
  if search_index = 0
    let search_trial = search_low
  else
    if search_index = 1
      let search_trial = search_high
    else
      if search_index = 14
        let search_trial = 0
      else
        let search_trial = (search_low + search_high) / 2
      end
    end
  end
  let search_vp = search_cm + search_trial / 2
  let search_vn = search_cm - search_trial / 2
  alter $search_p pwl = [ 0 ($&search_vp) ]
  alter $search_n pwl = [ 0 ($&search_vn) ]

  destroy all
  let search_end = 0
  let search_q = -1
  let search_qb = -1
  let search_supply = 0
  tran $&search_step $&search_run_stop
  let search_end = time[length(time) - 1]
  let search_q = v(q)[length(v(q)) - 1]
  let search_qb = v(qb)[length(v(qb)) - 1]
  set search_end_value = "$&search_end"
  set search_q_value = "$&search_q"
  set search_qb_value = "$&search_qb"
  let search_supply = v(vdd)[length(v(vdd)) - 1]
  set search_supply_value = "$&search_supply"
  let search_latch = -1
  if search_index = 0
    let search_half = search_supply / 2
    meas tran search_latch when v(xdut.latch_clk)=$&search_half rise=last
  end
  set search_latch_value = "$&search_latch"
  destroy all

  * later steps stop 5 ns after the decision's latch_clk rise
  let search_used_stop = search_run_stop
  if search_index = 0
    if $search_latch_value > 0
      let search_run_stop = $search_latch_value + 5e-9
    else
      echo "search: latch_clk did not rise"
      let search_ok = 0
    end
  end

  * decision must be a full rail on both outputs
  let search_decision = -1
  if $search_q_value > 0.7 * $search_supply_value
    if $search_qb_value < 0.3 * $search_supply_value
      let search_decision = 1
    end
  end
  if $search_q_value < 0.3 * $search_supply_value
    if $search_qb_value > 0.7 * $search_supply_value
      let search_decision = 0
    end
  end
  if $search_end_value < search_used_stop * 0.9999
    echo "search: transient stopped at $search_end_value s"
    let search_ok = 0
  end
  if search_decision < 0
    echo "search: no decision at trial $&search_trial V (q $search_q_value, qb $search_qb_value)"
    let search_ok = 0
  end

  * bracket checks, bisection, repeat check
  if search_index = 0
    if search_decision <> 0
      echo "search: -25 mV did not give q = 0"
      let search_ok = 0
    end
  else
    if search_index = 1
      if search_decision <> 1
        echo "search: +25 mV did not give q = 1"
        let search_ok = 0
      end
    else
      if search_index = 14
        let search_repeat = search_decision
      else
        if search_index = 2
          let search_first = search_decision
        end
        if search_decision = 1
          let search_high = search_trial
        else
          let search_low = search_trial
        end
      end
    end
  end
  if search_ok = 0
    break
  end
  let search_index = search_index + 1
end

if search_ok = 1
  if search_repeat <> search_first
    echo "search: the first bisection step decided differently when repeated"
    let search_ok = 0
  end
end
let threshold_mv = 1000 * (search_low + search_high) / 2
.endc
