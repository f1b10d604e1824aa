* analog top level
.subckt pll ref_in out fb en precharge hold arm icode0 icode1 icode2 band0 band1 band2 n0 n1 n2 n3 n4 rst
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ phase0 phase1 slew mod_hold sel0 sel1 force_pll vdd vss

* reference path
xref ref_in ref vdd vss ref_buffer
xpfd ref fb up upb dn dnb vdd vss pfd
xguard up dn ref arm guard_hold ret vdd vss ref_guard

* pump hold, the controller's or the guard's
* The controller's hold must reach the pump while the guard is idle. The guard's hold is the timed
* input, so its devices sit next to the output and its load is lighter than the pump's 32 fins of
* hold gates that it drove alone.
Nor_guard_n hold_nor guard_hold vss vss nmos_lvt l=20n nfin=4 $ timed falling edge, into the inverter's 16 fins
Nor_hold_n hold_nor hold vss vss nmos_lvt l=20n nfin=2 $ controller's hold is static for many cycles, twice minimum with the gate it belongs to
Nor_hold_p hold_stack hold vdd vdd pmos_lvt l=20n nfin=8 $ stacked pull-up, doubled for the release edge
Nor_guard_p hold_nor guard_hold hold_stack vdd pmos_lvt l=20n nfin=8 $ stacked pull-up, at the output for the guard's release
Nhold_n pump_hold hold_nor vss vss nmos_lvt l=20n nfin=8 $ releases the pump's 32 fins of hold gates
Nhold_p pump_hold hold_nor vdd vdd pmos_lvt l=20n nfin=8 $ asserts hold into the pump's 32 fins of gates

* charge pump and loop filter
xbias en iref vdd vss bias
xpump up upb dn dnb pump_hold ret icode0 icode1 icode2 iref vctrl vdd vss pump
xfilter vctrl precharge vdd vss filter
xmod vctrl code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ phase0 phase1 slew mod_hold vdd vss modulator

* oscillator and divider
xvbias vctrl vbn vbp vdd vss vco_bias
xring vbn vbp band0 band1 band2 vco vdd vss ring
xdiv vco n0 n1 n2 n3 n4 rst fb vdd vss divider

* output
xswitch ref vco sel0 sel1 force_pll rst out vdd vss clock_switch

* wire loads
Cw_ref ref vss 0.15f
Cw_up up vss 0.15f
Cw_upb upb vss 0.15f
Cw_dn dn vss 0.15f
Cw_dnb dnb vss 0.15f
Cw_guard_hold guard_hold vss 0.15f
Cw_hold_nor hold_nor vss 0.15f
Cw_hold_stack hold_stack vss 0.15f
Cw_pump_hold pump_hold vss 0.15f
Cw_ret ret vss 0.15f
Cw_iref iref vss 0.15f
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vco vco vss {0.15f*wire_scale}
.ends pll
