* ring bias from the control voltage
.subckt vco_bias vctrl vbn vbp vdd vss

* input device
* gm near 2 mS at vctrl 0.35 V, and twice minimum length for flicker
Nin vbp vctrl vss vss nmos_slvt l=40n nfin=24

* pmos diode for the ring heads, and its mirror into the nmos diode
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=64 $ keeps the input saturated over most of the lock window
Npm vbn vbp vdd vdd pmos_lvt l=40n nfin=32 $ half the input current, to save power
Nnd vbn vbn vss vss nmos_slvt l=40n nfin=12 $ same density as the input, so vbn sits near vctrl

Cw_vbp vbp vss 0.15f
Cw_vbn vbn vss 0.15f
.ends
