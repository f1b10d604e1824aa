* glitch-free clock switch
.subckt clock_switch ref vco sel0 sel1 force_pll rst out vdd vss

* decode the selection
* sel 01 picks ref, sel 10 or force_pll picks vco, anything else parks low
xsel1_inv sel1 sel1_b vdd vss clock_switch_inv
xvco_pick sel0 sel1_b vco_pick vdd vss clock_switch_nor
xvco_want force_pll vco_pick vco_want_b vdd vss clock_switch_nor
xref_free sel1 force_pll ref_free vdd vss clock_switch_nor
xref_want sel0 ref_free ref_want_b vdd vss clock_switch_nand
xrst_inv rst rst_b vdd vss clock_switch_inv

* clear the ref side on force_pll or park
* Both come only once the reference has stopped, and a reference stopped high
* can no longer clock its own side off, so the output would stay high.
xpark sel0 sel1 park vdd vss clock_switch_nor
xref_clear_b rst force_pll park ref_clear_b vdd vss clock_switch_nor3
xref_clear ref_clear_b ref_clear vdd vss clock_switch_inv

* enable the ref side only while the vco side is stopped
xref_request ref_want_b vco_enable ref_request vdd vss clock_switch_nor
xref_clock_inv ref ref_b vdd vss clock_switch_inv
xref_first ref_request ref ref_b ref_clear ref_clear_b ref_sync vdd vss clock_switch_flop
xref_second ref_sync ref_b ref ref_clear ref_clear_b ref_enable vdd vss clock_switch_flop

* enable the vco side only while the ref side is stopped
xvco_request vco_want_b ref_enable vco_request vdd vss clock_switch_nor
xvco_clock_inv vco vco_b vdd vss clock_switch_inv
xvco_first vco_request vco vco_b rst rst_b vco_sync vdd vss clock_switch_flop
xvco_second vco_sync vco_b vco rst rst_b vco_enable vdd vss clock_switch_flop

* gate and merge the clocks
xref_gate ref ref_enable ref_gated_b vdd vss clock_switch_nand
xvco_gate vco vco_enable vco_gated_b vdd vss clock_switch_nand
Nout1 out ref_gated_b vdd vdd pmos_lvt l=20n nfin=3 $ drives the spine input
Nout2 out vco_gated_b vdd vdd pmos_lvt l=20n nfin=3 $ drives the spine input
Nout3 out ref_gated_b out_n vss nmos_lvt l=20n nfin=4 $ stacked, so one fin more
Nout4 out_n vco_gated_b vss vss nmos_lvt l=20n nfin=4 $ stacked, so one fin more

Cw_sel1_b sel1_b vss 0.15f
Cw_vco_pick vco_pick vss 0.15f
Cw_vco_want_b vco_want_b vss 0.15f
Cw_ref_free ref_free vss 0.15f
Cw_ref_want_b ref_want_b vss 0.15f
Cw_rst_b rst_b vss 0.15f
Cw_park park vss 0.15f
Cw_ref_clear_b ref_clear_b vss 0.15f
Cw_ref_clear ref_clear vss 0.15f
Cw_ref_request ref_request vss 0.15f
Cw_ref_b ref_b vss 0.15f
Cw_ref_sync ref_sync vss 0.15f
Cw_ref_enable ref_enable vss 0.15f
Cw_vco_request vco_request vss 0.15f
Cw_vco_b vco_b vss 0.15f
Cw_vco_sync vco_sync vss 0.15f
Cw_vco_enable vco_enable vss 0.15f
Cw_ref_gated_b ref_gated_b vss 0.15f
Cw_vco_gated_b vco_gated_b vss 0.15f
Cw_out_n out_n vss 0.15f
Cw_out out vss 0.15f
.ends clock_switch

* static flop, cleared to q low by clear
* It captures d as clock rises. Swap clock and clock_b for the falling edge.
* The master clears to a stored low, so q stays low when clear is released
* while clock is high.
.subckt clock_switch_flop d clock clock_b clear clear_b q vdd vss

* pass d while clock is low
Nm1n d clock_b master vss nmos_lvt l=20n nfin=1 $ minimum
Nm1p d clock master vdd pmos_lvt l=20n nfin=1 $ minimum

* invert with clear forcing the stored low
Nm2a master_b master vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nm2b master_b clear_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nm2c master_b master master_n vss nmos_lvt l=20n nfin=1 $ minimum
Nm2d master_n clear_b vss vss nmos_lvt l=20n nfin=1 $ minimum

* hold master while clock is high
Nm3a master_p master_b vdd vdd pmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Nm3b master clock_b master_p vdd pmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Nm3c master clock master_k vss nmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Nm3d master_k master_b vss vss nmos_rvt l=20n nfin=1 $ clocked feedback, low leakage

* pass master_b while clock is high
Ns1n master_b clock slave vss nmos_lvt l=20n nfin=1 $ minimum
Ns1p master_b clock_b slave vdd pmos_lvt l=20n nfin=1 $ minimum

* drive q, held low by clear
Ns2a q_p slave vdd vdd pmos_lvt l=20n nfin=2 $ series pair drives the gating logic
Ns2b q clear q_p vdd pmos_lvt l=20n nfin=2 $ series pair drives the gating logic
Ns2c q slave vss vss nmos_lvt l=20n nfin=1 $ minimum
Ns2d q clear vss vss nmos_lvt l=20n nfin=1 $ minimum

* hold slave while clock is low
Ns3a slave_p q vdd vdd pmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Ns3b slave clock slave_p vdd pmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Ns3c slave clock_b slave_k vss nmos_rvt l=20n nfin=1 $ clocked feedback, low leakage
Ns3d slave_k q vss vss nmos_rvt l=20n nfin=1 $ clocked feedback, low leakage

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
.ends clock_switch_flop

* gates
.subckt clock_switch_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ also clocks two flops at up to 4.5 GHz
Nn y a vss vss nmos_lvt l=20n nfin=2 $ also clocks two flops at up to 4.5 GHz
.ends clock_switch_inv

.subckt clock_switch_nand a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ clock path
Npb y b vdd vdd pmos_lvt l=20n nfin=2 $ clock path
Nna y a stack vss nmos_lvt l=20n nfin=2 $ clock path
Nnb stack b vss vss nmos_lvt l=20n nfin=2 $ clock path
Cw_stack stack vss 0.15f
.ends clock_switch_nand

.subckt clock_switch_nor a b y vdd vss
Npa stack a vdd vdd pmos_lvt l=20n nfin=1 $ static select path
Npb y b stack vdd pmos_lvt l=20n nfin=1 $ static select path
Nna y a vss vss nmos_lvt l=20n nfin=1 $ static select path
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ static select path
Cw_stack stack vss 0.15f
.ends clock_switch_nor

.subckt clock_switch_nor3 a b c y vdd vss
Npa stack_a a vdd vdd pmos_lvt l=20n nfin=1 $ static clear path
Npb stack_b b stack_a vdd pmos_lvt l=20n nfin=1 $ static clear path
Npc y c stack_b vdd pmos_lvt l=20n nfin=1 $ static clear path
Nna y a vss vss nmos_lvt l=20n nfin=1 $ static clear path
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ static clear path
Nnc y c vss vss nmos_lvt l=20n nfin=1 $ static clear path
Cw_stack_a stack_a vss 0.15f
Cw_stack_b stack_b vss 0.15f
.ends clock_switch_nor3
