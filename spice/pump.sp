* charge pump
.subckt pump up upb dn dnb hold ret icode0 icode1 icode2 iref vctrl vdd vss
* iref flows in from the bias block into the reference diode (15 uA at typical).
* A leg unit is 15 uA, 16 fins of nmos_lvt or 32 of pmos_lvt at 40 nm, twice the current of
* the filter at 1 kohm. The low current density keeps the sources saturated with 0.15 V
* across them.

* reference diode and sink legs
Nref iref iref vss vss nmos_lvt l=40n nfin=16 $ one unit, about 1 uA a fin
Nsink0 sink iref vss vss nmos_lvt l=40n nfin=16 $ always-on unit
Nsink1 sink vbn0 vss vss nmos_lvt l=40n nfin=16 $ icode0, one unit
Nsink2 sink vbn1 vss vss nmos_lvt l=40n nfin=32 $ icode1, two units
Nsink3 sink vbn2 vss vss nmos_lvt l=40n nfin=64 $ icode2, four units

* source legs, biased by the replica loop
* pmos_lvt rather than slvt, because off slvt legs leak 0.4 uA at 105 C.
Nsource0 source vbp vdd vdd pmos_lvt l=40n nfin=32 $ always-on unit
Nsource1 source vbp0 vdd vdd pmos_lvt l=40n nfin=32 $ icode0
Nsource2 source vbp1 vdd vdd pmos_lvt l=40n nfin=64 $ icode1
Nsource3 source vbp2 vdd vdd pmos_lvt l=40n nfin=128 $ icode2

* charge-return legs at a quarter of the pump current
Nreturn0 return vbp vdd vdd pmos_lvt l=40n nfin=8 $ quarter unit
Nreturn1 return vbp0 vdd vdd pmos_lvt l=40n nfin=8 $ quarter of icode0
Nreturn2 return vbp1 vdd vdd pmos_lvt l=40n nfin=16 $ quarter of icode1
Nreturn3 return vbp2 vdd vdd pmos_lvt l=40n nfin=32 $ quarter of icode2

* return balance sink, so the dump buffer carries no idle current
Nbalance0 dump iref vss vss nmos_lvt l=40n nfin=4 $ matches Nreturn0
Nbalance1 dump vbn0 vss vss nmos_lvt l=40n nfin=4 $ matches Nreturn1
Nbalance2 dump vbn1 vss vss nmos_lvt l=40n nfin=8 $ matches Nreturn2
Nbalance3 dump vbn2 vss vss nmos_lvt l=40n nfin=16 $ matches Nreturn3

* steering switches
Nup_out vctrl up_out_gate source vdd pmos_lvt l=20n nfin=32 $ 40 mV drop at icode 7 with vctrl at 0.5 V
Nup_dump dump up_dump_gate source vdd pmos_lvt l=20n nfin=32 $ matches Nup_out
Ndn_out vctrl dn_out_gate sink vss nmos_lvt l=20n nfin=24 $ 35 mV drop at icode 7 with vctrl at 0.2 V
Ndn_dump dump dn_dump_gate sink vss nmos_lvt l=20n nfin=24 $ matches Ndn_out
Nret_out vctrl ret_out_gate return vdd pmos_lvt l=20n nfin=8 $ quarter of the up switch
Nret_dump dump ret_dump_gate return vdd pmos_lvt l=20n nfin=8 $ matches Nret_out

* switch drivers
xhold_inv hold holdb vdd vss pump_inv
xup_out up holdb up_out_gate vdd vss pump_nand
xup_dump upb hold up_dump_gate vdd vss pump_nor
xdn_out dnb hold dn_out_gate vdd vss pump_nor
xdn_dump dn holdb dn_dump_gate vdd vss pump_nand
xret_out ret ret_out_gate vdd vss pump_inv
xret_dump ret_out_gate ret_dump_gate vdd vss pump_inv

* current register
xcode0 icode0 iref vbp vbn0 vbp0 vdd vss pump_leg_switch
xcode1 icode1 iref vbp vbn1 vbp1 vdd vss pump_leg_switch
xcode2 icode2 iref vbp vbn2 vbp2 vdd vss pump_leg_switch

* replica of one unit, whose midpoint the loop holds at vctrl
Nreplica_source replica_source vbp vdd vdd pmos_lvt l=40n nfin=32 $ one unit
Nreplica_up replica vss replica_source vdd pmos_lvt l=20n nfin=6 $ near the current density of Nup_out at icode 4
Nreplica_dn replica vdd replica_sink vss nmos_lvt l=20n nfin=4 $ near the current density of Ndn_out at icode 4
Nreplica_sink replica_sink iref vss vss nmos_lvt l=40n nfin=16 $ one unit
xreplica_amp replica vctrl vbp iref vdd vss pump_amplifier units=2 $ twice the gates on vbp, so twice the drive
Cvbp vbp vdd {2p*cap_scale} $ twice 1 pF with the amplifier, so the replica loop keeps its bandwidth

* dump buffer
* The buffer sources or sinks the whole pump current while up or dn is held.
xdump_amp vctrl dump dump iref vdd vss pump_amplifier units=20
Cdump dump vss {2p*cap_scale} $ twice 1 pF with the buffer's twenty units

* wire loads
Cw_sink sink vss 0.15f
Cw_source source vss 0.15f
Cw_return return vss 0.15f
Cw_dump dump vss 0.15f
Cw_vbp vbp vss 0.15f
Cw_vbn0 vbn0 vss 0.15f
Cw_vbn1 vbn1 vss 0.15f
Cw_vbn2 vbn2 vss 0.15f
Cw_vbp0 vbp0 vss 0.15f
Cw_vbp1 vbp1 vss 0.15f
Cw_vbp2 vbp2 vss 0.15f
Cw_holdb holdb vss 0.15f
Cw_up_out_gate up_out_gate vss 0.15f
Cw_up_dump_gate up_dump_gate vss 0.15f
Cw_dn_out_gate dn_out_gate vss 0.15f
Cw_dn_dump_gate dn_dump_gate vss 0.15f
Cw_ret_out_gate ret_out_gate vss 0.15f
Cw_ret_dump_gate ret_dump_gate vss 0.15f
Cw_replica replica vss 0.15f
Cw_replica_source replica_source vss 0.15f
Cw_replica_sink replica_sink vss 0.15f
Cw_vctrl vctrl vss 0.15f
.ends pump

* unity-gain amplifier, noninverting input on the diode side
.subckt pump_amplifier plus minus out vbn vdd vss units=2
Ntail tail vbn vss vss nmos_lvt l=40n nfin={8*units} $ tail current in 7.5 uA units
Nplus mirror plus tail vss nmos_slvt l=20n nfin={4*units} $ weak inversion, works down to 0.2 V common mode
Nminus out minus tail vss nmos_slvt l=20n nfin={4*units} $ matches Nplus
Nload_diode mirror mirror vdd vdd pmos_lvt l=40n nfin={8*units} $ same density as the source legs, so the mirror sits near vbp
Nload out mirror vdd vdd pmos_lvt l=40n nfin={8*units} $ matches Nload_diode
Cw_tail tail vss 0.15f
Cw_mirror mirror vss 0.15f
.ends pump_amplifier

* bias gate switch of one binary leg
.subckt pump_leg_switch code vbn vbp vbn_leg vbp_leg vdd vss
Ncode_inv codeb code vss vss nmos_lvt l=20n nfin=1 $ static control
Ncode_inv_p codeb code vdd vdd pmos_lvt l=20n nfin=1 $ static control
Npass_n vbn_leg code vbn vss nmos_lvt l=20n nfin=4 $ passes the sink bias, twice the first cut's with its legs, so its noise at the leg's gate scales with them
Noff_n vbn_leg codeb vss vss nmos_lvt l=20n nfin=1 $ turns the sink leg off
Npass_p vbp_leg codeb vbp vdd pmos_lvt l=20n nfin=4 $ passes the source bias, as Npass_n
Noff_p vbp_leg code vdd vdd pmos_lvt l=20n nfin=1 $ turns the source leg off
Cw_codeb codeb vss 0.15f
.ends pump_leg_switch

* switch driver gates
.subckt pump_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 $ drives one switch gate
Np y a vdd vdd pmos_lvt l=20n nfin=4 $ matches Nn
.ends pump_inv

.subckt pump_nand a b y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=8 $ stacked, twice the inverter
Nnb mid b vss vss nmos_lvt l=20n nfin=8 $ stacked
Npa y a vdd vdd pmos_lvt l=20n nfin=4 $ drives a 32-fin switch gate
Npb y b vdd vdd pmos_lvt l=20n nfin=4 $ parallel
Cw_mid mid vss 0.15f
.ends pump_nand

.subckt pump_nor a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=4 $ drives a switch gate
Nnb y b vss vss nmos_lvt l=20n nfin=4 $ parallel
Npa mid a vdd vdd pmos_lvt l=20n nfin=8 $ stacked, twice the inverter
Npb y b mid vdd pmos_lvt l=20n nfin=8 $ stacked
Cw_mid mid vss 0.15f
.ends pump_nor
