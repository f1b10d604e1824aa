* a device with no fin count
.subckt leaf a b vdd vss
N1 b a vss vss nmos_lvt l=20n
.ends leaf
