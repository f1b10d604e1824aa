* a capacitor with no value
.subckt leaf a b vdd vss
Cbig b vss
.ends leaf
