* dac8 edge pair of unit 0 over whole samples
.param vdd=1.2
.param ts=325.5208333n

* Gear integration, because the trapezoidal rule rings in the current of the holding sources
.option method=gear

* supplies and reference
VDD vdd 0 {vdd}
VSS vss 0 0
IREF iref vss 10u

* bench clock at fs with rising edges at 20 ns and 20 ns + ts
VCLK clk vss pulse(0 {vdd} 20n 50p 50p {ts/2-50p} {ts})
VRST rstb vss pwl(0 0 5n 0 5.1n {vdd})

* register inputs, changed 10 ns after a rising clock edge while the master latch holds
* Unit 0 turns on at the first edge and off at the second, and every other select stays low.
VD0 d0 vss pwl(0 0 0.1n {vdd} 30n {vdd} 30.1n 0)
VD1 d1 vss 0
VD2 d2 vss 0
VD3 d3 vss 0
VD4 d4 vss 0
VD5 d5 vss 0
VD6 d6 vss 0
VD7 d7 vss 0


* select registers
XREG0 sel0 selb0 clk d0 rstb vdd vss sg13g2_dfrbp_1
XREG1 sel1 selb1 clk d1 rstb vdd vss sg13g2_dfrbp_1
XREG2 sel2 selb2 clk d2 rstb vdd vss sg13g2_dfrbp_1
XREG3 sel3 selb3 clk d3 rstb vdd vss sg13g2_dfrbp_1
XREG4 sel4 selb4 clk d4 rstb vdd vss sg13g2_dfrbp_1
XREG5 sel5 selb5 clk d5 rstb vdd vss sg13g2_dfrbp_1
XREG6 sel6 selb6 clk d6 rstb vdd vss sg13g2_dfrbp_1
XREG7 sel7 selb7 clk d7 rstb vdd vss sg13g2_dfrbp_1

* dac with both outputs held at 0.6 V
VP outp vss 0.6
VN outn vss 0.6
xdut vdd vss iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 outp outn dac8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* a largest step of 5 ps throughout, the reference of the edge transient's time marks
tran 5p 670.5n 0 5p
wrdata dac_step.txt v(clk) i(vp) i(vn) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)


* print the analysis time for core_s
rusage time
rusage totiter
.endc
.end
