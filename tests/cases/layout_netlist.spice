* extracted netlist of a two-segment array, for the layout check
.subckt pair vdd vss vbp d0 d1
X0 d0 vbp vdd vdd sg13_lv_pmos w=2u l=1u
X1 vdd vbp d1 vdd sg13_lv_pmos w=2u
+ l=1u m=2
X2 vss vss vss vss sg13_lv_nmos w=1u l=1u
R0 d0 d1 1k
.ends
