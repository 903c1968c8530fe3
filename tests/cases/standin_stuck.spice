* Stand-in for the comparator whose output never flips, for tests of the threshold search only.
* Its StrongARM outputs always decide low.
.include tests/cases/standin_strongarm.spice
.subckt comparator vdd vss inp inn tbp tbn clk ibias sel_chan sel_bus q qb
rq q vss 100
rqb qb vdd 100
rbias ibias vss 100k
blatch latch_clk vss v = v(vdd) - v(clk)
vdecision decision vss -1m
xstrongarm latch_clk decision outp outn vdd vss standin_strongarm
.ends comparator
