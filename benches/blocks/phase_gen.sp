phase_gen: block bench on the schematic
.param sel_chan_level=1 sel_bus_level=0 load=1
.option method=gear reltol=1e-4

* The operating point fails at ss, -40 C and 1.05 V without a start guess.
.nodeset v(clk)=0 v(phi1a)=0 v(phi1_chan)=0 v(phi1_bus)=0 v(phi2)={vdd} v(latch_clk)=0

* SUPPLIES
Vsupply vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vload vdd_load 0 {vdd}
Vswitch_input switch_input 0 0.35
Vswitch_top switch_top 0 0.45

* CLOCK THROUGH A KIT BUFFER
Vclock clock_ideal 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
Xclock clk clock_ideal vdd_buffer 0 sg13g2_buf_2

* STATIC SELECTS
Vsel_chan sel_chan 0 {vdd*sel_chan_level}
Vsel_bus sel_bus 0 {vdd*sel_bus_level}

* DEVICE UNDER TEST
xdut clk sel_chan sel_bus phi1_chan phi1_bus phi1a phi2 latch_clk vdd 0 phase_gen

* SWITCH GATE LOADS
XMchan1 switch_input phi1_chan switch_input 0 sg13_lv_nmos w={14u*load} l=0.5u
XMchan2 switch_input phi1_chan switch_input 0 sg13_lv_nmos w={14u*load} l=0.5u
XMbus1 switch_input phi1_bus switch_input 0 sg13_lv_nmos w={14u*load} l=0.5u
XMbus2 switch_input phi1_bus switch_input 0 sg13_lv_nmos w={14u*load} l=0.5u
XMtop1 switch_top phi1a switch_top 0 sg13_lv_nmos w={8u*load} l=0.5u
XMtop2 switch_top phi1a switch_top 0 sg13_lv_nmos w={8u*load} l=0.5u
XMshort switch_input phi2 switch_input 0 sg13_lv_nmos w={8u*load} l=0.5u

* STRONGARM CLOCK LOADS
XMtail 0 latch_clk 0 0 sg13_lv_nmos w={4u*load} l=0.13u
XMreset1 vdd_load latch_clk vdd_load vdd_load sg13_lv_pmos w={1u*load} l=0.13u
XMreset2 vdd_load latch_clk vdd_load vdd_load sg13_lv_pmos w={1u*load} l=0.13u
XMreset3 vdd_load latch_clk vdd_load vdd_load sg13_lv_pmos w={1u*load} l=0.13u
XMreset4 vdd_load latch_clk vdd_load vdd_load sg13_lv_pmos w={1u*load} l=0.13u

* WIRE LOADS
Cwire_chan phi1_chan 0 10f
Cwire_bus phi1_bus 0 10f
Cwire_top phi1a 0 10f
Cwire_short phi2 0 10f
Cwire_latch latch_clk 0 10f

.control
save vdd clk phi1_chan phi1_bus phi1a phi2 latch_clk i(Vsupply)
let lead_worst = 1
let overlap_fall_worst = 1
let overlap_rise_worst = 1
let latch_min = 1
let latch_max = 0
let guard_worst = 1
let lag_max = -1
let high_worst = 1
let edge_worst = 0
let idle_worst = 0
let power_worst = 0
let failed = 0

* One run with the channel selected, one with the bus.
let case = 0
while case < 2
  if case = 0
    alterparam sel_chan_level = 1
    alterparam sel_bus_level = 0
  else
    alterparam sel_chan_level = 0
    alterparam sel_bus_level = 1
  end
  destroy all
  reset
  let end_time = 0
  tran 5p 205n
  let end_time = time[length(time)-1]
  if end_time < 204.9e-9
    let failed = 1
  end
  if case = 0
    let phi1 = v(phi1_chan)
    let idle = v(phi1_bus)
  else
    let phi1 = v(phi1_bus)
    let idle = v(phi1_chan)
  end
  let supply_level = -1
  meas tran supply_level avg v(vdd) from=1n to=2n
  if supply_level < 0.5
    let failed = 1
  end
  let low = 0.1*supply_level
  let half = 0.5*supply_level
  let high = 0.9*supply_level

  * Third period: clk falls at about 130 ns and rises at about 155 ns.
  let start = 120e-9
  let rise_from = 150e-9

  * FALLING CLK
  let a10 = -1
  let p90 = -1
  let p10 = -1
  let p50 = -1
  let q10 = -1
  let q50 = -1
  let l50 = -1
  meas tran a10 when v(phi1a)=$&low fall=1 td=$&start
  meas tran p90 when phi1=$&high fall=1 td=$&start
  meas tran p10 when phi1=$&low fall=1 td=$&start
  meas tran p50 when phi1=$&half fall=1 td=$&start
  meas tran q10 when v(phi2)=$&low rise=1 td=$&start
  meas tran q50 when v(phi2)=$&half rise=1 td=$&start
  meas tran l50 when v(latch_clk)=$&half rise=1 td=$&start

  * RISING CLK
  let q10f = -1
  let l10f = -1
  let p10r = -1
  let p50r = -1
  let a50r = -1
  let p50next = -1
  meas tran q10f when v(phi2)=$&low fall=1 td=$&rise_from
  meas tran l10f when v(latch_clk)=$&low fall=1 td=$&rise_from
  meas tran p10r when phi1=$&low rise=1 td=$&rise_from
  meas tran p50r when phi1=$&half rise=1 td=$&rise_from
  meas tran a50r when v(phi1a)=$&half rise=1 td=$&rise_from
  meas tran p50next when phi1=$&half fall=1 td=$&rise_from

  if a10 < 0 | p90 < 0 | p10 < 0 | p50 < 0 | q10 < 0 | q50 < 0 | l50 < 0
    let failed = 1
  end
  if q10f < 0 | l10f < 0 | p10r < 0 | p50r < 0 | a50r < 0 | p50next < 0
    let failed = 1
  end
  if p50 > rise_from | l50 > rise_from | q10f < l50
    let failed = 1
  end

  if failed = 0
    let lead = p90-a10
    let overlap_fall = q10-p10
    let overlap_rise = p10r-q10f
    let latch = l50-q50
    let guard = p10r-l10f
    let lag = a50r-p50r
    let high_time = p50next-p50r
    if lead < lead_worst
      let lead_worst = lead
    end
    if overlap_fall < overlap_fall_worst
      let overlap_fall_worst = overlap_fall
    end
    if overlap_rise < overlap_rise_worst
      let overlap_rise_worst = overlap_rise
    end
    if latch < latch_min
      let latch_min = latch
    end
    if latch > latch_max
      let latch_max = latch
    end
    if guard < guard_worst
      let guard_worst = guard
    end
    if lag > lag_max
      let lag_max = lag
    end
    if high_time < high_worst
      let high_worst = high_time
    end
  end

  * EDGES, 10 TO 90 PERCENT
  let edge = -1
  meas tran edge trig phi1 val=$&low rise=1 td=$&rise_from targ phi1 val=$&high rise=1 td=$&rise_from
  if edge < 0
    let failed = 1
  end
  let edge_worst = edge_worst > edge ? edge_worst : edge
  let edge = -1
  meas tran edge trig phi1 val=$&high fall=1 td=$&start targ phi1 val=$&low fall=1 td=$&start
  if edge < 0
    let failed = 1
  end
  let edge_worst = edge_worst > edge ? edge_worst : edge
  let edge = -1
  meas tran edge trig v(phi1a) val=$&low rise=1 td=$&rise_from targ v(phi1a) val=$&high rise=1 td=$&rise_from
  if edge < 0
    let failed = 1
  end
  let edge_worst = edge_worst > edge ? edge_worst : edge
  let edge = -1
  meas tran edge trig v(phi1a) val=$&high fall=1 td=$&start targ v(phi1a) val=$&low fall=1 td=$&start
  if edge < 0
    let failed = 1
  end
  let edge_worst = edge_worst > edge ? edge_worst : edge
  let edge = -1
  meas tran edge trig v(phi2) val=$&low rise=1 td=$&start targ v(phi2) val=$&high rise=1 td=$&start
  if edge < 0
    let failed = 1
  end
  let edge_worst = edge_worst > edge ? edge_worst : edge
  let edge = -1
  meas tran edge trig v(phi2) val=$&high fall=1 td=$&rise_from targ v(phi2) val=$&low fall=1 td=$&rise_from
  if edge < 0
    let failed = 1
  end
  let edge_worst = edge_worst > edge ? edge_worst : edge
  let edge = -1
  meas tran edge trig v(latch_clk) val=$&low rise=1 td=$&start targ v(latch_clk) val=$&high rise=1 td=$&start
  if edge < 0
    let failed = 1
  end
  let edge_worst = edge_worst > edge ? edge_worst : edge
  let edge = -1
  meas tran edge trig v(latch_clk) val=$&high fall=1 td=$&rise_from targ v(latch_clk) val=$&low fall=1 td=$&rise_from
  if edge < 0
    let failed = 1
  end
  let edge_worst = edge_worst > edge ? edge_worst : edge

  * DESELECTED OUTPUT STAYS LOW
  let idle_max = -1
  meas tran idle_max max idle from=55n to=205n
  if idle_max < -0.5
    let failed = 1
  end
  let idle_worst = idle_worst > idle_max ? idle_worst : idle_max

  * POWER OVER THREE PERIODS
  let supply_power = -i(Vsupply)*v(vdd)
  let power_average = -1
  meas tran power_average avg supply_power from=55n to=205n
  if power_average < 0
    let failed = 1
  end
  let power_worst = power_worst > power_average ? power_worst : power_average

  let case = case+1
end

if failed = 0
  let phi1a_lead_ns = lead_worst*1e9
  let nonoverlap_fall_ns = overlap_fall_worst*1e9
  let nonoverlap_rise_ns = overlap_rise_worst*1e9
  let latch_delay_ns = latch_min*1e9
  let latch_delay_max_ns = latch_max*1e9
  let latch_guard_ns = guard_worst*1e9
  let phi1a_rise_lag_ns = lag_max*1e9
  let phi1_high_ns = high_worst*1e9
  let edge_ps = edge_worst*1e12
  let idle_mv = idle_worst*1e3
  let power_uw = power_worst*1e6
  echo "phi1a_lead_ns = $&phi1a_lead_ns"
  echo "nonoverlap_fall_ns = $&nonoverlap_fall_ns"
  echo "nonoverlap_rise_ns = $&nonoverlap_rise_ns"
  echo "latch_delay_ns = $&latch_delay_ns"
  echo "latch_delay_max_ns = $&latch_delay_max_ns"
  echo "latch_guard_ns = $&latch_guard_ns"
  echo "phi1a_rise_lag_ns = $&phi1a_rise_lag_ns"
  echo "phi1_high_ns = $&phi1_high_ns"
  echo "edge_ps = $&edge_ps"
  echo "idle_mv = $&idle_mv"
  echo "power_uw = $&power_uw"
else
  echo "phase_gen bench: a run or a measure failed"
end
.endc
.end
