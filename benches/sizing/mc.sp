* dac_unit Monte Carlo sample
* conditions.spi holds the mismatch section, the seed and the cascode gate tie
.include conditions.spi
.include dac_unit.spice
.include unit_bias.spi

* supplies and bias, the bias without mismatch so that the spread is the unit's own
VDD vdd 0 {vdd}
VSS vss 0 0
xbias vdd vss vbp vbc unit_bias mismatch=0
IREF vbp vss 10u

* unit with outp at 0.6 V
VSEL sel vss {vdd}
VP outp vss 0.6
VN outn vss 0.6
xdut vdd vss vbp dut_vbc sel outp outn dac_unit

.control
set num_threads=1
set numdgt=10
op
print i(vp) @n.xdut.xs1.nsg13_lv_pmos[vth] @n.xdut.xs2.nsg13_lv_pmos[vth]
.endc
.end
