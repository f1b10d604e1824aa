* small cells with a known area
.subckt top a b vdd vss
xleaf a b vdd vss leaf fins=4
xlong a b vdd vss leaf_long
N1 b a vss vss nmos_lvt l=20n nfin=2 $ two fin-gates at the top level
.ends top

.subckt leaf a b vdd vss fins=1
N1 b a vss vss nmos_lvt l=20n nfin={fins} $ four fin-gates
Cw_b b vss {0.15f*wire_scale}
Cbig b vss {1p*cap_scale}
Cfinger a b 0.5p
Rload a b {1k*res_scale}
.ends leaf

.subckt leaf_long a b vdd vss
N1 b a vdd vdd pmos_lvt l=40n nfin=3 nf=2 m=2 $ twenty-four fin-gates
.ends leaf_long
