* dac8
.subckt dac8 vdd vss iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 outp outn
* bias mirror: the reference current drawn out of iref sets the gate of every source segment
Xbias vdd vss iref vbc dac_bias
* source array, its gate line on the reference diode
Xarray vdd vss iref d0 d1 d2 d3 d4 d5 d6 d7 dac_array
* one slice a unit
Xs0 vdd vss vbc d0 sel0 outp outn dac_slice
Xs1 vdd vss vbc d1 sel1 outp outn dac_slice
Xs2 vdd vss vbc d2 sel2 outp outn dac_slice
Xs3 vdd vss vbc d3 sel3 outp outn dac_slice
Xs4 vdd vss vbc d4 sel4 outp outn dac_slice
Xs5 vdd vss vbc d5 sel5 outp outn dac_slice
Xs6 vdd vss vbc d6 sel6 outp outn dac_slice
Xs7 vdd vss vbc d7 sel7 outp outn dac_slice
.ends
