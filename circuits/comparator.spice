.subckt comparator vdd vss inp inn tbp tbn clk ibias sel_chan sel_bus q qb
xbias ibias vbn vcm vdd vss bias_gen
xphase clk sel_chan sel_bus phi1_chan phi1_bus phi1a phi2 latch_clk vdd vss phase_gen
xcore inp inn tbp tbn vcm vbn phi1_chan phi1_bus phi1a phi2 latch_clk outp outn vdd vss comparator_core
xsr outp outn q qb vdd vss sr_latch

* ESTIMATED WIRE LOADS
CWVCM vcm vss 10f
CWVBN vbn vss 10f
CWPHC phi1_chan vss 10f
CWPHB phi1_bus vss 10f
CWPHA phi1a vss 10f
CWPH2 phi2 vss 10f
CWLC latch_clk vss 10f
CWOP outp vss 5f
CWON outn vss 5f
.ends comparator
