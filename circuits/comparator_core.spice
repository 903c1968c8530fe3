.subckt comparator_core inp inn tbp tbn vcm vbn phi1_chan phi1_bus phi1a phi2 latch_clk outp outn vdd vss
xsampler inp inn tbp tbn bp bn tp tn vcm phi1_chan phi1_bus phi1a phi2 vss sampler
xpreamp tp tn pre_p pre_n vbn vdd vss preamp
xstrongarm latch_clk pre_p pre_n outp outn vdd vss strongarm
.ends comparator_core
