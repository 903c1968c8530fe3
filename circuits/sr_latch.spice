.subckt sr_latch outp outn q qb vdd vss

* INPUT INVERTERS
* outp and outn drive only these and the NANDs' source-side NMOS, whose gate charge does not
* depend on the latch state. outp_low and outn_low rise when their StrongARM output has fallen.
XMIPP outp_low outp vdd vdd sg13_lv_pmos w=1u l=0.13u     ; equal widths switch below mid-supply, quickest set
XMIPN outp_low outp vss vss sg13_lv_nmos w=1u l=0.13u     ; small StrongARM load
XMINP outn_low outn vdd vdd sg13_lv_pmos w=1u l=0.13u     ; matches XMIPP
XMINN outn_low outn vss vss sg13_lv_nmos w=1u l=0.13u     ; matches XMIPN

* ACTIVE-LOW SET AND RESET
XMSP set_n outn_low vdd vdd sg13_lv_pmos w=1u l=0.13u     ; releases the set pull-up
XMSN set_n outn_low vss vss sg13_lv_nmos w=2u l=0.13u     ; turns on the set pull-up, sets the delay
XMRP reset_n outp_low vdd vdd sg13_lv_pmos w=1u l=0.13u   ; matches XMSP
XMRN reset_n outp_low vss vss sg13_lv_nmos w=2u l=0.13u   ; matches XMSN

* SET SIDE
* The pull-up is gated off by outp_low, so the losing output's dip cannot lift q while it is held low
XMPS set_up set_n vdd vdd sg13_lv_pmos w=3u l=0.13u      ; in series, drives 20 fF and a cell input
XMPSB q outp_low set_up vdd sg13_lv_pmos w=3u l=0.13u    ; in series, drives 20 fF and a cell input
XMPSF q qb vdd vdd sg13_lv_pmos w=1u l=0.13u             ; feedback
XMNSF q qb set_mid vss sg13_lv_nmos w=1u l=0.13u         ; drain side, feedback
XMNS set_mid outn vss vss sg13_lv_nmos w=1u l=0.13u      ; source side, StrongARM load

* RESET SIDE
XMPR reset_up reset_n vdd vdd sg13_lv_pmos w=3u l=0.13u  ; matches XMPS
XMPRB qb outn_low reset_up vdd sg13_lv_pmos w=3u l=0.13u ; matches XMPSB
XMPRF qb q vdd vdd sg13_lv_pmos w=1u l=0.13u             ; matches XMPSF
XMNRF qb q reset_mid vss sg13_lv_nmos w=1u l=0.13u       ; matches XMNSF
XMNR reset_mid outp vss vss sg13_lv_nmos w=1u l=0.13u    ; matches XMNS

.ends sr_latch
