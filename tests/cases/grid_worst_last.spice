* grid_worst_last, the worst source X1 at 2.5 ohm on the last lines
.subckt grid vdd iref
X0 d0 iref vdd__s0 vdd sg13_lv_pmos w=5u l=2.5u
X2 vbc vbc vdd__s2 vdd sg13_lv_pmos w=11u l=2u
X1 vdd__s1 iref xbias_nbn vdd sg13_lv_pmos w=5u l=2.5u
R0 vdd vdd__s0 1.5
R2 vdd vdd__s2 0.5
R1 vdd vdd__s1 2.5
.ends grid
