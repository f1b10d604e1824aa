* reference receiver
.subckt ref_buffer in out vdd vss
xfirst vss vdd in middle INVx1_ASAP7_75t_R $ light load on the reference pad
xsecond vss vdd middle out INVx2_ASAP7_75t_R $ drives the PFD, guard and clock switch
Cw_middle middle vss 0.15f
Cw_out out vss 0.15f
.ends ref_buffer
