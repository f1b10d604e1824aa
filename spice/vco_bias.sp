* ring bias from the control voltage
.subckt vco_bias vctrl vbn vbp vdd vss

* input device
* The bias sits after the loop filter, so its noise reaches the ring unfiltered.
* The input is twelve times the first cut for its noise.
Nin vbp vctrl vss vss nmos_slvt l=40n nfin=288 $ input noise at most 2.5 nV/rtHz at 1 MHz at the 4.0 GHz lock points, against 2.9

* pmos diode for the ring heads, and its mirror into the nmos diode
* The diodes run at a quarter of their former current density, so vbp stays higher and
* the input stays in saturation further up the window.
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=3072 $ vbp at 0.34 V with vctrl at 0.6 V at tt, against 0.22 V at 768 fins
Npm vbn vbp vdd vdd pmos_lvt l=40n nfin=3072 $ full input current rather than half, which halves the input noise that the vbn mirror adds
Nnd vbn vbn vss vss nmos_slvt l=40n nfin=1152 $ a quarter of the input's density, so vbn and with it the feet's saturation voltage stay low

Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
.ends
