* Stand-in for the comparator with a latch, for tests of the measurement code only.
* It holds inp - inn when clk falls, and latch_clk rises standin_phase_delay after the clk fall
* and falls with the clk rise. standin_rise_delay (or standin_fall_delay) after latch_clk
* rises, q takes the decision against standin_threshold + standin_hysteresis / 2 when q was 0, or
* standin_threshold - standin_hysteresis / 2 when q was 1, and holds it through the next track
* phase. q starts at q_start. outp and outn follow the held input as
* tests/cases/standin_strongarm.spice describes.
.include tests/cases/standin_strongarm.spice
.subckt comparator vdd vss inp inn tbp tbn clk ibias sel_chan sel_bus q qb
.model track_switch sw vt=0.6 vh=0.05 ron=1 roff=1e15

* INPUT AND LAST STATE, HELD AT THE CLK FALL
bcompare compare vss v = v(inp) - v(inn) - standin_threshold
strack compare held clk vss track_switch
chold held vss 1p
sold state state_old clk vss track_switch
cold state_old vss 1p

* DECISION
bdecide decide vss v = v(vdd) * 0.5 * (1 + tanh((v(held) + standin_hysteresis * (v(state_old) / v(vdd) - 0.5)) / 1e-8))

* STRONGARM OUTPUTS
bdecision decision vss v = v(held) + standin_hysteresis * (v(state_old) / v(vdd) - 0.5)
xstrongarm latch_clk decision outp outn vdd vss standin_strongarm

* CLOCKS
* The phase delay is an RC that reaches half of vdd after R C ln 2, squared up again
bphase phase_in vss v = v(vdd) - v(clk)
rphase phase_in phase_ramp 1k
cphase phase_ramp vss {standin_phase_delay / (1000 * 0.693147)}
blatch latch_clk vss v = min(v(vdd) - v(clk), v(vdd) * 0.5 * (1 + tanh((v(phase_ramp) - 0.5 * v(vdd)) / 0.005)))
bphi1a phi1a vss v = v(clk)
bphi2 phi2 vss v = v(vdd) - v(clk)
* Each delay is an RC that reaches half of vdd after R C ln 2, squared up again
rrise latch_clk rise_ramp 1k
crise rise_ramp vss {standin_rise_delay / (1000 * 0.693147)}
brise latch_rise vss v = v(vdd) * 0.5 * (1 + tanh((v(rise_ramp) - 0.5 * v(vdd)) / 0.005))
rfall latch_clk fall_ramp 1k
cfall fall_ramp vss {standin_fall_delay / (1000 * 0.693147)}
bfall latch_fall vss v = v(vdd) * 0.5 * (1 + tanh((v(fall_ramp) - 0.5 * v(vdd)) / 0.005))

* STATE
bupdate update vss v = min(v(latch_clk), v(decide) > 0.5 * v(vdd) ? v(latch_rise) : v(latch_fall))
supdate decide state update vss track_switch
cstate state vss 1p
binit init_level vss v = q_start * v(vdd)
vinit init_gate vss pwl(0 1.2 0.5n 1.2 0.6n 0)
sinit init_level state init_gate vss track_switch

* OUTPUTS
bq q_drive vss v = v(state)
bqb qb_drive vss v = v(vdd) - v(state)
rq q_drive q 100
rqb qb_drive qb 100
rbias ibias vss 100k
.ends comparator
.param standin_threshold=0 standin_hysteresis=0 standin_rise_delay=0.5e-9 standin_fall_delay=0.5e-9
+ standin_phase_delay=0
