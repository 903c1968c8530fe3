.subckt phase_gen clk sel_chan sel_bus phi1_chan phi1_bus phi1a phi2 latch_clk vdd vss

* PHI1A, AND OF CLK AND PHI1
XM1 phi1a_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; fast fall of phi1a
XM2 phi1a_b phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM3 phi1a_b clk phi1a_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4 phi1a_stack phi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM5 phi1a phi1a_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; two 8u/0.5u switch gates
XM6 phi1a phi1a_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* PHI1 RELEASE AFTER CLK AND PHI1A FALL
XM7 release clk release_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM8 release_stack phi1a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM9 release clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 release phi1a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PHI1, NOR OF PHI2, LATCH_CLK AND RELEASE
XM11 phi1_stack1 phi2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; slow rise for nonoverlap
XM12 phi1_stack2 latch_clk phi1_stack1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM13 phi1_pre release phi1_stack2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM14 phi1_pre phi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM15 phi1_pre latch_clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM16 phi1_pre release vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM17 phi1_b phi1_pre vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ; restores the slow rise
XM18 phi1_b phi1_pre vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM19 phi1 phi1_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM20 phi1 phi1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* CHANNEL SELECT
XM21 chan_b phi1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XM22 chan_b sel_chan vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XM23 chan_b phi1 chan_stack vss sg13_lv_nmos w=3u l=0.13u ng=1
XM24 chan_stack sel_chan vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XM25 phi1_chan chan_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; two 14u/0.5u switch gates
XM26 phi1_chan chan_b vss vss sg13_lv_nmos w=12u l=0.13u ng=3

* BUS SELECT
XM27 bus_b phi1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XM28 bus_b sel_bus vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XM29 bus_b phi1 bus_stack vss sg13_lv_nmos w=3u l=0.13u ng=1
XM30 bus_stack sel_bus vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XM31 phi1_bus bus_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; two 14u/0.5u switch gates
XM32 phi1_bus bus_b vss vss sg13_lv_nmos w=12u l=0.13u ng=3

* PHI2, NOR OF CLK AND BOTH PHI1 OUTPUTS
XM33 phi2_stack1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; slow rise for nonoverlap
XM34 phi2_stack2 phi1_chan phi2_stack1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM35 phi2_pre phi1_bus phi2_stack2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM36 phi2_pre clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM37 phi2_pre phi1_chan vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM38 phi2_pre phi1_bus vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM39 phi2_delay1 phi2_pre vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ; nonoverlap delay chain
XM40 phi2_delay1 phi2_pre vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM41 phi2_delay2 phi2_delay1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
XM42 phi2_delay2 phi2_delay1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM43 phi2_delay3 phi2_delay2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM44 phi2_delay3 phi2_delay2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM45 phi2_delay4 phi2_delay3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM46 phi2_delay4 phi2_delay3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM47 phi2_delay5 phi2_delay4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM48 phi2_delay5 phi2_delay4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM49 phi2_early phi2_delay5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM50 phi2_early phi2_delay5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM51 phi2_b phi2_early vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XM52 phi2_b phi2_early vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM53 phi2 phi2_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; one 8u/0.5u switch gate
XM54 phi2 phi2_b vss vss sg13_lv_nmos w=5u l=0.13u ng=1

* LATCH_CLK DELAY
* The delay is set by a poly resistor and a MIM capacitor, because inverter
* delays alone spread too far over process and temperature.
XR1 phi2 delay vss rppd w=0.5u l=70u b=0 ; 36 kOhm
XC1 delay vss cap_cmim w=6.3u l=6.3u ; 60 fF
XM55 delay_b delay vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; light load on slow ramp
XM56 delay_b delay vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM57 delay_buf delay_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM58 delay_buf delay_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* LATCH_CLK, AND OF DELAYED PHI2 AND PHI2
XM59 latch_b delay_buf vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM60 latch_b phi2_early vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM61 latch_b delay_buf latch_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM62 latch_stack phi2_early vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fast fall with phi2
XM63 latch_clk latch_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; StrongARM tail and resets
XM64 latch_clk latch_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends phase_gen
