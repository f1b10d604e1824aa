* ring oscillator
.subckt ring vbn vbp band0 band1 band2 vco vdd vss

* stages
Xstage1 n5 n1 vbn vbp sel0 sel0b sel1 sel1b sel2 sel2b vdd vss ring_stage
Xstage2 n1 n2 vbn vbp sel0 sel0b sel1 sel1b sel2 sel2b vdd vss ring_stage
Xstage3 n2 n3 vbn vbp sel0 sel0b sel1 sel1b sel2 sel2b vdd vss ring_stage
Xstage4 n3 n4 vbn vbp sel0 sel0b sel1 sel1b sel2 sel2b vdd vss ring_stage
Xstage5 n4 n5 vbn vbp sel0 sel0b sel1 sel1b sel2 sel2b vdd vss ring_stage

* band decode
* sel is high where a band bit is low, and switches that bit's capacitors in.
* Each inverter drives the gates of one bit's five switches.
Nsel0p sel0 band0 vdd vdd pmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel0n sel0 band0 vss vss nmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel0bp sel0b sel0 vdd vdd pmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel0bn sel0b sel0 vss vss nmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel1p sel1 band1 vdd vdd pmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel1n sel1 band1 vss vss nmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel1bp sel1b sel1 vdd vdd pmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel1bn sel1b sel1 vss vss nmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel2p sel2 band2 vdd vdd pmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel2n sel2 band2 vss vss nmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel2bp sel2b sel2 vdd vdd pmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them
Nsel2bn sel2b sel2 vss vss nmos_lvt l=20n nfin=24 $ drives the five switch gates of one bit within a few ps, M times 6 fins with them

* output buffer
Nbuf1p mid n5 vdd vdd pmos_lvt l=20n nfin=4 $ small, to load the last stage lightly
Nbuf1n mid n5 vss vss nmos_lvt l=20n nfin=3 $ small, to load the last stage lightly
Nbuf2p vco mid vdd vdd pmos_lvt l=20n nfin=6 $ full swing into the divider and clock switch
Nbuf2n vco mid vss vss nmos_lvt l=20n nfin=4 $ full swing into the divider and clock switch

* wire loads
Cw_sel0 sel0 vss {0.15f*wire_scale}
Cw_sel0b sel0b vss {0.15f*wire_scale}
Cw_sel1 sel1 vss {0.15f*wire_scale}
Cw_sel1b sel1b vss {0.15f*wire_scale}
Cw_sel2 sel2 vss {0.15f*wire_scale}
Cw_sel2b sel2b vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_vco vco vss {0.15f*wire_scale}
.ends

.subckt ring_stage in out vbn vbp sel0 sel0b sel1 sel1b sel2 sel2b vdd vss

* inverter
* At 40n the slow corner could not reach 4.5 GHz near the middle of the lock
* window, so these are 30n. The starving devices keep 40n for flicker noise.
* The inverter is also most of the stage's load. A device load follows the corner with
* the ring's drive, where a fixed capacitor would follow cap_scale the other way (+20% at
* ss, -20% at ff), and that spread pushed the fast corner past the divider while the slow
* corner still locked near the top of the window.
Npi out in head vdd pmos_lvt l=30n nfin=600 $ M = 4 times 150 at the same density, for a quarter of the ring's phase noise power
Nni out in foot vss nmos_lvt l=30n nfin=480 $ M = 4 times 120, as Npi

* starved head and foot
* mirrors of vco_bias at about 0.59 of the pmos diode and 0.78 of the nmos diode, M D = 8 times the
* ratios of the ring at 150 and 120 fins, because vco_bias now runs at half that ring's bias current
Nps head vbp vdd vdd pmos_lvt l=40n nfin=900 $ M = 4 times 225, which put 4.5 GHz in band 0 near 0.44 V at ss_wire2x
Nns foot vbn vss vss nmos_slvt l=40n nfin=448 $ half the heads, as in the first cut

* fixed share
* The resistors and the always-on rvt devices carry the current that vctrl does
* not control, which sets the gain and the supply sensitivity. The rvt devices
* weaken most at the slow, hot corner, where the starved share then grows and
* holds the gain up. The share is 1.74 times the first cut's to go with the larger
* heads, which keeps the ring's S0 between -0.07 and 0 %/% at ss and ss_wire2x. A share 2.5 times the
* first cut's put the slowest band at ff above 3.0 GHz at the window's bottom.
Rhead head vdd {1.15k*res_scale} $ 4.6 kohm over M
Rfoot foot vss {1.15k*res_scale} $ 4.6 kohm over M
Nfh head vss vdd vdd pmos_rvt l=40n nfin=28 $ about a third of the fixed current at tt, M times 7
Nff foot vdd vss vss nmos_rvt l=40n nfin=28 $ about a third of the fixed current at tt, M times 7

* band capacitors
* The bands are about a tenth of the first cut, so every band reaches 4.5 GHz at the slow
* corner below 0.5 V, where K is still near 3 /V, and the fastest band stays below the
* divider at the fast corner. Each capacitor with its node's 0.15 fF wire load is binary
* weighted, because without the wire load bands 3 and 4 came out equal.
Nb0n out sel0 cap0 vss nmos_lvt l=20n nfin=8 $ on-resistance well below the stage delay, M times 2
Nb0p out sel0b cap0 vdd pmos_lvt l=20n nfin=8 $ pass the upper half of the swing
Cb0 cap0 vss {1.05f*cap_scale} $ with the node's 0.15 fF wire, M times the 0.3 fF of the ring at 150 and 120 fins
Nb1n out sel1 cap1 vss nmos_lvt l=20n nfin=8 $ twice bit 0's capacitor on the same switch
Nb1p out sel1b cap1 vdd pmos_lvt l=20n nfin=8 $ twice bit 0's capacitor on the same switch
Cb1 cap1 vss {2.25f*cap_scale} $ 2.4 fF with the wire
Nb2n out sel2 cap2 vss nmos_lvt l=20n nfin=16 $ twice bit 1
Nb2p out sel2b cap2 vdd pmos_lvt l=20n nfin=16 $ twice bit 1
Cb2 cap2 vss {4.65f*cap_scale} $ 4.8 fF with the wire

* wire loads
Cw_out out vss {0.15f*wire_scale}
Cw_head head vss {0.15f*wire_scale}
Cw_foot foot vss {0.15f*wire_scale}
Cw_cap0 cap0 vss {0.15f*wire_scale}
Cw_cap1 cap1 vss {0.15f*wire_scale}
Cw_cap2 cap2 vss {0.15f*wire_scale}
.ends
