* bus_garbled, a resistor value that is not a number
.subckt bus vdd outp
X0 outp__t0 xs0_selb xs0_ncas vdd sg13_lv_pmos w=4u l=0.13u
X1 outp__t1 xs1_selb xs1_ncas vdd sg13_lv_pmos w=4u l=0.13u
R0 outp outp__t0 30
R1 outp outp__t1 3O
.ends bus
