* typed case of a Magic netlist
.subckt cell a b c vdd vss
X0 a g1 b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g1 a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=9u w=2u l=0.5u pre_layout=0
X2 a g1 b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 a g2 b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X4 c g1 vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=0.5u l=18u
+ pre_layout=0
X5 c g1 vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=0.5u l=18u pre_layout=0
X6 a b cap_cmim l=10u w=10u
C0 a vss 1.5e-15
.ends cell
