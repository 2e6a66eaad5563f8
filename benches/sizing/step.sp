* dac_unit step response
* conditions.spi holds the corner, the cascode gate tie, the integration method and the time steps
.include conditions.spi
.include dac_unit.spice
.include unit_bias.spi

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
xbias vdd vss vbp vbc unit_bias
IREF vbp vss 10u

* select edge from two kit inverters, launched at 20 ns and 220 ns
VCLK clk vss pulse(0 {vdd} 20n 100p 100p 200n 400n)
XD1P clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD1N clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P sel clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD2N sel clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* unit with both outputs held at 0.6 V
VP outp vss 0.6
VN outn vss 0.6
xdut vdd vss vbp dut_vbc sel outp outn dac_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(sel) i(vp) i(vn) v(vbp) v(vbc) v(xdut.nsrc) v(xdut.ncas) @n.xdut.xp.nsg13_lv_pmos[ide] @n.xdut.xn.nsg13_lv_pmos[ide]
tran $&tran_step 420n 0 $&tran_max
wrdata step.txt v(sel) i(vp) i(vn) @n.xdut.xp.nsg13_lv_pmos[ide] @n.xdut.xn.nsg13_lv_pmos[ide] v(vbp) v(vbc) v(xdut.nsrc) v(xdut.ncas)
.endc
.end
