* a capacitor that has no rule for its area
.subckt leaf a b vdd vss
Cnew b vss 1p
.ends leaf
