.subckt bias_gen ibias vbn vcm vdd vss

* TAIL REFERENCE
* The preamp tail is six copies of the tail unit, so it carries 60 uA
XMTD ibias ibias vss vss sg13_lv_nmos w=40u l=2u ng=2    ; tail unit, 10 uA
XRBN ibias vbn vss rppd w=0.5u l=20u                     ; 10 kOhm filter
XCBN vbn vss cap_cmim w=10u l=10u                        ; 150 fF filter

* PMOS COPY OF THE BENCH CURRENT
XMNM pgate vbn vss vss sg13_lv_nmos w=40u l=2u ng=2      ; tail unit, 10 uA
XMPD pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u          ; PMOS reference
XMPM vcm pgate vdd vdd sg13_lv_pmos w=4u l=1u            ; 10 uA into vcm

* COMMON-MODE REFERENCE
* One current only, through one pair unit and a resistor, so vcm = Vgs + I*R tracks the preamp
XMU vcm vcm unit_source vss sg13_lv_nmos w=12u l=0.5u ng=2 ; pair unit at pair density
XRV unit_source vss vss rppd w=0.5u l=20u                ; 10.4 kOhm, vcm <= 0.50 V at slow_cold
XCV vcm vss cap_cmim w=26u l=26u                         ; 1 pF bypass

.ends bias_gen
