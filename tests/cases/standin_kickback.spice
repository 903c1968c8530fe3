* Ideal stand-in for the comparator in the kickback deck, for tests of the measurement code only.
* Its phases run on their own fixed timing, 50 ns a period, and ignore clk. An ideal bottom-plate
* sampler (600 fF, 200 fF at each top plate, alpha = 0.75) draws the overload's charge when tracking
* starts, and capacitors from three edge nodes to inp and inn draw the others. A node that rises by
* vdd through C pushes C vdd into the input and takes it back when it falls.
.subckt comparator vdd vss inp inn tbp tbn clk ibias sel_chan sel_bus q qb
.model ideal_switch sw vt=0.6 vh=0.05 ron=1 roff=1e15

* PHASES
* 100 ps ramps that never overlap: phi1a falls at 1.1 ns, phi1_chan at 1.4 ns, the S1 kick node
* rises at 1.6 ns, phi2 at 2.0 ns and latch_clk at 3.0 ns; latch_clk falls at 26.3 ns, phi2 at
* 26.5 ns, the kick node at 26.7 ns, and phi1_chan and phi1a rise at 27.0 and 27.3 ns
vphi1a phi1a vss pulse({vdd} 0 1.1n 100p 100p 26.1n 50n)
vphi1 phi1_chan vss pulse({vdd} 0 1.4n 100p 100p 25.5n 50n)
vsample sample_kick vss pulse(0 {vdd} 1.6n 100p 100p 25.0n 50n)
vphi2 phi2 vss pulse(0 {vdd} 2.0n 100p 100p 24.4n 50n)
vlatch latch_clk vss pulse(0 {vdd * standin_latch_swing} 3.0n 100p 100p 23.2n 50n)

* SAMPLER
s1p inp bp phi1_chan vss ideal_switch
s1n inn bn phi1_chan vss ideal_switch
cp bp tp 600f
cn bn tn 600f
cpp tp vss 200f
cpn tn vss 200f
s2p tp vcm phi1a vss ideal_switch
s2n tn vcm phi1a vss ideal_switch
s3 bp bn phi2 vss ideal_switch
vcm vcm vss 0.43

* EDGE KICKS
* The latch kick scales by 1 + standin_cm_slope (Vcm - 0.35 V), with Vcm held from the operating point
ckick_sample_p sample_kick inp {standin_sample_p}
ckick_sample_n sample_kick inn {standin_sample_n}
ckick_short_p phi2 inp {standin_short_p}
ckick_short_n phi2 inn {standin_short_n}
ckick_latch_p latch_kick inp {standin_latch_p}
ckick_latch_n latch_kick inn {standin_latch_n}
bcommon common_drive vss v = (v(inp) + v(inn)) / 2
rcommon common_drive common_held 1g
ccommon common_held vss 1n
blatch_kick latch_kick vss v = v(latch_clk) * (1 + standin_cm_slope * (v(common_held) - 0.35))

* OUTPUTS AND BIAS
rq q vss 1k
rqb qb vdd 1k
rbias ibias vss 100k
.ends comparator
.param standin_sample_p=3f standin_sample_n=1f standin_short_p=2f standin_short_n=5f
+ standin_latch_p=4f standin_latch_n=1.5f standin_cm_slope=0 standin_latch_swing=1
