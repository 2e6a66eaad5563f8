* bus_port_missing, no node named outp
.subckt bus vdd outp
X0 outp__t0 xs0_selb xs0_ncas vdd sg13_lv_pmos w=4u l=0.13u
X1 outp__t1 xs1_selb xs1_ncas vdd sg13_lv_pmos w=4u l=0.13u
R0 outp__n1 outp__t0 30
R1 outp__n1 outp__t1 30
.ends bus
