* dac_slice
.subckt dac_slice vdd vss vbc d sel outp outn
* cascode, its source on the unit's drain line from the source array
XC ncas vbc d vdd sg13_lv_pmos w=64u l=0.5u ng=8
* switch pair
XP outp selb ncas vdd sg13_lv_pmos w=8u l=0.13u ng=2
XN outn seld ncas vdd sg13_lv_pmos w=8u l=0.13u ng=2
* input inverter, whose pull-up into the wire of seli delays the falling select as the register delays the rising one
XI0P seli sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI0N seli sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* selb path, an inverter and the selb driver
XI1P selx seli vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI1N selx seli vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P selb selx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI2N selb selx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* seld path, a pass gate in place of the inverter and the seld driver
XTP sely vss seli vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTN sely vdd seli vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P seld sely vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI3N seld sely vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
