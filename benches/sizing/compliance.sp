* dac_unit compliance sweep
* conditions.spi holds the corner and ties dut_vbc to vbc, or to vss for the opened cascode
.include conditions.spi
.include dac_unit.spice
.include unit_bias.spi

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
xbias vdd vss vbp vbc unit_bias
IREF vbp vss 10u

* unit with outp under test
VSEL sel vss {vdd}
VP outp vss 0.6
VN outn vss 0.6
xdut vdd vss vbp dut_vbc sel outp outn dac_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
dc vp 0.5 0.7 0.005
wrdata compliance.txt i(vp) v(dut_vbc)
.endc
.end
