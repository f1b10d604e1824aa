* ring bias from the control voltage
.subckt vco_bias vctrl vbn vbp vdd vss

* input device
* Its noise reaches the ring with no filtering, so it runs at twelve times the
* first cut's current. Every device below scales with it, which keeps vbp and vbn
* and with them the ring's tuning where they were.
Nin vbp vctrl vss vss nmos_slvt l=40n nfin=288 $ gm near 25 mS at vctrl 0.35 V and tt, for input noise below 2.9 nV/rtHz at ss

* pmos diode for the ring heads, and its mirror into the nmos diode
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=768 $ keeps the input saturated over most of the lock window
Npm vbn vbp vdd vdd pmos_lvt l=40n nfin=768 $ full input current, so the vbn branch adds little noise of its own
Nnd vbn vbn vss vss nmos_slvt l=40n nfin=288 $ same density as the input, so vbn sits near vctrl

Cw_vbp vbp vss 0.15f
Cw_vbn vbn vss 0.15f
.ends
