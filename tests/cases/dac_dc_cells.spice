* The cells of bench dc
.subckt dac_slice vdd vss vbc d sel outp outn
XC ncas vbc d vdd sg13_lv_pmos w=64u l=0.5u ng=8
XP outp selb ncas vdd sg13_lv_pmos w=8u l=0.13u ng=2
XN outn seld ncas vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends dac_slice
.subckt dac8 vdd vss iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 outp outn
X0 d3 cg3__1 vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
X1 d4 cg4__1 vdd vdd sg13_lv_pmos
+ w=10u l=2.5u ng=2
R0 cg3 cg3__1 12.5
R1 iref cg4__1 8.25
R2 cg4__1 cg4__2 3.5
C0 cg3 vss 1.5e-15
Xs3 vdd vss vbc d3 sel3 outp outn dac_slice
.ends dac8
