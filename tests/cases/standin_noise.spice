* Stand-in for the comparator in the noise deck's three configurations, for tests of the measurement
* code only. 600 fF sampling capacitors with 200 fF at each top plate (alpha = 0.75), 1 kOhm
* resistors behind wide NMOS switches for S1 (clk), S2 (phi1a) and S3 (clk low), a fixed 1 GOhm
* that sets each floating plate, and a noiseless preamp of gain 5. The integrated noise of an RC
* network does not depend on its resistors, so the sampled noise is 2kT/(C + Cp) across the top
* plates and the hold noise is kT/Cs of the S3 loop (Cs = 75 fF), both referred to the input.
* standin_mid sets the preamp output common mode.
* The latch senses the preamp outputs through standin_latch_r a side, so its input-referred density
* is 8kT times that resistance. latch_clk switches standin_latch_current onto each 20 fF output.
* standin_unsolvable adds a node that no voltage satisfies.
.subckt standin_core inp inn vcm phi1 phi1a phi2 latch_clk outp outn vdd vss
rs1p inp s1p 1k
xs1p s1p phi1 bp vss sg13_lv_nmos w=10u l=0.13u
rs1n inn s1n 1k
xs1n s1n phi1 bn vss sg13_lv_nmos w=10u l=0.13u
cp bp tp 600f
cn bn tn 600f
cpp tp vss 200f
cpn tn vss 200f
rs2p tp s2p 1k
xs2p s2p phi1a vcm vss sg13_lv_nmos w=10u l=0.13u
rs2n tn s2n 1k
xs2n s2n phi1a vcm vss sg13_lv_nmos w=10u l=0.13u
rleakp tp vcm 1g
rleakn tn vcm 1g
rleakbp inp bp 1g
rleakbn inn bn 1g
rs3 bp s3 1k
xs3 s3 phi2 bn vss sg13_lv_nmos w=10u l=0.13u
epre_p pre_drive_p mid tn tp 2.5
epre_n pre_drive_n mid tp tn 2.5
rpre_p pre_drive_p pre_p 5k noisy=0
rpre_n pre_drive_n pre_n 5k noisy=0
vmid mid vss {standin_mid}

* LATCH
rsense_p pre_p sense_p {standin_latch_r}
rsense_n pre_n sense_n {standin_latch_r}
glatch_p outp vss sense_p sense_n 1m
glatch_n outn vss sense_n sense_p 1m
bfall_p outp vss i = {standin_latch_current} * (1 + tanh((v(latch_clk) - v(vdd) / 2) / 0.01)) / 2 * tanh(v(outp) / 0.05)
bfall_n outn vss i = {standin_latch_current} * (1 + tanh((v(latch_clk) - v(vdd) / 2) / 0.01)) / 2 * tanh(v(outn) / 0.05)
rreset_p outp vdd 10meg
rreset_n outn vdd 10meg
cout_p outp vss 20f
cout_n outn vss 20f
.ends standin_core

.subckt comparator vdd vss inp inn tbp tbn clk ibias sel_chan sel_bus q qb
xcore inp inn vcm clk phi1a phi2 latch_clk outp outn vdd vss standin_core
vcm vcm vss 0.43
bphi2 phi2 vss v = v(vdd) - v(clk)
rphi1a phi1a vss 1meg
rlatch latch_clk vss 1meg
rq q vss 1k
rqb qb vdd 1k
rbias ibias vss 100k
vstuck stuck_ref vss 0.5
rstuck stuck_ref stuck 1k
bstuck vss stuck i = {standin_unsolvable} * (v(stuck) > 0.5 ? -1m : 1m)
.ends comparator
.param standin_mid=0.9 standin_latch_r=10 standin_latch_current=100u standin_unsolvable=0
