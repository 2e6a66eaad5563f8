* bus_two_fingers, each switch in two fingers, unit 0 with a leaf for each
.subckt bus vdd outp
X0 outp__t0 xs0_selb xs0_ncas vdd sg13_lv_pmos w=4u l=0.13u
X1 xs0_ncas__a_5_6t2 xs0_selb outp__t1 vdd sg13_lv_pmos w=4u l=0.13u
X2 outp__t2 xs1_selb xs1_ncas vdd sg13_lv_pmos w=4u l=0.13u
X3 xs1_ncas xs1_selb outp__t2 vdd sg13_lv_pmos w=4u l=0.13u
R0 outp outp__t0 10
R1 outp outp__t1 30
R2 outp outp__t2 20
.ends bus
