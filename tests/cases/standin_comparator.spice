* Ideal stand-in for the comparator, for tests of the measurement code only.
* It tracks the selected input while clk is high, holds it when clk falls and decides it
* against standin_threshold + standin_slope * (common mode - 0.35 V), plus standin_bus_offset
* on the test bus, plus standin_supply_up (or _down) times the supply's rise (or fall) from 1.2 V.
* q takes the decision at the clk fall and holds it through the next track phase, and starts at
* q_start. phi1a follows clk, and phi2 and latch_clk are clk inverted. standin_load draws a known
* supply current.
* Faults for the output checks, in a window from 1.4 to 2.8 ns after the clk fall: in a cycle
* that keeps its decision q moves standin_glitch_q * vdd towards mid-supply (qb standin_glitch_qb),
* and in a cycle that changes it both outputs return to the old level when standin_bounce is 1.
* With standin_toggle at 1 the decision ignores the input and flips every cycle. outp and outn
* follow the held input as tests/cases/standin_strongarm.spice describes.
.include tests/cases/standin_strongarm.spice
.subckt comparator vdd vss inp inn tbp tbn clk ibias sel_chan sel_bus q qb
.model track_switch sw vt=0.6 vh=0.05 ron=1 roff=1e15
* The state switch closes after the input is held and opens before it tracks again
.model update_switch sw vt=0.9 vh=0.05 ron=1 roff=1e15

* INPUT, HELD AT THE CLK FALL
bselect compare vss v = v(sel_bus) > 0.5 * v(vdd)
+ ? v(tbp) - v(tbn) - standin_threshold - standin_bus_offset - standin_slope * (0.5 * (v(tbp) + v(tbn)) - 0.35)
+ : v(inp) - v(inn) - standin_threshold - standin_slope * (0.5 * (v(inp) + v(inn)) - 0.35)
strack compare held clk vss track_switch
chold held vss 1p

* CLOCKS
blatch latch_clk vss v = v(vdd) - v(clk)
bphi1a phi1a vss v = v(clk)
bphi2 phi2 vss v = v(vdd) - v(clk)

* DECISION, HELD WHILE CLK IS HIGH
bsupply supply_term vss v = standin_supply_up * max(v(vdd) - 1.2, 0) + standin_supply_down * min(v(vdd) - 1.2, 0)
* A tie (both selects low) keeps the last decision by 0.1 uV of hysteresis, as the solver stalls on
* a decision that balances on its edge
bdecide decide vss v = standin_toggle > 0.5 ? v(vdd) - v(state_old)
+ : v(vdd) * 0.5 * (1 + tanh((v(held) - v(supply_term) + 1e-7 * (v(state_old) / v(vdd) - 0.5)) / 1e-8))
supdate decide state latch_clk vss update_switch
cstate state vss 1p
binit init_level vss v = q_start * v(vdd)
vinit init_gate vss pwl(0 1.2 0.5n 1.2 0.6n 0)
sinit init_level state init_gate vss track_switch
bcopy state_copy vss v = v(state)
sold state_copy state_old clk vss track_switch
cold state_old vss 1p

* STRONGARM OUTPUTS
bdecision decision vss v = v(held) - v(supply_term)
xstrongarm latch_clk decision outp outn vdd vss standin_strongarm

* GLITCH WINDOW
* An RC on latch_clk crosses 0.5 vdd after 1.39 ns and 0.75 vdd after 2.77 ns
rglitch latch_clk glitch_ramp 1k
cglitch glitch_ramp vss 2p
bwindow window vss v = 0.25 * (1 + tanh((v(glitch_ramp) - 0.5 * v(vdd)) / 0.005))
+ * (1 - tanh((v(glitch_ramp) - 0.75 * v(vdd)) / 0.005)) * 0.5 * (1 + tanh((v(latch_clk) - 0.5 * v(vdd)) / 0.005))
bkept kept vss v = 1 - abs(v(state) - v(state_old)) / v(vdd)

* OUTPUTS
bq q_drive vss v = v(state) + (v(vdd) - 2 * v(state)) * v(window)
+ * (standin_glitch_q * v(kept) + standin_bounce * (1 - v(kept)))
bqb qb_drive vss v = v(vdd) - v(state) + (2 * v(state) - v(vdd)) * v(window)
+ * (standin_glitch_qb * v(kept) + standin_bounce * (1 - v(kept)))
rq q_drive q 100
rqb qb_drive qb 100
rbias ibias vss 100k
rload vdd vss {standin_load}
.ends comparator
.param standin_threshold=0 standin_slope=0 standin_bus_offset=0 standin_supply_up=0 standin_supply_down=0
+ standin_load=1e12 standin_glitch_q=0 standin_glitch_qb=0 standin_bounce=0 standin_toggle=0
