* critical-path replica with tap and trim
.subckt replica clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 clear err vdd vss

* launch a toggle every cycle
xlaunch launch_b clk vss vdd launch vdd vss replica_flop
xlaunch_inv launch launch_b vdd vss replica_inv

* fixed stages
* They drive the next stage alone, so that at ss the shortest path with
* clock-to-q and setup fits in 198 ps, the 4.5 GHz period less the supply
* noise's stretch. The off trim loads on stages 3 to 10 add about 38 ps there.
xs1 launch s1 vdd vss replica_stage
xs2 s1 s2 vdd vss replica_stage
xs3 s2 s3 vdd vss replica_stage
xs4 s3 s4 vdd vss replica_stage
xs5 s4 s5 vdd vss replica_stage
xs6 s5 s6 vdd vss replica_stage
xs7 s6 s7 vdd vss replica_stage
xs8 s7 s8 vdd vss replica_stage
xs9 s8 s9 vdd vss replica_stage
xs10 s9 s10 vdd vss replica_stage
xs11 s10 s11 vdd vss replica_stage
xs12 s11 s12 vdd vss replica_stage

* tapped stages
* Fan-out three, so that a tap step and the taps' range at ff reach 1.05 x 333
* ps. Odd stages carry two loads, tap nodes one load and their tap driver, and
* the last node two loads in place of a next stage.
xs13 s12 s13 vdd vss replica_stage
xload13a s13 vdd vss replica_load
xload13b s13 vdd vss replica_load
xs14 s13 s14 vdd vss replica_stage
xload14 s14 vdd vss replica_load
xs15 s14 s15 vdd vss replica_stage
xload15a s15 vdd vss replica_load
xload15b s15 vdd vss replica_load
xs16 s15 s16 vdd vss replica_stage
xload16 s16 vdd vss replica_load
xs17 s16 s17 vdd vss replica_stage
xload17a s17 vdd vss replica_load
xload17b s17 vdd vss replica_load
xs18 s17 s18 vdd vss replica_stage
xload18 s18 vdd vss replica_load
xs19 s18 s19 vdd vss replica_stage
xload19a s19 vdd vss replica_load
xload19b s19 vdd vss replica_load
xs20 s19 s20 vdd vss replica_stage
xload20 s20 vdd vss replica_load
xs21 s20 s21 vdd vss replica_stage
xload21a s21 vdd vss replica_load
xload21b s21 vdd vss replica_load
xs22 s21 s22 vdd vss replica_stage
xload22 s22 vdd vss replica_load
xs23 s22 s23 vdd vss replica_stage
xload23a s23 vdd vss replica_load
xload23b s23 vdd vss replica_load
xs24 s23 s24 vdd vss replica_stage
xload24 s24 vdd vss replica_load
xs25 s24 s25 vdd vss replica_stage
xload25a s25 vdd vss replica_load
xload25b s25 vdd vss replica_load
xs26 s25 s26 vdd vss replica_stage
xload26 s26 vdd vss replica_load
xs27 s26 s27 vdd vss replica_stage
xload27a s27 vdd vss replica_load
xload27b s27 vdd vss replica_load
xs28 s27 s28 vdd vss replica_stage
xload28 s28 vdd vss replica_load
xs29 s28 s29 vdd vss replica_stage
xload29a s29 vdd vss replica_load
xload29b s29 vdd vss replica_load
xs30 s29 s30 vdd vss replica_stage
xload30 s30 vdd vss replica_load
xs31 s30 s31 vdd vss replica_stage
xload31a s31 vdd vss replica_load
xload31b s31 vdd vss replica_load
xs32 s31 s32 vdd vss replica_stage
xload32 s32 vdd vss replica_load
xs33 s32 s33 vdd vss replica_stage
xload33a s33 vdd vss replica_load
xload33b s33 vdd vss replica_load
xs34 s33 s34 vdd vss replica_stage
xload34 s34 vdd vss replica_load
xs35 s34 s35 vdd vss replica_stage
xload35a s35 vdd vss replica_load
xload35b s35 vdd vss replica_load
xs36 s35 s36 vdd vss replica_stage
xload36 s36 vdd vss replica_load
xs37 s36 s37 vdd vss replica_stage
xload37a s37 vdd vss replica_load
xload37b s37 vdd vss replica_load
xs38 s37 s38 vdd vss replica_stage
xload38 s38 vdd vss replica_load
xs39 s38 s39 vdd vss replica_stage
xload39a s39 vdd vss replica_load
xload39b s39 vdd vss replica_load
xs40 s39 s40 vdd vss replica_stage
xload40 s40 vdd vss replica_load
xs41 s40 s41 vdd vss replica_stage
xload41a s41 vdd vss replica_load
xload41b s41 vdd vss replica_load
xs42 s41 s42 vdd vss replica_stage
xload42a s42 vdd vss replica_load
xload42b s42 vdd vss replica_load

* drive the tapped node from one tap
xtap0 s12 enable0 enable_b0 tapped vdd vss replica_tap
xtap1 s14 enable1 enable_b1 tapped vdd vss replica_tap
xtap2 s16 enable2 enable_b2 tapped vdd vss replica_tap
xtap3 s18 enable3 enable_b3 tapped vdd vss replica_tap
xtap4 s20 enable4 enable_b4 tapped vdd vss replica_tap
xtap5 s22 enable5 enable_b5 tapped vdd vss replica_tap
xtap6 s24 enable6 enable_b6 tapped vdd vss replica_tap
xtap7 s26 enable7 enable_b7 tapped vdd vss replica_tap
xtap8 s28 enable8 enable_b8 tapped vdd vss replica_tap
xtap9 s30 enable9 enable_b9 tapped vdd vss replica_tap
xtap10 s32 enable10 enable_b10 tapped vdd vss replica_tap
xtap11 s34 enable11 enable_b11 tapped vdd vss replica_tap
xtap12 s36 enable12 enable_b12 tapped vdd vss replica_tap
xtap13 s38 enable13 enable_b13 tapped vdd vss replica_tap
xtap14 s40 enable14 enable_b14 tapped vdd vss replica_tap
xtap15 s42 enable15 enable_b15 tapped vdd vss replica_tap

* decode the tap
xtap_inv0 tap0 tap_b0 vdd vss replica_inv fins=1
xtap_inv1 tap1 tap_b1 vdd vss replica_inv fins=1
xtap_inv2 tap2 tap_b2 vdd vss replica_inv fins=1
xtap_inv3 tap3 tap_b3 vdd vss replica_inv fins=1
xlow0 tap0 tap1 low0 vdd vss replica_nor
xlow1 tap_b0 tap1 low1 vdd vss replica_nor
xlow2 tap0 tap_b1 low2 vdd vss replica_nor
xlow3 tap_b0 tap_b1 low3 vdd vss replica_nor
xhigh0 tap2 tap3 high0 vdd vss replica_nor
xhigh1 tap_b2 tap3 high1 vdd vss replica_nor
xhigh2 tap2 tap_b3 high2 vdd vss replica_nor
xhigh3 tap_b2 tap_b3 high3 vdd vss replica_nor
xenable_b0 low0 high0 enable_b0 vdd vss replica_nand
xenable0 enable_b0 enable0 vdd vss replica_inv fins=1
xenable_b1 low1 high0 enable_b1 vdd vss replica_nand
xenable1 enable_b1 enable1 vdd vss replica_inv fins=1
xenable_b2 low2 high0 enable_b2 vdd vss replica_nand
xenable2 enable_b2 enable2 vdd vss replica_inv fins=1
xenable_b3 low3 high0 enable_b3 vdd vss replica_nand
xenable3 enable_b3 enable3 vdd vss replica_inv fins=1
xenable_b4 low0 high1 enable_b4 vdd vss replica_nand
xenable4 enable_b4 enable4 vdd vss replica_inv fins=1
xenable_b5 low1 high1 enable_b5 vdd vss replica_nand
xenable5 enable_b5 enable5 vdd vss replica_inv fins=1
xenable_b6 low2 high1 enable_b6 vdd vss replica_nand
xenable6 enable_b6 enable6 vdd vss replica_inv fins=1
xenable_b7 low3 high1 enable_b7 vdd vss replica_nand
xenable7 enable_b7 enable7 vdd vss replica_inv fins=1
xenable_b8 low0 high2 enable_b8 vdd vss replica_nand
xenable8 enable_b8 enable8 vdd vss replica_inv fins=1
xenable_b9 low1 high2 enable_b9 vdd vss replica_nand
xenable9 enable_b9 enable9 vdd vss replica_inv fins=1
xenable_b10 low2 high2 enable_b10 vdd vss replica_nand
xenable10 enable_b10 enable10 vdd vss replica_inv fins=1
xenable_b11 low3 high2 enable_b11 vdd vss replica_nand
xenable11 enable_b11 enable11 vdd vss replica_inv fins=1
xenable_b12 low0 high3 enable_b12 vdd vss replica_nand
xenable12 enable_b12 enable12 vdd vss replica_inv fins=1
xenable_b13 low1 high3 enable_b13 vdd vss replica_nand
xenable13 enable_b13 enable13 vdd vss replica_inv fins=1
xenable_b14 low2 high3 enable_b14 vdd vss replica_nand
xenable14 enable_b14 enable14 vdd vss replica_inv fins=1
xenable_b15 low3 high3 enable_b15 vdd vss replica_nand
xenable15 enable_b15 enable15 vdd vss replica_inv fins=1

* buffer the trim bits
xtrim_inv0 trim0 trim_b0 vdd vss replica_inv fins=1
xtrim_buf0 trim_b0 trim_on0 vdd vss replica_inv fins=1
xtrim_inv1 trim1 trim_b1 vdd vss replica_inv fins=1
xtrim_buf1 trim_b1 trim_on1 vdd vss replica_inv fins=1
xtrim_inv2 trim2 trim_b2 vdd vss replica_inv fins=1
xtrim_buf2 trim_b2 trim_on2 vdd vss replica_inv fins=1
xtrim_inv3 trim3 trim_b3 vdd vss replica_inv fins=1
xtrim_buf3 trim_b3 trim_on3 vdd vss replica_inv fins=1
xtrim_inv4 trim4 trim_b4 vdd vss replica_inv fins=1
xtrim_buf4 trim_b4 trim_on4 vdd vss replica_inv fins=1
xtrim_inv5 trim5 trim_b5 vdd vss replica_inv fins=1
xtrim_buf5 trim_b5 trim_on5 vdd vss replica_inv fins=1

* trim loads on eight fixed stages
* The unit is three slvt fins. Two left the span at ff 2 ps short of a tap
* step plus 15 ps, and each fin added to the unit costs about 13.5 ps of the
* shortest path at ss while the loads are off.
xtrim5_s3 s3 trim_on5 vdd vss replica_varactor fins=12
xtrim5_s4 s4 trim_on5 vdd vss replica_varactor fins=12
xtrim5_s5 s5 trim_on5 vdd vss replica_varactor fins=12
xtrim5_s6 s6 trim_on5 vdd vss replica_varactor fins=12
xtrim5_s7 s7 trim_on5 vdd vss replica_varactor fins=12
xtrim5_s8 s8 trim_on5 vdd vss replica_varactor fins=12
xtrim5_s9 s9 trim_on5 vdd vss replica_varactor fins=12
xtrim5_s10 s10 trim_on5 vdd vss replica_varactor fins=12
xtrim4_s3 s3 trim_on4 vdd vss replica_varactor fins=6
xtrim4_s4 s4 trim_on4 vdd vss replica_varactor fins=6
xtrim4_s5 s5 trim_on4 vdd vss replica_varactor fins=6
xtrim4_s6 s6 trim_on4 vdd vss replica_varactor fins=6
xtrim4_s7 s7 trim_on4 vdd vss replica_varactor fins=6
xtrim4_s8 s8 trim_on4 vdd vss replica_varactor fins=6
xtrim4_s9 s9 trim_on4 vdd vss replica_varactor fins=6
xtrim4_s10 s10 trim_on4 vdd vss replica_varactor fins=6
xtrim3_s3 s3 trim_on3 vdd vss replica_varactor fins=3
xtrim3_s4 s4 trim_on3 vdd vss replica_varactor fins=3
xtrim3_s5 s5 trim_on3 vdd vss replica_varactor fins=3
xtrim3_s6 s6 trim_on3 vdd vss replica_varactor fins=3
xtrim3_s7 s7 trim_on3 vdd vss replica_varactor fins=3
xtrim3_s8 s8 trim_on3 vdd vss replica_varactor fins=3
xtrim3_s9 s9 trim_on3 vdd vss replica_varactor fins=3
xtrim3_s10 s10 trim_on3 vdd vss replica_varactor fins=3

* Bits 0 to 2 sit on five even nodes and two odd ones. At ss a unit on an
* even node adds about 0.94 ps to the rising launch that times the trim step,
* and one on an odd node about 0.6 ps. With four even and three odd, as bit 3
* has, the carry from 7 to 8 was 1.02 ps.
xtrim2_s4 s4 trim_on2 vdd vss replica_varactor fins=3
xtrim2_s5 s5 trim_on2 vdd vss replica_varactor fins=3
xtrim2_s8 s8 trim_on2 vdd vss replica_varactor fins=3
xtrim2_s10 s10 trim_on2 vdd vss replica_varactor fins=3
xtrim1_s7 s7 trim_on1 vdd vss replica_varactor fins=3
xtrim1_s8 s8 trim_on1 vdd vss replica_varactor fins=3
xtrim0_s6 s6 trim_on0 vdd vss replica_varactor fins=3

* capture and compare
xcapture tapped clk vss vdd capture vdd vss replica_flop
xcapture_inv capture capture_b vdd vss replica_inv
xmiss launch capture launch_b capture_b miss_b vdd vss replica_oai22

* hold a miss until clear
xsticky miss_b err_b sticky vdd vss replica_nand
xerror sticky clk clear clear_b err vdd vss replica_flop
xerror_inv err err_b vdd vss replica_inv fins=1
xclear_inv clear clear_b vdd vss replica_inv fins=1

Cw_launch_b launch_b vss 0.15f
Cw_tapped tapped vss 0.15f
Cw_tap_b0 tap_b0 vss 0.15f
Cw_tap_b1 tap_b1 vss 0.15f
Cw_tap_b2 tap_b2 vss 0.15f
Cw_tap_b3 tap_b3 vss 0.15f
Cw_low0 low0 vss 0.15f
Cw_low1 low1 vss 0.15f
Cw_low2 low2 vss 0.15f
Cw_low3 low3 vss 0.15f
Cw_high0 high0 vss 0.15f
Cw_high1 high1 vss 0.15f
Cw_high2 high2 vss 0.15f
Cw_high3 high3 vss 0.15f
Cw_enable_b0 enable_b0 vss 0.15f
Cw_enable_b1 enable_b1 vss 0.15f
Cw_enable_b2 enable_b2 vss 0.15f
Cw_enable_b3 enable_b3 vss 0.15f
Cw_enable_b4 enable_b4 vss 0.15f
Cw_enable_b5 enable_b5 vss 0.15f
Cw_enable_b6 enable_b6 vss 0.15f
Cw_enable_b7 enable_b7 vss 0.15f
Cw_enable_b8 enable_b8 vss 0.15f
Cw_enable_b9 enable_b9 vss 0.15f
Cw_enable_b10 enable_b10 vss 0.15f
Cw_enable_b11 enable_b11 vss 0.15f
Cw_enable_b12 enable_b12 vss 0.15f
Cw_enable_b13 enable_b13 vss 0.15f
Cw_enable_b14 enable_b14 vss 0.15f
Cw_enable_b15 enable_b15 vss 0.15f
Cw_enable0 enable0 vss 0.15f
Cw_enable1 enable1 vss 0.15f
Cw_enable2 enable2 vss 0.15f
Cw_enable3 enable3 vss 0.15f
Cw_enable4 enable4 vss 0.15f
Cw_enable5 enable5 vss 0.15f
Cw_enable6 enable6 vss 0.15f
Cw_enable7 enable7 vss 0.15f
Cw_enable8 enable8 vss 0.15f
Cw_enable9 enable9 vss 0.15f
Cw_enable10 enable10 vss 0.15f
Cw_enable11 enable11 vss 0.15f
Cw_enable12 enable12 vss 0.15f
Cw_enable13 enable13 vss 0.15f
Cw_enable14 enable14 vss 0.15f
Cw_enable15 enable15 vss 0.15f
Cw_trim_b0 trim_b0 vss 0.15f
Cw_trim_b1 trim_b1 vss 0.15f
Cw_trim_b2 trim_b2 vss 0.15f
Cw_trim_b3 trim_b3 vss 0.15f
Cw_trim_b4 trim_b4 vss 0.15f
Cw_trim_b5 trim_b5 vss 0.15f
Cw_trim_on0 trim_on0 vss 0.15f
Cw_trim_on1 trim_on1 vss 0.15f
Cw_trim_on2 trim_on2 vss 0.15f
Cw_trim_on3 trim_on3 vss 0.15f
Cw_trim_on4 trim_on4 vss 0.15f
Cw_trim_on5 trim_on5 vss 0.15f
Cw_capture capture vss 0.15f
Cw_capture_b capture_b vss 0.15f
Cw_miss_b miss_b vss 0.15f
Cw_sticky sticky vss 0.15f
Cw_err_b err_b vss 0.15f
Cw_clear_b clear_b vss 0.15f
.ends replica

* path stage, a NAND2 with its other input high
* At a fan-out of three it is a typical step of a core's critical path, and its
* stacked pull-down weighs the nmos as the core's logic does. The fixed stages
* run at fan-out one and carry the trim loads instead.
.subckt replica_stage a y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ rises about as fast as the stack falls
Npb y vdd vdd vdd pmos_lvt l=20n nfin=2 $ other input, held off
Nna y a stack vss nmos_lvt l=20n nfin=3 $ stacked, so one fin more than the pmos
Nnb stack vdd vss vss nmos_lvt l=20n nfin=3 $ other input, held on
Cw_y y vss 0.15f
Cw_stack stack vss 0.15f
.ends replica_stage

* fan-out load, the input of a path NAND2 as one gate pair
* Its output switches, so the load carries the gate's Miller charge.
.subckt replica_load a vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ as the path NAND2 input
Nn y a vss vss nmos_lvt l=20n nfin=3 $ as the path NAND2 input
Cw_y y vss 0.15f
.ends replica_load

* tap driver onto the shared tapped node
* The enable devices sit at the output, so an idle driver adds only their drains.
.subckt replica_tap a enable enable_b y vdd vss
Npa top a vdd vdd pmos_lvt l=20n nfin=2 $ same input as a NAND2 of the path
Npe y enable_b top vdd pmos_lvt l=20n nfin=2 $ series with the data device
Nne y enable bottom vss nmos_lvt l=20n nfin=3 $ series with the data device
Nna bottom a vss vss nmos_lvt l=20n nfin=3 $ same input as a NAND2 of the path
Cw_top top vss 0.15f
Cw_bottom bottom vss 0.15f
.ends replica_tap

* switched gate load of the trim
* With on high the gate forms a channel while the node is low, and with on low
* only the overlap remains. An slvt pmos alone gives about 1.2 times the span of
* an lvt nmos and pmos pair for the same off load, at ss and at ff.
.subckt replica_varactor node on vdd vss fins=3
Np on node on vdd pmos_slvt l=20n nfin={fins} $ three fins a trim unit
.ends replica_varactor

* static flop, cleared to q low by clear
* It captures d as clk rises. The master clears to a stored low, so q stays
* low when clear is released while clk is high.
.subckt replica_flop d clk clear clear_b q vdd vss

* invert the clock
* The gates take clk straight from the spine and clock_b from one local stage,
* which saves a stage of clock-to-q. The master stays open for that one stage
* after clk rises, which the path's shortest delay covers many times over.
Nc1p clock_b clk vdd vdd pmos_lvt l=20n nfin=2 $ clocks four gates
Nc1n clock_b clk vss vss nmos_lvt l=20n nfin=2 $ clocks four gates

* pass d while clk is low
Nm1n d clock_b master vss nmos_lvt l=20n nfin=1 $ minimum
Nm1p d clk master vdd pmos_lvt l=20n nfin=1 $ minimum

* invert with clear forcing the stored low
Nm2a master_b master vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nm2b master_b clear_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nm2c master_b master master_n vss nmos_lvt l=20n nfin=1 $ minimum
Nm2d master_n clear_b vss vss nmos_lvt l=20n nfin=1 $ minimum

* hold master while clk is high
Nm3a master_p master_b vdd vdd pmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Nm3b master clock_b master_p vdd pmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Nm3c master clk master_k vss nmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Nm3d master_k master_b vss vss nmos_rvt l=20n nfin=1 $ clocked feedback, low leakage

* pass master_b while clk is high
Ns1n master_b clk slave vss nmos_lvt l=20n nfin=1 $ minimum
Ns1p master_b clock_b slave vdd pmos_lvt l=20n nfin=1 $ minimum

* drive q, held low by clear
Ns2a q_p slave vdd vdd pmos_lvt l=20n nfin=3 $ series pair drives the first path stage
Ns2b q clear q_p vdd pmos_lvt l=20n nfin=3 $ series pair drives the first path stage
Ns2c q slave vss vss nmos_lvt l=20n nfin=2 $ drives the first path stage
Ns2d q clear vss vss nmos_lvt l=20n nfin=1 $ minimum

* hold slave while clk is low
Ns3a slave_p q vdd vdd pmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Ns3b slave clk slave_p vdd pmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Ns3c slave clock_b slave_k vss nmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Ns3d slave_k q vss vss nmos_rvt l=20n nfin=1 $ clocked feedback, low leakage

Cw_clock_b clock_b vss 0.15f
Cw_clock clk vss 0.15f
Cw_master master vss 0.15f
Cw_master_b master_b vss 0.15f
Cw_master_n master_n vss 0.15f
Cw_master_p master_p vss 0.15f
Cw_master_k master_k vss 0.15f
Cw_slave slave vss 0.15f
Cw_slave_p slave_p vss 0.15f
Cw_slave_k slave_k vss 0.15f
Cw_q_p q_p vss 0.15f
Cw_q q vss 0.15f
.ends replica_flop

* gates
.subckt replica_inv a y vdd vss fins=2
Np y a vdd vdd pmos_lvt l=20n nfin={fins} $ feeds a flop within a cycle
Nn y a vss vss nmos_lvt l=20n nfin={fins} $ feeds a flop within a cycle
.ends replica_inv

.subckt replica_nand a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Npb y b vdd vdd pmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Nna y a stack vss nmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Nnb stack b vss vss nmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Cw_stack stack vss 0.15f
.ends replica_nand

.subckt replica_nor a b y vdd vss
Npa stack a vdd vdd pmos_lvt l=20n nfin=1 $ static decode
Npb y b stack vdd pmos_lvt l=20n nfin=1 $ static decode
Nna y a vss vss nmos_lvt l=20n nfin=1 $ static decode
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ static decode
Cw_stack stack vss 0.15f
.ends replica_nor

* not ((a or b) and (c or d))
.subckt replica_oai22 a b c d y vdd vss
Npa upper_ab a vdd vdd pmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Npb y b upper_ab vdd pmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Npc upper_cd c vdd vdd pmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Npd y d upper_cd vdd pmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Nna y a lower vss nmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Nnb y b lower vss nmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Nnc lower c vss vss nmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Nnd lower d vss vss nmos_lvt l=20n nfin=1 $ feeds a flop within a cycle
Cw_upper_ab upper_ab vss 0.15f
Cw_upper_cd upper_cd vss 0.15f
Cw_lower lower vss 0.15f
.ends replica_oai22
