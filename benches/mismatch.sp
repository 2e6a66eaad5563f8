* dac8 unit currents over the nine thermometer codes, one Monte Carlo sample
.param vdd=1.2

* supplies and the ideal reference, 10 uA out of iref
VDD vdd 0 {vdd}
VSS vss 0 0
IREF iref vss 10u

* thermometer code as an index source: code k puts units 0 to k - 1 into outp and the rest into outn,
* so each step of the sweep turns exactly one more unit, unit k at the step from code k to k + 1
VINDEX index 0 0
BSEL0 sel0 vss V = v(vdd) * (v(index) > 0.5)
BSEL1 sel1 vss V = v(vdd) * (v(index) > 1.5)
BSEL2 sel2 vss V = v(vdd) * (v(index) > 2.5)
BSEL3 sel3 vss V = v(vdd) * (v(index) > 3.5)
BSEL4 sel4 vss V = v(vdd) * (v(index) > 4.5)
BSEL5 sel5 vss V = v(vdd) * (v(index) > 5.5)
BSEL6 sel6 vss V = v(vdd) * (v(index) > 6.5)
BSEL7 sel7 vss V = v(vdd) * (v(index) > 7.5)

* both outputs held at 0.6 V, each current through its holding source
VP outp 0 0.6
VN outn 0 0.6

* dac under test
xdut vdd vss iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 outp outn dac8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* the nine codes as one sweep, each point starting from the one before
dc vindex 0 8 1
wrdata mismatch.txt v(index) i(vp) i(vn)

* print the analysis time for core_s
rusage time
rusage totiter
.endc
.end
