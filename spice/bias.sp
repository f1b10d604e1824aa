* pump reference current
.subckt bias en iref vdd vss
* iref is sourced into the pump's reference diode. It is a fixed share of vdd
* over a resistor of the filter's kind, so Icp R does not move with the passive
* spread. 15 uA at typical, twice the 7.5 uA of the filter at 1 kohm. Every device is twice and
* every resistor half that bias's, so the reference's noise current is no larger a share of the
* pump current.

* reference voltage, a quarter of vdd
Rupper vdd reference {75k*res_scale} $ half of 150 kohm, so its noise over Rset is no larger a share
Rlower reference vss {25k*res_scale} $ half of 50 kohm, as Rupper
Creference reference vss {100f*cap_scale} $ twice 50 fF with the halved divider, the same corner frequency

* set resistor and pass device
Rset set vss {11.35k*res_scale} $ half of 22.7 kohm, for 15 uA
Npass set gate vdd vdd pmos_rvt l=160n nfin=16 $ rvt and long, so the gate sits well inside the amplifier output range
Ccomp gate vdd {0.2p*cap_scale}

* error amplifier, tail mirrored from the pass device
Ntail tail gate vdd vdd pmos_rvt l=160n nfin=16 $ one unit of tail current
Nplus mirror set tail vdd pmos_lvt l=80n nfin=8 $ lvt lifts the tail, so the output can reach the pass gate
Nminus gate reference tail vdd pmos_lvt l=80n nfin=8 $ matches Nplus
Nload_diode mirror mirror vss vss nmos_lvt l=80n nfin=8 $ mirror near the pass gate, for low systematic offset
Nload gate mirror vss vss nmos_lvt l=80n nfin=8 $ matches Nload_diode

* output
Noutput iref gate vdd vdd pmos_rvt l=160n nfin=16 $ one unit to the pump

* enable
Noff_gate gate en vdd vdd pmos_lvt l=20n nfin=1 $ holds the mirror off

* Start-up conducts only while set is well below the reference, so it is off
* in operation and leaks into Rset at zero gate-source voltage.
Nstart gate reference start_source vss nmos_slvt l=20n nfin=2 $ subthreshold pull on the gate
Nstart_gate start_source en set vss nmos_lvt l=20n nfin=2 $ passes the start-up current into Rset

* wire loads
Cw_reference reference vss 0.15f
Cw_set set vss 0.15f
Cw_gate gate vss 0.15f
Cw_tail tail vss 0.15f
Cw_mirror mirror vss 0.15f
Cw_iref iref vss 0.15f
Cw_start_source start_source vss 0.15f
.ends bias
