* dac_unit step response
.lib cornerMOSlv.lib mos_tt
.include ../schematics/dac_unit.spice
.include unit_bias.spi
.param vdd=1.2

* Gear integration, because the trapezoidal rule rings in the current of the holding sources
.option method=gear

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
xbias vdd vss vbp vbc unit_bias
IREF vbp vss 10u

* select launched by a clock edge at 20 ns and 220 ns through two kit inverters
VCLK clk vss pulse(0 {vdd} 20n 100p 100p 200n 400n)
XD1P clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD1N clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P sel clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD2N sel clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* unit with both outputs held at 0.6 V
VP outp vss 0.6
VN outn vss 0.6
xdut vdd vss vbp vbc sel outp outn dac_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 10p 420n 0 50p
wrdata unit_step.txt v(clk) i(vp) i(vn)

* print the analysis time for core_s
rusage time
.endc
.end
