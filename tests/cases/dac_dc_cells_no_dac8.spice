* The cells of bench dc
.subckt dac_slice vdd vss vbc d sel outp outn
XC ncas vbc d vdd sg13_lv_pmos w=64u l=0.5u ng=8
XP outp selb ncas vdd sg13_lv_pmos w=8u l=0.13u ng=2
XN outn seld ncas vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends dac_slice
