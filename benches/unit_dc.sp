* dac_unit dc current and compliance
.lib cornerMOSlv.lib mos_tt
.include ../schematics/dac_unit.spice
.include unit_bias.spi
.param vdd=1.2

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
xbias vdd vss vbp vbc unit_bias
IREF vbp vss 10u

* unit under test
VSEL sel vss {vdd}
VP outp vss 0.6
VN outn vss 0.6
xdut vdd vss vbp vbc sel outp outn dac_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* sweep outp with sel high
dc vp 0.5 0.7 0.005
wrdata unit_dc_outp.txt i(vp)

* sweep outn with sel low
alter vsel dc=0
dc vn 0.5 0.7 0.005
wrdata unit_dc_outn.txt i(vn)

* print the analysis time for core_s
rusage time
.endc
.end
