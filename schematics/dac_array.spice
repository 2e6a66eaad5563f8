* dac_array
.subckt dac_array vdd vss vbp d0 d1 d2 d3 d4 d5 d6 d7
* unit 0
XU0S0 d0 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU0S1 d0 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU0S2 d0 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU0S3 d0 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* unit 1
XU1S0 d1 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU1S1 d1 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU1S2 d1 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU1S3 d1 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* unit 2
XU2S0 d2 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU2S1 d2 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU2S2 d2 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU2S3 d2 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* unit 3
XU3S0 d3 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU3S1 d3 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU3S2 d3 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU3S3 d3 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* unit 4
XU4S0 d4 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU4S1 d4 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU4S2 d4 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU4S3 d4 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* unit 5
XU5S0 d5 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU5S1 d5 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU5S2 d5 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU5S3 d5 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* unit 6
XU6S0 d6 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU6S1 d6 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU6S2 d6 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU6S3 d6 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* unit 7
XU7S0 d7 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU7S1 d7 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU7S2 d7 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XU7S3 d7 vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
* dummy ring, every terminal on vdd
XD0 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD2 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD3 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD5 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD6 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD7 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD8 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD9 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD10 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD11 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD12 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD13 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD14 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD15 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD16 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD17 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD18 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD19 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD20 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD21 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD22 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD23 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD24 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD25 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD26 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
XD27 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2.5u ng=2
.ends
