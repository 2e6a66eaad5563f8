* unit_array_4x4
.subckt unit_array_4x4 vdd vss vbp d0 d1 d2 d3
* unit 0
XU0S0 d0 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU0S1 d0 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU0S2 d0 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU0S3 d0 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* unit 1
XU1S0 d1 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU1S1 d1 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU1S2 d1 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU1S3 d1 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* unit 2
XU2S0 d2 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU2S1 d2 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU2S2 d2 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU2S3 d2 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* unit 3
XU3S0 d3 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU3S1 d3 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU3S2 d3 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XU3S3 d3 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* dummy ring, every terminal on vdd
XD0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD3 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD4 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD5 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD6 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD7 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD8 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD9 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD10 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD11 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD12 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD13 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD14 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD15 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD16 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD17 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD18 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XD19 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=2
.ends
