* dac8 dc currents and compliance
.lib cornerMOSlv.lib mos_tt
.include ../schematics/dac8.spice
.include ../schematics/dac_bias.spice
.include ../schematics/dac_array.spice
.include ../schematics/dac_slice.spice
.param vdd=1.2
* Solve with ngspice's default solver. KLU finds the matrix of the extracted dac8 singular at its first
* operating point and returns NaN, while the default solver converges on it.
* Go to gmin stepping without a plain Newton attempt whenever an operating point is solved from scratch.
* On the extracted dac8 that attempt fails and cost a fifth of the iterations of a run at tt.
.options noopiter

* supplies and reference
VDD vdd 0 {vdd}
VSS vss 0 0
IREF iref vss 10u

* configuration index and output sweep
* Index 0 to 7 steers unit k = index into outp with sel k high and the others low, and index 8 to 15
* steers unit k = index - 8 into outn with sel k low and the others high.
VINDEX index 0 0
VSWEEP sweep 0 0.6

* select lines from the index
BSEL0 sel0 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 0) < 0.5 : abs(v(index) - 8) > 0.5)
BSEL1 sel1 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 1) < 0.5 : abs(v(index) - 9) > 0.5)
BSEL2 sel2 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 2) < 0.5 : abs(v(index) - 10) > 0.5)
BSEL3 sel3 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 3) < 0.5 : abs(v(index) - 11) > 0.5)
BSEL4 sel4 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 4) < 0.5 : abs(v(index) - 12) > 0.5)
BSEL5 sel5 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 5) < 0.5 : abs(v(index) - 13) > 0.5)
BSEL6 sel6 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 6) < 0.5 : abs(v(index) - 14) > 0.5)
BSEL7 sel7 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 7) < 0.5 : abs(v(index) - 15) > 0.5)

* outputs, the one under test on the sweep and the other at 0.6 V, each current through a 0 V source
BOUTP heldp vss V = v(index) < 7.5 ? v(sweep) : 0.6
BOUTN heldn vss V = v(index) < 7.5 ? 0.6 : v(sweep)
VP outp heldp 0
VN outn heldn 0

* dac under test
xdut vdd vss iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 outp outn dac8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* sweep both outputs of every unit
* Run the sixteen configurations as one nested sweep, so that every point starts from the one before
* and no configuration needs an operating point of its own. The 10 mV step puts 0.6 V exactly on the
* 11th of 21 points.
dc vsweep 0.5 0.7 0.01 vindex 0 15 1
wrdata dac_dc.txt v(index) i(vp) i(vn)

* print the analysis time for core_s
rusage time
rusage totiter
.endc
.end
