* Written by benches/operating_point.py from the last operating point of the offset bench at typical, mismatch sample 1, extracted core
* Newton starts from these guesses, where gmin stepping from a flat start took up to 1.3 s.
* It can need more than the default 100 iterations at slow_cold.
.option noopiter=0 itl1=300
.nodeset v(xdut.xcore.bn)=0.350285
.nodeset v(xdut.xcore.bp)=0.349718
.nodeset v(xdut.xcore.pre_n)=0.883782
.nodeset v(xdut.xcore.pre_p)=0.886819
.nodeset v(xdut.xcore.tn)=0.431285
.nodeset v(xdut.xcore.tp)=0.431285
.nodeset v(xdut.xcore.xpreamp_tail)=0.155593
.nodeset v(xdut.xcore.xstrongarm_side_n)=1.2
.nodeset v(xdut.xcore.xstrongarm_side_p)=1.2
.nodeset v(xdut.xcore.xstrongarm_tail)=0.882644
.nodeset v(xdut.xphase.bus_b)=1.2
.nodeset v(xdut.xphase.bus_stack)=1.04241
.nodeset v(xdut.xphase.chan_b)=3.12023e-07
.nodeset v(xdut.xphase.chan_stack)=1.69364e-07
.nodeset v(xdut.xphase.delay)=1.31261e-06
.nodeset v(xdut.xphase.delay_b)=1.2
.nodeset v(xdut.xphase.delay_buf)=1.17566e-07
.nodeset v(xdut.xphase.latch_b)=1.2
.nodeset v(xdut.xphase.latch_stack)=0.0634726
.nodeset v(xdut.xphase.phi1)=1.2
.nodeset v(xdut.xphase.phi1_b)=2.71332e-07
.nodeset v(xdut.xphase.phi1_pre)=1.2
.nodeset v(xdut.xphase.phi1_stack1)=1.2
.nodeset v(xdut.xphase.phi1_stack2)=1.2
.nodeset v(xdut.xphase.phi1a_b)=3.35747e-07
.nodeset v(xdut.xphase.phi1a_stack)=1.7797e-07
.nodeset v(xdut.xphase.phi2_b)=1.2
.nodeset v(xdut.xphase.phi2_delay1)=1.2
.nodeset v(xdut.xphase.phi2_delay2)=1.49255e-07
.nodeset v(xdut.xphase.phi2_delay3)=1.2
.nodeset v(xdut.xphase.phi2_delay4)=1.0591e-07
.nodeset v(xdut.xphase.phi2_delay5)=1.2
.nodeset v(xdut.xphase.phi2_early)=1.91141e-07
.nodeset v(xdut.xphase.phi2_pre)=2.60741e-08
.nodeset v(xdut.xphase.phi2_stack1)=1.14772
.nodeset v(xdut.xphase.phi2_stack2)=0.152317
.nodeset v(xdut.xphase.release)=4.00875e-08
.nodeset v(xdut.xphase.release_stack)=1.15588
.nodeset v(xdut.xsr.outn_low)=9.51784e-08
.nodeset v(xdut.xsr.outp_low)=4.91373e-08
.nodeset v(xdut.xsr.reset_mid)=3.967e-08
.nodeset v(xdut.xsr.reset_n)=1.2
.nodeset v(xdut.xsr.reset_up)=1.2
.nodeset v(xdut.xsr.set_mid)=1.02911e-08
.nodeset v(xdut.xsr.set_n)=1.2
.nodeset v(xdut.xsr.set_up)=0.182839
.nodeset v(xload_q.clkneg)=1.2
.nodeset v(xload_q.clkpos)=5.25188e-08
.nodeset v(xload_q.db)=1.2
.nodeset v(xload_q.net1)=1.2
.nodeset v(xload_q.net10)=2.16332e-08
.nodeset v(xload_q.net11)=2.21339e-08
.nodeset v(xload_q.net12)=1.36359e-07
.nodeset v(xload_q.net2)=1.2
.nodeset v(xload_q.net3)=0.186609
.nodeset v(xload_q.net4)=5.82409e-08
.nodeset v(xload_q.net5)=2.53086e-07
.nodeset v(xload_q.net6)=1.2
.nodeset v(xload_q.net7)=1.2
.nodeset v(xload_q.net8)=1.17446e-08
.nodeset v(xload_q.net9)=0.0435945
.nodeset v(xload_qb.clkneg)=1.2
.nodeset v(xload_qb.clkpos)=7.50205e-08
.nodeset v(xload_qb.db)=3.97184e-07
.nodeset v(xload_qb.net1)=1.2
.nodeset v(xload_qb.net10)=2.16268e-07
.nodeset v(xload_qb.net11)=2.93434e-08
.nodeset v(xload_qb.net12)=2.51893e-07
.nodeset v(xload_qb.net2)=1.2
.nodeset v(xload_qb.net3)=0.19898
.nodeset v(xload_qb.net4)=1.2
.nodeset v(xload_qb.net5)=4.93254e-07
.nodeset v(xload_qb.net6)=4.71585e-07
.nodeset v(xload_qb.net7)=1.15068
.nodeset v(xload_qb.net8)=2.70072e-08
.nodeset v(xload_qb.net9)=3.61705e-08
