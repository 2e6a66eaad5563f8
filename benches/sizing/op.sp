* dac_unit operating point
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
VP outp vss {vout}
VN outn vss 0.6
xdut vdd vss vbp dut_vbc sel outp outn dac_unit

.control
set num_threads=1
set numdgt=10
op
print i(vp) v(vbp) v(vbc) v(dut_vbc) v(xdut.nsrc) v(xdut.ncas)
print @n.xdut.xs1.nsg13_lv_pmos[vgs] @n.xdut.xs1.nsg13_lv_pmos[vds] @n.xdut.xs1.nsg13_lv_pmos[vth] @n.xdut.xs1.nsg13_lv_pmos[vdss] @n.xdut.xs1.nsg13_lv_pmos[gm] @n.xdut.xs1.nsg13_lv_pmos[gmb] @n.xdut.xs1.nsg13_lv_pmos[gds] @n.xdut.xs1.nsg13_lv_pmos[ids]
print @n.xdut.xs2.nsg13_lv_pmos[vgs] @n.xdut.xs2.nsg13_lv_pmos[vds] @n.xdut.xs2.nsg13_lv_pmos[vth] @n.xdut.xs2.nsg13_lv_pmos[vdss] @n.xdut.xs2.nsg13_lv_pmos[gm] @n.xdut.xs2.nsg13_lv_pmos[gmb] @n.xdut.xs2.nsg13_lv_pmos[gds] @n.xdut.xs2.nsg13_lv_pmos[ids]
print @n.xdut.xs3.nsg13_lv_pmos[vgs] @n.xdut.xs3.nsg13_lv_pmos[vds] @n.xdut.xs3.nsg13_lv_pmos[vth] @n.xdut.xs3.nsg13_lv_pmos[vdss] @n.xdut.xs3.nsg13_lv_pmos[gm] @n.xdut.xs3.nsg13_lv_pmos[gmb] @n.xdut.xs3.nsg13_lv_pmos[gds] @n.xdut.xs3.nsg13_lv_pmos[ids]
print @n.xdut.xs4.nsg13_lv_pmos[vgs] @n.xdut.xs4.nsg13_lv_pmos[vds] @n.xdut.xs4.nsg13_lv_pmos[vth] @n.xdut.xs4.nsg13_lv_pmos[vdss] @n.xdut.xs4.nsg13_lv_pmos[gm] @n.xdut.xs4.nsg13_lv_pmos[gmb] @n.xdut.xs4.nsg13_lv_pmos[gds] @n.xdut.xs4.nsg13_lv_pmos[ids]
print @n.xdut.xc.nsg13_lv_pmos[vgs] @n.xdut.xc.nsg13_lv_pmos[vds] @n.xdut.xc.nsg13_lv_pmos[vth] @n.xdut.xc.nsg13_lv_pmos[vdss] @n.xdut.xc.nsg13_lv_pmos[gm] @n.xdut.xc.nsg13_lv_pmos[gmb] @n.xdut.xc.nsg13_lv_pmos[gds] @n.xdut.xc.nsg13_lv_pmos[ids]
print @n.xdut.xp.nsg13_lv_pmos[vgs] @n.xdut.xp.nsg13_lv_pmos[vds] @n.xdut.xp.nsg13_lv_pmos[vth] @n.xdut.xp.nsg13_lv_pmos[vdss] @n.xdut.xp.nsg13_lv_pmos[gm] @n.xdut.xp.nsg13_lv_pmos[gmb] @n.xdut.xp.nsg13_lv_pmos[gds] @n.xdut.xp.nsg13_lv_pmos[ids]
print @n.xdut.xn.nsg13_lv_pmos[vgs] @n.xdut.xn.nsg13_lv_pmos[vds] @n.xdut.xn.nsg13_lv_pmos[vth] @n.xdut.xn.nsg13_lv_pmos[vdss] @n.xdut.xn.nsg13_lv_pmos[gm] @n.xdut.xn.nsg13_lv_pmos[gmb] @n.xdut.xn.nsg13_lv_pmos[gds] @n.xdut.xn.nsg13_lv_pmos[ids]
print @n.xdut.xi0p.nsg13_lv_pmos[vgs] @n.xdut.xi0p.nsg13_lv_pmos[vds] @n.xdut.xi0p.nsg13_lv_pmos[vth] @n.xdut.xi0p.nsg13_lv_pmos[vdss] @n.xdut.xi0p.nsg13_lv_pmos[gm] @n.xdut.xi0p.nsg13_lv_pmos[gmb] @n.xdut.xi0p.nsg13_lv_pmos[gds] @n.xdut.xi0p.nsg13_lv_pmos[ids]
print @n.xdut.xi0n.nsg13_lv_nmos[vgs] @n.xdut.xi0n.nsg13_lv_nmos[vds] @n.xdut.xi0n.nsg13_lv_nmos[vth] @n.xdut.xi0n.nsg13_lv_nmos[vdss] @n.xdut.xi0n.nsg13_lv_nmos[gm] @n.xdut.xi0n.nsg13_lv_nmos[gmb] @n.xdut.xi0n.nsg13_lv_nmos[gds] @n.xdut.xi0n.nsg13_lv_nmos[ids]
print @n.xdut.xi1p.nsg13_lv_pmos[vgs] @n.xdut.xi1p.nsg13_lv_pmos[vds] @n.xdut.xi1p.nsg13_lv_pmos[vth] @n.xdut.xi1p.nsg13_lv_pmos[vdss] @n.xdut.xi1p.nsg13_lv_pmos[gm] @n.xdut.xi1p.nsg13_lv_pmos[gmb] @n.xdut.xi1p.nsg13_lv_pmos[gds] @n.xdut.xi1p.nsg13_lv_pmos[ids]
print @n.xdut.xi1n.nsg13_lv_nmos[vgs] @n.xdut.xi1n.nsg13_lv_nmos[vds] @n.xdut.xi1n.nsg13_lv_nmos[vth] @n.xdut.xi1n.nsg13_lv_nmos[vdss] @n.xdut.xi1n.nsg13_lv_nmos[gm] @n.xdut.xi1n.nsg13_lv_nmos[gmb] @n.xdut.xi1n.nsg13_lv_nmos[gds] @n.xdut.xi1n.nsg13_lv_nmos[ids]
print @n.xdut.xi2p.nsg13_lv_pmos[vgs] @n.xdut.xi2p.nsg13_lv_pmos[vds] @n.xdut.xi2p.nsg13_lv_pmos[vth] @n.xdut.xi2p.nsg13_lv_pmos[vdss] @n.xdut.xi2p.nsg13_lv_pmos[gm] @n.xdut.xi2p.nsg13_lv_pmos[gmb] @n.xdut.xi2p.nsg13_lv_pmos[gds] @n.xdut.xi2p.nsg13_lv_pmos[ids]
print @n.xdut.xi2n.nsg13_lv_nmos[vgs] @n.xdut.xi2n.nsg13_lv_nmos[vds] @n.xdut.xi2n.nsg13_lv_nmos[vth] @n.xdut.xi2n.nsg13_lv_nmos[vdss] @n.xdut.xi2n.nsg13_lv_nmos[gm] @n.xdut.xi2n.nsg13_lv_nmos[gmb] @n.xdut.xi2n.nsg13_lv_nmos[gds] @n.xdut.xi2n.nsg13_lv_nmos[ids]
print @n.xdut.xtp.nsg13_lv_pmos[vgs] @n.xdut.xtp.nsg13_lv_pmos[vds] @n.xdut.xtp.nsg13_lv_pmos[vth] @n.xdut.xtp.nsg13_lv_pmos[vdss] @n.xdut.xtp.nsg13_lv_pmos[gm] @n.xdut.xtp.nsg13_lv_pmos[gmb] @n.xdut.xtp.nsg13_lv_pmos[gds] @n.xdut.xtp.nsg13_lv_pmos[ids]
print @n.xdut.xtn.nsg13_lv_nmos[vgs] @n.xdut.xtn.nsg13_lv_nmos[vds] @n.xdut.xtn.nsg13_lv_nmos[vth] @n.xdut.xtn.nsg13_lv_nmos[vdss] @n.xdut.xtn.nsg13_lv_nmos[gm] @n.xdut.xtn.nsg13_lv_nmos[gmb] @n.xdut.xtn.nsg13_lv_nmos[gds] @n.xdut.xtn.nsg13_lv_nmos[ids]
print @n.xdut.xi3p.nsg13_lv_pmos[vgs] @n.xdut.xi3p.nsg13_lv_pmos[vds] @n.xdut.xi3p.nsg13_lv_pmos[vth] @n.xdut.xi3p.nsg13_lv_pmos[vdss] @n.xdut.xi3p.nsg13_lv_pmos[gm] @n.xdut.xi3p.nsg13_lv_pmos[gmb] @n.xdut.xi3p.nsg13_lv_pmos[gds] @n.xdut.xi3p.nsg13_lv_pmos[ids]
print @n.xdut.xi3n.nsg13_lv_nmos[vgs] @n.xdut.xi3n.nsg13_lv_nmos[vds] @n.xdut.xi3n.nsg13_lv_nmos[vth] @n.xdut.xi3n.nsg13_lv_nmos[vdss] @n.xdut.xi3n.nsg13_lv_nmos[gm] @n.xdut.xi3n.nsg13_lv_nmos[gmb] @n.xdut.xi3n.nsg13_lv_nmos[gds] @n.xdut.xi3n.nsg13_lv_nmos[ids]
.endc
.end
