* dac8 edge pair of unit 0 under its kit flip-flop
.param vdd=1.2

* Gear integration, because the trapezoidal rule rings in the current of the holding sources
.option method=gear

* supplies and reference
VDD vdd 0 {vdd}
VSS vss 0 0
IREF iref vss 10u

* bench clock with rising edges at 20 ns + n 40 ns, one edge a window
VCLK clk vss pulse(0 {vdd} 20n 50p 50p {20n-50p} 40n)
VRST rstb vss pwl(0 0 5n 0 5.1n {vdd})

* time marks every 20 ps over the first 2 ns after every clock edge, where the edge charges are made
* The simulator lands on every corner of this source, so the steps are fine there and up to 200 ps
* elsewhere (docs/edges.md, section Time step).
VMARK mark vss pwl(0 0 19.9n 0
+ 19.92n 1 19.94n 0 19.96n 1 19.98n 0 20.00n 1
+ 20.02n 0 20.04n 1 20.06n 0 20.08n 1 20.10n 0
+ 20.12n 1 20.14n 0 20.16n 1 20.18n 0 20.20n 1
+ 20.22n 0 20.24n 1 20.26n 0 20.28n 1 20.30n 0
+ 20.32n 1 20.34n 0 20.36n 1 20.38n 0 20.40n 1
+ 20.42n 0 20.44n 1 20.46n 0 20.48n 1 20.50n 0
+ 20.52n 1 20.54n 0 20.56n 1 20.58n 0 20.60n 1
+ 20.62n 0 20.64n 1 20.66n 0 20.68n 1 20.70n 0
+ 20.72n 1 20.74n 0 20.76n 1 20.78n 0 20.80n 1
+ 20.82n 0 20.84n 1 20.86n 0 20.88n 1 20.90n 0
+ 20.92n 1 20.94n 0 20.96n 1 20.98n 0 21.00n 1
+ 21.02n 0 21.04n 1 21.06n 0 21.08n 1 21.10n 0
+ 21.12n 1 21.14n 0 21.16n 1 21.18n 0 21.20n 1
+ 21.22n 0 21.24n 1 21.26n 0 21.28n 1 21.30n 0
+ 21.32n 1 21.34n 0 21.36n 1 21.38n 0 21.40n 1
+ 21.42n 0 21.44n 1 21.46n 0 21.48n 1 21.50n 0
+ 21.52n 1 21.54n 0 21.56n 1 21.58n 0 21.60n 1
+ 21.62n 0 21.64n 1 21.66n 0 21.68n 1 21.70n 0
+ 21.72n 1 21.74n 0 21.76n 1 21.78n 0 21.80n 1
+ 21.82n 0 21.84n 1 21.86n 0 21.88n 1 21.90n 0
+ 21.92n 1 21.94n 0 21.96n 1 21.98n 0 22.00n 1
+ 40n 0) r=0
RMARK mark vss 1k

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
tran 10p 99.5n 0 200p
wrdata dac_step.txt v(clk) i(vp) i(vn) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)


* print the analysis time for core_s
rusage time
rusage totiter
.endc
.end
