* extracted netlist with a device size that cannot be read
.subckt pair vdd vss vbp d0 d1
X0 d0 vbp vdd vdd sg13_lv_pmos w=two l=1u
.ends
