* bus_bridge, unit 0 through an unbalanced bridge of 14 ohm, unit 1 through 14 ohm
.subckt bus vdd outp
X0 outp__t0 xs0_selb xs0_ncas vdd sg13_lv_pmos w=4u l=0.13u
X1 outp__t1 xs1_selb xs1_ncas vdd sg13_lv_pmos w=4u l=0.13u
R0 outp__t0 outp__n1 10
R1 outp__t0 outp__n2 20
R2 outp__n1 outp 20
R3 outp__n2 outp 10
R4 outp__n1 outp__n2 10
R5 outp__t1 outp 14
.ends bus
