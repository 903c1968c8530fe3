.subckt sr_latch outp outn q qb vdd vss

* FALLEN-OUTPUT INVERTERS
* outp_low blocks the set pull-up and outn_low the reset pull-up, so the losing StrongARM output
* cannot pull up the output that keeps its level while it dips. Both stay low in reset whatever
* the latch state.
XMIPP outp_low outp vdd vdd sg13_lv_pmos w=1u l=0.13u     ; fast rise, blocks before the dip pulls up
XMIPN outp_low outp vss vss sg13_lv_nmos w=0.5u l=0.13u   ; releases once the loser recovers
XMINP outn_low outn vdd vdd sg13_lv_pmos w=1u l=0.13u     ; matches XMIPP
XMINN outn_low outn vss vss sg13_lv_nmos w=0.5u l=0.13u   ; matches XMIPN

* SET SIDE
* outn drives the source-side NMOS, whose gate charge does not depend on the latch state
XMPS set_up outn vdd vdd sg13_lv_pmos w=2u l=0.13u       ; set pull-up, in series, sets the delay
XMPSB q outp_low set_up vdd sg13_lv_pmos w=2u l=0.13u    ; gate, in series with XMPS
XMPSF q qb vdd vdd sg13_lv_pmos w=1u l=0.13u             ; feedback
XMNSF q qb set_mid vss sg13_lv_nmos w=1u l=0.13u         ; drain side, feedback
XMNS set_mid outn vss vss sg13_lv_nmos w=1u l=0.13u      ; source side, StrongARM load

* RESET SIDE
XMPR reset_up outp vdd vdd sg13_lv_pmos w=2u l=0.13u     ; matches XMPS
XMPRB qb outn_low reset_up vdd sg13_lv_pmos w=2u l=0.13u ; matches XMPSB
XMPRF qb q vdd vdd sg13_lv_pmos w=1u l=0.13u             ; matches XMPSF
XMNRF qb q reset_mid vss sg13_lv_nmos w=1u l=0.13u       ; matches XMNSF
XMNR reset_mid outp vss vss sg13_lv_nmos w=1u l=0.13u    ; matches XMNS

.ends sr_latch
