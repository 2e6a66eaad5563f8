* one PMOS at 10 uA
* conditions.spi holds the corner and the size wd, ld, ngd, md
.include conditions.spi

VDD vdd 0 {vdd}
XM g g vdd vdd sg13_lv_pmos w={wd} l={ld} ng={ngd} m={md}
IREF g 0 10u

.control
set num_threads=1
set numdgt=10
op
print @n.xm.nsg13_lv_pmos[vgs] @n.xm.nsg13_lv_pmos[vth] @n.xm.nsg13_lv_pmos[vdss] @n.xm.nsg13_lv_pmos[gm] @n.xm.nsg13_lv_pmos[ids]
.endc
.end
