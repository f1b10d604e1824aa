* a device whose fin count is not a number
.subckt leaf a b vdd vss
N1 b a vss vss nmos_lvt l=20n nfin=4x
.ends leaf
