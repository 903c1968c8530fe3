* SUPPLY
* vsupply_step carries the square wave's edges in the supply benches, and 0 V elsewhere
vsupply vdd_clean 0 {vdd}
vsupply_step vdd vdd_clean pulse(0 0 1 100p 100p 1 2)
vmeasure vdd vdd_ip 0

* CLOCK
* Starts high (track) so the operating point holds the sampled input, and first falls at 1 ns
vclock clk_ideal 0 pulse({vdd} 0 1n 100p 100p 24.9n 50n)
xclock_buffer clk clk_ideal vdd 0 sg13g2_buf_2

* BIAS CURRENT
ibias vdd_ip ibias 10u

* CHANNEL INPUTS
* 1 kOhm is the shunt amplifier's output resistance
vinp inp_source 0 pwl(0 0.35)
vinn inn_source 0 pwl(0 0.35)
rinp inp_source inp 1k
rinn inn_source inn 1k

* TEST BUS
* 2 kOhm and 2 pF a line: pad, bus wiring and the other channels' off switches
vtbp tbp_source 0 pwl(0 0.35)
vtbn tbn_source 0 pwl(0 0.35)
rtbp tbp_source tbp 2k
rtbn tbn_source tbn 2k
ctbp tbp 0 2p
ctbn tbn 0 2p

* DEVICE UNDER TEST
xdut vdd_ip 0 inp inn tbp tbn clk ibias sel_chan sel_bus q qb comparator

* OUTPUT LOADS
xload_q load_q load_qn 0 q vdd vdd 0 sg13g2_dfrbp_1
xload_qb load_qb load_qbn 0 qb vdd vdd 0 sg13g2_dfrbp_1
cwire_q q 0 20f
cwire_qb qb 0 20f

* LATCH START
.param q_start=0
.ic v(q)={q_start * vdd} v(qb)={(1 - q_start) * vdd}

* SOLVER
* noopiter sends the operating point straight to gmin stepping, which converges in about a
* sixth of the iterations that plain Newton and source stepping need with the latches in reset
.option method=gear reltol=1e-4 noopiter
