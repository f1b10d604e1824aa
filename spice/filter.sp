* loop filter
.subckt filter vctrl precharge vdd vss

* zero and shunt capacitor
* Half the impedance level of 1 kohm, 140 pF and 0.2 pF, with twice the pump current, for half
* the resistor's noise power at the same loop response.
Rzero vctrl top {500*res_scale}
C1 top vss {280p*cap_scale}
C2 vctrl vss {0.4p*cap_scale}

* precharge divider, powered only while precharge is high
Nheader divider_top prechargeb vdd vdd pmos_lvt l=20n nfin=80 $ 1.1 mA with about 20 mV drop
Rupper divider_top vmid {300*res_scale}
Rlower vmid divider_bottom {300*res_scale}
Cmid vmid vss {4p*cap_scale}
Nfooter divider_bottom precharge vss vss nmos_lvt l=20n nfin=60 $ same drop as Nheader

* keeper, so vmid stays near the window while the switch is open
Rkeep_upper vdd vmid {1meg*res_scale}
Rkeep_lower vmid vss {1meg*res_scale}

* precharge switch
Nswitch_n top precharge vmid vss nmos_lvt l=20n nfin=40 $ 0.25 kohm with the p side at ss, gate below both terminals when open
Nswitch_p top prechargeb vmid vdd pmos_lvt l=20n nfin=60 $ lvt, because slvt leaks 0.8 nA at ss when open
Ninv_n prechargeb precharge vss vss nmos_lvt l=20n nfin=8 $ drives 140 fins of gate
Ninv_p prechargeb precharge vdd vdd pmos_lvt l=20n nfin=8 $ matches Ninv_n

* wire loads
Cw_top top vss 0.15f
Cw_vmid vmid vss 0.15f
Cw_divider_top divider_top vss 0.15f
Cw_divider_bottom divider_bottom vss 0.15f
Cw_prechargeb prechargeb vss 0.15f
.ends filter
