.subckt sr_latch outp outn q qb vdd vss

* SET SIDE
* outn drives the source-side NMOS, whose gate charge does not depend on the latch state
XMPS q outn vdd vdd sg13_lv_pmos w=1u l=0.13u            ; set pull-up, sets the delay
XMPSF q qb vdd vdd sg13_lv_pmos w=1u l=0.13u             ; feedback
XMNSF q qb set_mid vss sg13_lv_nmos w=1u l=0.13u         ; drain side, feedback
XMNS set_mid outn vss vss sg13_lv_nmos w=1u l=0.13u      ; source side, StrongARM load

* RESET SIDE
XMPR qb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPRF qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNRF qb q reset_mid vss sg13_lv_nmos w=1u l=0.13u
XMNR reset_mid outp vss vss sg13_lv_nmos w=1u l=0.13u

.ends sr_latch
