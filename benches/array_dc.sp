* dac_array dc currents
.lib cornerMOSlv.lib mos_tt
.include ../schematics/dac_array.spice
.include unit_bias.spi
.param vdd=1.2

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
xbias vdd vss vbp vbc unit_bias
IREF vbp vss 10u

* array under test
xdut vdd vss vbp d0 d1 d2 d3 d4 d5 d6 d7 dac_array

* bench cascodes, drains held at 0.6 V
XC0 c0 vbc d0 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XC1 c1 vbc d1 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XC2 c2 vbc d2 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XC3 c3 vbc d3 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XC4 c4 vbc d4 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XC5 c5 vbc d5 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XC6 c6 vbc d6 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XC7 c7 vbc d7 vdd sg13_lv_pmos w=64u l=0.5u ng=8
VD0 c0 vss 0.6
VD1 c1 vss 0.6
VD2 c2 vss 0.6
VD3 c3 vss 0.6
VD4 c4 vss 0.6
VD5 c5 vss 0.6
VD6 c6 vss 0.6
VD7 c7 vss 0.6

.control
set num_threads=1
* Give echo ten digits, because $& prints only six by default.
set csnumprec=10
op

* write the currents into the holding sources
let i0 = i(vd0)
let i1 = i(vd1)
let i2 = i(vd2)
let i3 = i(vd3)
let i4 = i(vd4)
let i5 = i(vd5)
let i6 = i(vd6)
let i7 = i(vd7)
echo d0 $&i0 > array_dc.txt
echo d1 $&i1 >> array_dc.txt
echo d2 $&i2 >> array_dc.txt
echo d3 $&i3 >> array_dc.txt
echo d4 $&i4 >> array_dc.txt
echo d5 $&i5 >> array_dc.txt
echo d6 $&i6 >> array_dc.txt
echo d7 $&i7 >> array_dc.txt

* print the analysis time for core_s
rusage time
.endc
.end
