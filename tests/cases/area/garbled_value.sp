* a capacitor whose value names a parameter that does not exist
.subckt leaf a b vdd vss
Cbig b vss {1p*cap_scal}
.ends leaf
