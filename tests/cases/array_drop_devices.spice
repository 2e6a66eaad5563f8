* dac_array, extracted by Magic
.subckt dac_array vdd vss vbp d0 d1 d2 d3 d4 d5 d6 d7
X0 d3__label3xt3 vbp__label9xt4 vdd__label8xt55 vdd__label8xt0 sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2.5u pre_layout=0
X1 vdd__label8xt39 vbp__label9xt14 d5__label5xt0 vdd__label8xt0 sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=2.5u pre_layout=0
X2 vdd__label8xt147 vdd__label8xt145 vdd__label8xt146 vdd__label8xt0 sg13_lv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=2.5u pre_layout=0
R0 vdd__label8xt55 vdd__label8xt54 1.2
.ends dac_array
