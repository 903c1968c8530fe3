.subckt preamp tp tn pre_p pre_n vbn vdd vss

* INPUT PAIR
* bias_gen copies one unit to make vcm, so the sides are repeated units at 10 uA each
XM1 pre_p tp tail vss sg13_lv_nmos w=12u l=0.5u ng=2 ; weak inversion, vcm below 0.5 V
XM2 pre_n tn tail vss sg13_lv_nmos w=12u l=0.5u ng=2
XM3 pre_p tp tail vss sg13_lv_nmos w=12u l=0.5u ng=2
XM4 pre_n tn tail vss sg13_lv_nmos w=12u l=0.5u ng=2
XM5 pre_p tp tail vss sg13_lv_nmos w=12u l=0.5u ng=2
XM6 pre_n tn tail vss sg13_lv_nmos w=12u l=0.5u ng=2

* TAIL
* Six copies of the 10 uA tail unit in bias_gen
XM7 tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=2 ; low Vdsat, fingers as in the bias unit
XM8 tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=2
XM9 tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=2
XM10 tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=2
XM11 tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=2
XM12 tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=2

* LOADS
XR1 vdd pre_p vss rppd w=0.5u l=21.5u ; gain against settling, out_cm >= 0.70 V
XR2 vdd pre_n vss rppd w=0.5u l=21.5u

.ends preamp
