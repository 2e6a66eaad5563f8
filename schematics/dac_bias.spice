* dac_bias
.subckt dac_bias vdd vss iref vbc
* reference copy of four source segments and the cascode, drained by the reference at iref
XRS0 nrs iref vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XRS1 nrs iref vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XRS2 nrs iref vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XRS3 nrs iref vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XRC iref vbc nrs vdd sg13_lv_pmos w=64u l=0.5u ng=8
* copy of the reference into the cascode bias branch
XCS0 nbn iref vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XCS1 nbn iref vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XCS2 nbn iref vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XCS3 nbn iref vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XND nbn nbn vss vss sg13_lv_nmos w=2u l=2u ng=1
XNB vbc nbn vss vss sg13_lv_nmos w=2u l=2u ng=1
* cascode gate diode
XB vbc vbc vdd vdd sg13_lv_pmos w=11u l=2u ng=1
.ends
