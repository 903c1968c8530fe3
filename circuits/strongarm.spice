.subckt strongarm latch_clk pre_p pre_n outp outn vdd vss

* TAIL AND INPUT PAIR
XMtail tail latch_clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; fast evaluation start
XMinp side_n pre_p tail vss sg13_lv_nmos w=20u l=0.3u ng=10     ; 6 um2 for offset, L past dl sensitivity
XMinn side_p pre_n tail vss sg13_lv_nmos w=20u l=0.3u ng=10     ; 6 um2 for offset, L past dl sensitivity

* CROSS-COUPLED PAIRS
* The NMOS pair sees about 0.7 of its threshold mismatch at the input when the input common mode is near 1 V, so it is sized nearly as large as the input pair.
XMnn outn outp side_n vss sg13_lv_nmos w=8u l=0.4u ng=4         ; matching at high common mode
XMnp outp outn side_p vss sg13_lv_nmos w=8u l=0.4u ng=4         ; matching at high common mode
XMpn outn outp vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2            ; L against dl mismatch
XMpp outp outn vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2            ; L against dl mismatch

* RESET
XMrn outn latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; minimum, 25 ns reset
XMrp outp latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; minimum, 25 ns reset
XMsn side_n latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; minimum, 25 ns reset
XMsp side_p latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; minimum, 25 ns reset

.ends
