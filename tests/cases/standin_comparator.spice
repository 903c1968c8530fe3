* Ideal stand-in for the comparator, for tests of the measurement code only.
* It tracks the selected input while clk is high, holds it when clk falls and decides it
* against standin_threshold + standin_slope * (common mode - 0.35 V), plus standin_bus_offset
* on the test bus, plus standin_supply_up (or _down) times the supply's rise (or fall) from 1.2 V.
* q is held at 0 while clk is high. phi1a follows clk, and phi2 and latch_clk are clk inverted.
* standin_load draws a known supply current.
.subckt comparator vdd vss inp inn tbp tbn clk ibias sel_chan sel_bus q qb
bselect compare vss v = v(sel_bus) > 0.5 * v(vdd)
+ ? v(tbp) - v(tbn) - standin_threshold - standin_bus_offset - standin_slope * (0.5 * (v(tbp) + v(tbn)) - 0.35)
+ : v(inp) - v(inn) - standin_threshold - standin_slope * (0.5 * (v(inp) + v(inn)) - 0.35)
strack compare held clk vss track_switch
.model track_switch sw vt=0.6 vh=0.05 ron=1 roff=1e15
chold held vss 1p
bsupply supply_term vss v = standin_supply_up * max(v(vdd) - 1.2, 0) + standin_supply_down * min(v(vdd) - 1.2, 0)
bdecide decide vss v = 0.5 * (1 + tanh((v(held) - v(supply_term)) / 1e-8)) * 0.5 * (1 - tanh((v(clk) - 0.5 * v(vdd)) / 0.02))
bq q_drive vss v = v(vdd) * v(decide)
bqb qb_drive vss v = v(vdd) * (1 - v(decide))
rq q_drive q 100
rqb qb_drive qb 100
rbias ibias vss 100k
rload vdd vss {standin_load}
blatch latch_clk vss v = v(vdd) - v(clk)
bphi1a phi1a vss v = v(clk)
bphi2 phi2 vss v = v(vdd) - v(clk)
.ends comparator
.param standin_threshold=0 standin_slope=0 standin_bus_offset=0 standin_supply_up=0 standin_supply_down=0
+ standin_load=1e12
