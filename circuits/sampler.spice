.subckt sampler inp inn tbp tbn bp bn tp tn vcm phi1_chan phi1_bus phi1a phi2 vss

* SAMPLING CAPACITORS
* Four 150 fF units a side (10u x 10u at 1.5 fF/um2), bottom plate (MINUS, Metal5) on the input side
XCP1 tp bp cap_cmim w=10u l=10u
XCP2 tp bp cap_cmim w=10u l=10u
XCP3 tp bp cap_cmim w=10u l=10u
XCP4 tp bp cap_cmim w=10u l=10u
XCN1 tn bn cap_cmim w=10u l=10u
XCN2 tn bn cap_cmim w=10u l=10u
XCN3 tn bn cap_cmim w=10u l=10u
XCN4 tn bn cap_cmim w=10u l=10u

* INPUT SWITCHES
* L = 0.5u for the lower threshold. 14u holds the overload residue to 30 uV at slow_cold with the 1 kOhm source
XS1AP inp phi1_chan bp vss sg13_lv_nmos w=14u l=0.5u ng=2
XS1AN inn phi1_chan bn vss sg13_lv_nmos w=14u l=0.5u ng=2
XS1BP tbp phi1_bus bp vss sg13_lv_nmos w=14u l=0.5u ng=2
XS1BN tbn phi1_bus bn vss sg13_lv_nmos w=14u l=0.5u ng=2

* TOP-PLATE RESET
* Opens first on phi1a, so its charge is common mode and independent of the input
XS2P tp phi1a vcm vss sg13_lv_nmos w=8u l=0.5u ng=2
XS2N tn phi1a vcm vss sg13_lv_nmos w=8u l=0.5u ng=2

* BOTTOM-PLATE SHORT
XS3 bp phi2 bn vss sg13_lv_nmos w=8u l=0.5u ng=1 ; one finger, so its strips mirror about the centre

* PHI2 DUMMIES
* Opening S1 and S2 leaves the floating plates over 100 mV low, which starves the preamp tail.
* Shorted devices on phi2 take the charge back before the decision: half of S2 on each top plate,
* and on each bottom plate what S3 leaves uncovered. They err on the high side, which the tail
* tolerates.
XDTP tp phi2 tp vss sg13_lv_nmos w=4u l=0.5u ng=1         ; half of S2
XDTN tn phi2 tn vss sg13_lv_nmos w=4u l=0.5u ng=1
XDBP bp phi2 bp vss sg13_lv_nmos w=2u l=0.5u ng=1         ; S1 charge beyond S3's
XDBN bn phi2 bn vss sg13_lv_nmos w=2u l=0.5u ng=1

.ends sampler
