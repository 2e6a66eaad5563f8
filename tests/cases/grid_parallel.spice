* grid_parallel, X0 fed over two parallel paths, X1 hung off one of them
.subckt grid vdd iref
X0 d0 iref vdd__s0 vdd sg13_lv_pmos w=5u l=2.5u
X1 vdd__s1 iref xbias_nbn vdd sg13_lv_pmos w=5u l=2.5u
X2 vbc vbc vdd__s2 vdd sg13_lv_pmos w=11u l=2u
X3 xbias_nbn xbias_nbn vss vss sg13_lv_nmos w=2u l=2u
R0 vdd vdd__a 1
R1 vdd__a vdd__s0 2
R2 vdd vdd__b 2
R3 vdd__b vdd__s0 4
R4 vdd__a vdd__s1 0.5
R5 vdd vdd__s2 0.5
C0 vdd__a vss 1e-15
.ends grid
