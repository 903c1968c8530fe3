* THRESHOLD SEARCH
* Caller sets: search_p, search_n (names of the two input sources), vectors search_cm (V),
* search_stop (the first run's stop, s), search_step (s), search_center_mv and search_span_mv.
* A span above 0 starts from search_center_mv +- search_span_mv and widens to -25/+25 mV when that
* bracket fails; the include sets the span back to 0. Leaves threshold_mv and search_ok (1 found,
* 0 not). The README's Measurement section describes the search.
*
* Inputs move on a 1 uV grid, because ngspice substitutes a vector with six digits.
.control
let search_ok = 1
let threshold_mv = 0
let search_vdd = @vsupply[dc]
let search_level = 0.3 * search_vdd
let search_jump = 2 * search_level
let search_floor = 0.8 * search_vdd
let search_tolerance = 10e-6
let search_grid = 1e-6
let search_least_step = 2e-6
let search_band = 100e-6
let search_interior_limit = 20
if search_span_mv > 0
  let search_lo = (search_center_mv - search_span_mv) / 1000
  let search_hi = (search_center_mv + search_span_mv) / 1000
  let search_narrow = 1
else
  let search_lo = -0.025
  let search_hi = 0.025
  let search_narrow = 0
end
let search_repeat = 1 - search_narrow
let search_span_mv = 0
let search_latch = -1
let search_base = -1
let search_run_stop = search_stop
let search_stage = 0
let search_m_lo = 0
let search_m_hi = 0
let search_weight_lo = 0
let search_weight_hi = 0
let search_side = 0
let search_interior = 0
let search_widths = vector(24)
let search_first_trial = 0
let search_first_m = 0

* stages: 0 low end, 1 high end, 2 interior, 3 repeat, 4 done
while search_stage < 4
  * TRIAL
  let search_full = 0
  if search_stage = 0
    let search_trial = search_lo
    let search_full = 1
  end
  if search_stage = 1
    let search_trial = search_hi
    let search_full = 1
  end
  if search_stage = 2
    let search_width = search_hi - search_lo
    let search_trial = search_hi - search_weight_hi * search_width / (search_weight_hi - search_weight_lo)
    let search_bisect = 0
    if search_interior >= 3
      if search_width > 0.5 * search_widths[search_interior - 3]
        let search_bisect = 1
      end
    end
    if search_trial <= search_lo | search_trial >= search_hi
      let search_bisect = 1
    end
    if search_bisect = 1
      let search_trial = (search_lo + search_hi) / 2
    end
    if search_trial < search_lo + search_least_step
      let search_trial = search_lo + search_least_step
    end
    if search_trial > search_hi - search_least_step
      let search_trial = search_hi - search_least_step
    end
  end
  if search_stage = 3
    let search_trial = search_first_trial
  end
  let search_trial = search_grid * floor(search_trial / search_grid + 0.5)
  let search_vp = search_grid * floor((search_cm + search_trial / 2) / search_grid + 0.5)
  let search_vn = search_vp - search_trial
  alter $search_p pwl = [ 0 ($&search_vp) ]
  alter $search_n pwl = [ 0 ($&search_vn) ]

  * RUN
  if search_full = 0
    let search_run_stop = search_latch + 6 * search_base + 50e-12
  end
  destroy all
  let search_end = 0
  let search_q = -1
  let search_qb = -1
  let search_supply = 0
  tran $&search_step $&search_run_stop
  let search_end = time[length(time) - 1]
  let search_q = v(q)[length(v(q)) - 1]
  let search_qb = v(qb)[length(v(qb)) - 1]
  let search_supply = v(vdd)[length(v(vdd)) - 1]
  set search_end_value = "$&search_end"
  set search_q_value = "$&search_q"
  set search_qb_value = "$&search_qb"
  set search_supply_value = "$&search_supply"

  * the first run finds the decision's latch_clk rise and t_base
  set search_latch_value = "$&search_latch"
  set search_base_value = "$&search_base"
  if search_latch < 0
    let search_half = search_supply / 2
    let search_latch_found = -1
    meas tran search_latch_found when v(xdut.latch_clk)=$&search_half rise=last
    set search_latch_value = "$&search_latch_found"
    if search_latch_found > 0
      let search_common = (v(xdut.outp) + v(xdut.outn)) / 2
      let search_base_found = -1
      meas tran search_base_found when search_common=$&search_floor fall=1 from=$&search_latch_found
      let search_base_found = search_base_found - search_latch_found
      set search_base_value = "$&search_base_found"
    end
  end

  * measure, where the later of the two instants adds a jump that forces the crossing
  set search_m_value = "0"
  set search_measured = "0"
  let search_latch_now = $search_latch_value
  let search_base_now = $search_base_value
  if search_latch_now > 0 & search_base_now > 0
    let search_cap = search_latch_now + 6 * search_base_now
    if search_end >= search_cap
      let search_gap = v(xdut.outp) - v(xdut.outn)
      let search_forced = abs(search_gap) + $&search_jump * (time ge $&search_cap)
      let search_cross = -1
      meas tran search_cross when search_forced=$&search_level rise=1 from=$&search_latch_now
      let search_value = 0
      meas tran search_value find search_gap at=$&search_cross
      * a crossing short of the level is the forced one, read at the cap itself
      if abs(search_value) < 0.99 * search_level
        let search_cross = search_cap
        meas tran search_value find search_gap at=$&search_cap
      end
      let search_m = search_value * exp(-(search_cross - search_latch_now) / search_base_now)
      set search_m_value = "$&search_m"
      set search_measured = "1"
    end
  end
  destroy all
  let search_latch = $search_latch_value
  let search_base = $search_base_value
  let search_m = $search_m_value

  * CHECKS
  if search_latch <= 0 | search_base <= 0
    echo "search: latch_clk did not rise or the latch outputs did not fall"
    let search_ok = 0
  end
  if $search_end_value < search_run_stop * 0.9999
    echo "search: transient stopped at $search_end_value s"
    let search_ok = 0
  end
  if $search_measured = 0
    echo "search: no measure of the decision at trial $&search_trial V"
    let search_ok = 0
  end

  * bracket runs must decide fully, q = 0 low and q = 1 high, and the measure must agree
  if search_full = 1 & search_ok = 1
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
    let search_held = 1
    if search_decision < 0
      if search_narrow = 1
        let search_held = 0
      else
        echo "search: no decision at trial $&search_trial V (q $search_q_value, qb $search_qb_value)"
        let search_ok = 0
      end
    end
    if search_stage = 0
      if search_decision <> 0 | search_m > 0
        let search_held = 0
      end
    else
      if search_decision <> 1 | search_m <= 0
        let search_held = 0
      end
    end
    if search_held = 0 & search_ok = 1
      if search_narrow = 1
        echo "search: the bracket around $&search_center_mv mV did not hold, widening to -25/+25 mV"
        let search_narrow = 0
        let search_lo = -0.025
        let search_hi = 0.025
        let search_run_stop = search_latch + 3e-9
        let search_stage = -1
      else
        if search_stage = 0
          echo "search: -25 mV did not give q = 0 with a negative measure"
        else
          echo "search: +25 mV did not give q = 1 with a positive measure"
        end
        let search_ok = 0
      end
    end
  end
  if search_ok = 0
    break
  end

  * BRACKET UPDATE
  if search_stage = 0
    let search_lo = search_trial
    let search_m_lo = search_m
    let search_weight_lo = search_m
    let search_run_stop = search_latch + 3e-9
  end
  if search_stage = 1
    let search_hi = search_trial
    let search_m_hi = search_m
    let search_weight_hi = search_m
    let search_widths[0] = search_hi - search_lo
  end
  if search_stage = 2
    if search_interior = 0
      let search_first_trial = search_trial
      let search_first_m = search_m
    end
    * A value beyond its own side's end value over more than 100 uV of input means that the
    * measure is not monotonic. Nearer steps back are tolerated, because the test bus's second
    * cycle decides non-monotonically within a few tens of uV of its threshold at fast_cold.
    let search_back = 0
    if search_m > search_m_hi
      let search_back = search_hi - search_trial
    end
    if search_m < search_m_lo
      let search_back = search_trial - search_lo
    end
    if search_back > search_band
      echo "search: the measure at $&search_trial V lies outside its bracket's values, not monotonic"
      let search_ok = 0
      break
    end
    if search_m > 0
      let search_hi = search_trial
      let search_m_hi = search_m
      let search_weight_hi = search_m
      if search_side = 1
        let search_weight_lo = search_weight_lo / 2
      end
      let search_side = 1
    else
      let search_lo = search_trial
      let search_m_lo = search_m
      let search_weight_lo = search_m
      if search_side = -1
        let search_weight_hi = search_weight_hi / 2
      end
      let search_side = -1
    end
    let search_interior = search_interior + 1
    let search_widths[search_interior] = search_hi - search_lo
  end
  if search_stage = 3
    if abs(search_m - search_first_m) > 1e-5 * abs(search_first_m)
      echo "search: the first interior run gave a different measure when repeated"
      let search_ok = 0
      break
    end
  end

  * NEXT STAGE
  if search_stage = 2
    if search_hi - search_lo <= search_tolerance
      let search_stage = 4 - search_repeat
    else
      if search_interior >= search_interior_limit
        echo "search: the bracket was still wider than 10 uV after $&search_interior interior runs"
        let search_ok = 0
        break
      end
    end
  else
    if search_stage = 3
      let search_stage = 4
    else
      let search_stage = search_stage + 1
    end
  end
end

if search_ok = 1
  let threshold_mv = 1000 * (search_lo - search_m_lo * (search_hi - search_lo) / (search_m_hi - search_m_lo))
end
.endc
