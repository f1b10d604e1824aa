* reference receiver
.subckt ref_buffer in out vdd vss

* first inverter, the size of the kit's INVx1, for a light load on the reference pad
Np1 middle in vdd vdd pmos_rvt l=20n nfin=3
Nn1 middle in vss vss nmos_rvt l=20n nfin=3

* second inverter, the size of the kit's INVx2, drives the PFD, guard and clock switch
Np2 out middle vdd vdd pmos_rvt l=20n nfin=6
Nn2 out middle vss vss nmos_rvt l=20n nfin=6

Cw_middle middle vss 0.15f
Cw_out out vss 0.15f
.ends ref_buffer
