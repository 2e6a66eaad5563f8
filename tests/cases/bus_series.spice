* bus_series, two units, unit 0 through two resistors in series
.subckt bus vdd outp
X0 outp__t0 xs0_selb xs0_ncas vdd sg13_lv_pmos w=4u l=0.13u
X1 xs1_ncas__a_10_20t1 xs1_selb outp__t1 vdd sg13_lv_pmos w=4u l=0.13u
X2 xs0_seli xs0_sel vss vss sg13_lv_nmos w=0.5u l=0.13u
R0 outp outp__n1 10
R1 outp__n1 outp__t0 20
R2 outp outp__t1 30
C0 outp__n1 vss 1e-15
.ends bus
