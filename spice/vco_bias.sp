* ring bias from the control voltage
.subckt vco_bias vctrl vbn vbp vdd vss

* input device
* The bias sits after the loop filter, so its noise reaches the ring unfiltered.
* The input runs at half the current of its former 288 fins at the same density (D = 2), which
* halves the bias power. Its noise is mostly white at the loop's frequencies, so a longer device at
* this current would lose gm and add noise.
Nin vbp vctrl vss vss nmos_slvt l=40n nfin=144 $ input noise 1.9 to 3.2 nV/rtHz at 1 MHz at the 4.0 GHz lock points over the corners, against 4.1

* pmos diode for the ring heads, and its mirror into the nmos diode
* The diodes run at a quarter of their former current density, so vbp stays higher and
* the input stays in saturation further up the window.
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=1536 $ half of 3072 with the input, so vbp stays at 0.34 V with vctrl at 0.6 V at tt
Npm vbn vbp vdd vdd pmos_lvt l=40n nfin=1536 $ full input current rather than half, which halves the input noise that the vbn mirror adds
Nnd vbn vbn vss vss nmos_slvt l=40n nfin=576 $ a quarter of the input's density, so vbn and with it the feet's saturation voltage stay low

Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
.ends
