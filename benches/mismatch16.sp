* dac8 unit currents, each unit alone on each output, one Monte Carlo sample
.param vdd=1.2

* supplies and the ideal reference, 10 uA out of iref
VDD vdd 0 {vdd}
VSS vss 0 0
IREF iref vss 10u

* configuration index: index k steers unit k alone into outp, and index 8 + k unit k alone into outn
VINDEX index 0 0
BSEL0 sel0 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 0) < 0.5 : abs(v(index) - 8) > 0.5)
BSEL1 sel1 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 1) < 0.5 : abs(v(index) - 9) > 0.5)
BSEL2 sel2 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 2) < 0.5 : abs(v(index) - 10) > 0.5)
BSEL3 sel3 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 3) < 0.5 : abs(v(index) - 11) > 0.5)
BSEL4 sel4 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 4) < 0.5 : abs(v(index) - 12) > 0.5)
BSEL5 sel5 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 5) < 0.5 : abs(v(index) - 13) > 0.5)
BSEL6 sel6 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 6) < 0.5 : abs(v(index) - 14) > 0.5)
BSEL7 sel7 vss V = v(vdd) * (v(index) < 7.5 ? abs(v(index) - 7) < 0.5 : abs(v(index) - 15) > 0.5)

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

* the sixteen configurations as one sweep
dc vindex 0 15 1
wrdata mismatch16.txt v(index) i(vp) i(vn)

* print the analysis time for core_s
rusage time
rusage totiter
.endc
.end
