* source segment gm by finite difference
* conditions.spi holds the corner and the bias point vsg, vsd of the segment
.include conditions.spi

VDD vdd 0 {vdd}

* three copies of one segment, gates 1 mV apart
VG0 vdd g0 {vsg}
VGL vdd gl {vsg - 0.001}
VGH vdd gh {vsg + 0.001}
VD0 d0 0 {vdd - vsd}
VDL dl 0 {vdd - vsd}
VDH dh 0 {vdd - vsd}
XM0 d0 g0 vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XML dl gl vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XMH dh gh vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2

.control
set num_threads=1
set numdgt=10
op
print i(vd0) i(vdl) i(vdh) @n.xm0.nsg13_lv_pmos[gm]
.endc
.end
