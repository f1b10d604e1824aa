* clock spine to the core and the replica
.subckt spine in out vdd vss

* taper by three a stage
* 40 nm devices put the six stages near the delay of a core's clock
* distribution, which 20 nm devices at this taper undercut by a third.
xstage1 in n1 vdd vss spine_inv fins=2
xstage2 n1 n2 vdd vss spine_inv fins=6
xstage3 n2 n3 vdd vss spine_inv fins=18
xstage4 n3 n4 vdd vss spine_inv fins=54
xstage5 n4 n5 vdd vss spine_inv fins=160
xstage6 n5 out vdd vss spine_inv fins=480

* core clock trunk
* An estimate of the wiring from the spine to the core's grid drivers, about
* 1.2 mm at 0.2 fF/um, on top of the replica's own clock pins.
Ccore out vss {250f*cap_scale}

Cw_n1 n1 vss 0.15f
Cw_n2 n2 vss 0.15f
Cw_n3 n3 vss 0.15f
Cw_n4 n4 vss 0.15f
Cw_n5 n5 vss 0.15f
Cw_out out vss 0.15f
.ends spine

.subckt spine_inv a y vdd vss fins=2
Np y a vdd vdd pmos_lvt l=40n nfin={fins} $ equal fins give equal edges in this kit
Nn y a vss vss nmos_lvt l=40n nfin={fins} $ equal fins give equal edges in this kit
.ends spine_inv
