* dac_unit, first driver: two inverters in series
.subckt dac_unit vdd vss vbp vbc sel outp outn
* current source segments
XS1 nsrc vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XS2 nsrc vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XS3 nsrc vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XS4 nsrc vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* cascode
XC ncas vbc nsrc vdd sg13_lv_pmos w=64u l=0.5u ng=8
* switch pair
XP outp selb ncas vdd sg13_lv_pmos w=8u l=0.13u ng=2
XN outn seld ncas vdd sg13_lv_pmos w=8u l=0.13u ng=2
* switch drivers
XI1P selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI1N selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P seld selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI2N seld selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
