* dac_unit switching edges under a kit flip-flop
.lib cornerMOSlv.lib mos_tt
.include ../schematics/dac_unit.spice
.include unit_bias.spi
.param vdd=1.2
.param ts=325.5208333n

* Gear integration, because the trapezoidal rule rings in the current of the holding sources
.option method=gear

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
xbias vdd vss vbp vbc unit_bias
IREF vbp vss 10u

* bench clock at fs with rising edges at 20 ns, 20 ns + ts and 20 ns + 2 ts
VCLK clk vss pulse(0 {vdd} 20n 50p 50p {ts/2-50p} {ts})
VRST rstb vss pwl(0 0 5n 0 5.1n {vdd})

* sel from a kit flip-flop that toggles, so it rises on the first edge and falls on the second
XREG sel selq clk selq rstb vdd vss sg13g2_dfrbp_1

* unit with both outputs held at 0.6 V
VP outp vss 0.6
VN outn vss 0.6
xdut vdd vss vbp vbc sel outp outn dac_unit

* a largest step of 5 ps, because the edge charges are small differences of large gate feedthrough
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p 672n 0 5p
wrdata unit_edges.txt v(clk) i(vp) i(vn)

* print the analysis time for core_s
rusage time
.endc
.end
