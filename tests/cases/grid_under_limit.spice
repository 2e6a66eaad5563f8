* grid_under_limit, X0 at 3.59 ohm from the port
.subckt grid vdd iref
X0 d0 iref vdd__s0 vdd sg13_lv_pmos w=5u l=2.5u
X1 vdd__s1 iref xbias_nbn vdd sg13_lv_pmos w=5u l=2.5u
X2 vbc vbc vdd__s2 vdd sg13_lv_pmos w=11u l=2u
R0 vdd vdd__n1 2
R1 vdd__n1 vdd__s0 1.59
R2 vdd__n1 vdd__s1 1
R3 vdd vdd__s2 0.5
.ends grid
