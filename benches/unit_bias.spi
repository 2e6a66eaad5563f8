* dac_unit testbench bias
.subckt unit_bias vdd vss vbp vbc mismatch=1
* reference copy of the source and its cascode, drained by the ideal reference at vbp
XRS nrs vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2 m=4 mm_ok={mismatch}
XRC vbp vbc nrs vdd sg13_lv_pmos w=64u l=0.5u ng=8 mm_ok={mismatch}
* copy the reference into the cascode bias branch
XCS nbn vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2 m=4 mm_ok={mismatch}
XND nbn nbn vss vss sg13_lv_nmos w=2u l=2u ng=1 mm_ok={mismatch}
XNB vbc nbn vss vss sg13_lv_nmos w=2u l=2u ng=1 mm_ok={mismatch}
* cascode gate diode
XB vbc vbc vdd vdd sg13_lv_pmos w=11u l=2u ng=1 mm_ok={mismatch}
.ends
