* loop filter
.subckt filter vctrl precharge vdd vss

* zero and shunt capacitor
Rzero vctrl top {1k*res_scale}
C1 top vss {140p*cap_scale}
C2 vctrl vss {0.2p*cap_scale}

* precharge divider, powered only while precharge is high
Nheader divider_top prechargeb vdd vdd pmos_lvt l=20n nfin=40 $ 0.55 mA with about 20 mV drop
Rupper divider_top vmid {600*res_scale}
Rlower vmid divider_bottom {600*res_scale}
Cmid vmid vss {2p*cap_scale}
Nfooter divider_bottom precharge vss vss nmos_lvt l=20n nfin=30 $ same drop as Nheader

* keeper, so vmid stays near the window while the switch is open
Rkeep_upper vdd vmid {1meg*res_scale}
Rkeep_lower vmid vss {1meg*res_scale}

* precharge switch
Nswitch_n top precharge vmid vss nmos_lvt l=20n nfin=20 $ 0.5 kohm with the p side at ss, gate below both terminals when open
Nswitch_p top prechargeb vmid vdd pmos_lvt l=20n nfin=30 $ lvt, because slvt leaks 0.8 nA at ss when open
Ninv_n prechargeb precharge vss vss nmos_lvt l=20n nfin=4 $ drives 70 fins of gate
Ninv_p prechargeb precharge vdd vdd pmos_lvt l=20n nfin=4 $ matches Ninv_n

* wire loads
Cw_top top vss 0.15f
Cw_vmid vmid vss 0.15f
Cw_divider_top divider_top vss 0.15f
Cw_divider_bottom divider_bottom vss 0.15f
Cw_prechargeb prechargeb vss 0.15f
.ends filter
