* Stand-in for the comparator that stays metastable, for tests of the threshold search only.
* Its StrongARM outputs follow the input.
.include tests/cases/standin_strongarm.spice
.subckt comparator vdd vss inp inn tbp tbn clk ibias sel_chan sel_bus q qb
rq1 q vdd 1k
rq2 q vss 1k
rqb1 qb vdd 1k
rqb2 qb vss 1k
rbias ibias vss 100k
blatch latch_clk vss v = v(vdd) - v(clk)
bdecision decision vss v = v(inp) - v(inn)
xstrongarm latch_clk decision outp outn vdd vss standin_strongarm
.ends comparator
