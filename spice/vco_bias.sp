* ring bias from the control voltage
.subckt vco_bias vctrl vbn vbp vdd vss

* input device
* The bias sits after the loop filter, so its noise reaches the ring unfiltered.
* Every device here is twelve times the first cut, at the same current density, so
* vbp and vbn and with them the ring's tuning stay where they were.
Nin vbp vctrl vss vss nmos_slvt l=40n nfin=288 $ input noise at most 2.5 nV/rtHz at 1 MHz at the 4.0 GHz lock points (ss_wire2x worst), against 2.9

* pmos diode for the ring heads, and its mirror into the nmos diode
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=768 $ keeps the input saturated over most of the lock window
Npm vbn vbp vdd vdd pmos_lvt l=40n nfin=768 $ full input current rather than half, which halves the input noise that the vbn mirror adds
Nnd vbn vbn vss vss nmos_slvt l=40n nfin=288 $ same density as the input, so vbn sits near vctrl

Cw_vbp vbp vss 0.15f
Cw_vbn vbn vss 0.15f
.ends
