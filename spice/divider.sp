* programmable divider 12 to 18
.subckt divider vco n0 n1 n2 n3 n4 rst fb vdd vss

* invert the ratio bits
Nn0p n0_b n0 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nn0n n0_b n0 vss vss nmos_rvt l=20n nfin=1 $ static
Nn1p n1_b n1 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nn1n n1_b n1 vss vss nmos_rvt l=20n nfin=1 $ static
Nn2p n2_b n2 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nn2n n2_b n2 vss vss nmos_rvt l=20n nfin=1 $ static
Nn3p n3_b n3 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nn3n n3_b n3 vss vss nmos_rvt l=20n nfin=1 $ static
Nn4p n4_b n4 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nn4n n4_b n4 vss vss nmos_rvt l=20n nfin=1 $ static

* chain the 2/3 cells
* With n4 low, cell 2 sees its mod input held high and ends the chain, so the
* ratio is 8 + 4 n2 + 2 n1 + n0 (12 to 15). With n4 high all four cells count.
xcell0 vco mod1 vss n0_b rst q0 mod0 vdd vss divider_cell fins=3
xcell1 q0 mod2 vss n1_b rst q1 mod1 vdd vss divider_cell fins=2
xcell2 q1 mod3 n4_b n2_b rst q2 mod2 vdd vss divider_cell fins=1
xcell3 q2 vdd vss n3_b rst q3 mod3 vdd vss divider_cell fins=1

* buffer mod1 out to the PFD
* mod1 is high for one period of q0 (2 or 3 vco cycles), which the PFD and
* the fb_clk logic take more easily than the single-cycle mod0.
Nf1p fb_b mod1 vdd vdd pmos_lvt l=20n nfin=1 $ keeps the load off mod1
Nf1n fb_b mod1 vss vss nmos_lvt l=20n nfin=1 $ keeps the load off mod1
Nf2p fb fb_b vdd vdd pmos_lvt l=20n nfin=2 $ PFD input and its wire
Nf2n fb fb_b vss vss nmos_lvt l=20n nfin=2 $ PFD input and its wire

Cw_n0_b n0_b vss 0.15f
Cw_n1_b n1_b vss 0.15f
Cw_n2_b n2_b vss 0.15f
Cw_n3_b n3_b vss 0.15f
Cw_n4_b n4_b vss 0.15f
Cw_q0 q0 vss 0.15f
Cw_q1 q1 vss 0.15f
Cw_q2 q2 vss 0.15f
Cw_q3 q3 vss 0.15f
Cw_mod0 mod0 vss 0.15f
Cw_mod1 mod1 vss 0.15f
Cw_mod2 mod2 vss 0.15f
Cw_mod3 mod3 vss 0.15f
Cw_fb_b fb_b vss 0.15f
Cw_fb fb vss 0.15f
.ends divider

* 2/3 cell of two TSPC flops on fin
* q divides fin by 2, or by 3 in the chain cycle where mod_out and the ratio
* bit are both high. mod_out is high for one fin cycle a chain cycle.
*   q next = ~q & ~(mod_out & bit)
*   mod_out next = q & (mod_in | extend)
.subckt divider_cell fin mod_in extend bit_b rst q mod_out vdd vss fins=1

* evaluate q | (mod_out & bit) while fin is low
* The clock device sits next to xq so that no charge reaches xq from the
* pull-up stack while fin is high and qb is changing.
Nq1a aq qb vdd vdd pmos_lvt l=20n nfin={fins} $ single branch
Nq1b bq mb vdd vdd pmos_lvt l=20n nfin={fins} $ series branch
Nq1d aq bit_b bq vdd pmos_lvt l=20n nfin={fins} $ series branch
Nq1c xq fin aq vdd pmos_lvt l=20n nfin={fins} $ clock
Nq1e xq qb cq vss nmos_lvt l=20n nfin={fins} $ series with the pair
Nq1f cq mb vss vss nmos_lvt l=20n nfin={fins} $ pair
Nq1g cq bit_b vss vss nmos_lvt l=20n nfin={fins} $ pair

* precharge yq while fin is low, or hold it low in reset
Nq2r dq rst vdd vdd pmos_lvt l=20n nfin={fins} $ precharge, two in series
Nq2c yq fin dq vdd pmos_lvt l=20n nfin={fins} $ precharge, two in series
Nq2a yq xq eq vss nmos_lvt l=20n nfin={fins} $ evaluate
Nq2b eq fin vss vss nmos_lvt l=20n nfin={fins} $ evaluate
Nq2s yq rst vss vss nmos_lvt l=20n nfin=1 $ reset only

* drive qb while fin is high
* The clock device sits next to qb so that qb shares no charge with fq while
* fin is low.
Nq3p qb yq vdd vdd pmos_lvt l=20n nfin={fins} $ sets the edge rate of q
Nq3a qb fin fq vss nmos_lvt l=20n nfin={fins} $ sets the edge rate of q
Nq3b fq yq vss vss nmos_lvt l=20n nfin={fins} $ sets the edge rate of q
Nq4p q qb vdd vdd pmos_lvt l=20n nfin={fins} $ clocks the next cell
Nq4n q qb vss vss nmos_lvt l=20n nfin={fins} $ clocks the next cell

* evaluate ~(q & (mod_in | extend)) while fin is low
Nm1a am q vdd vdd pmos_lvt l=20n nfin={fins} $ single branch
Nm1b bm mod_in vdd vdd pmos_lvt l=20n nfin={fins} $ series branch
Nm1d am extend bm vdd pmos_lvt l=20n nfin={fins} $ series branch
Nm1c xm fin am vdd pmos_lvt l=20n nfin={fins} $ clock
Nm1e xm q cm vss nmos_lvt l=20n nfin={fins} $ series with the pair
Nm1f cm mod_in vss vss nmos_lvt l=20n nfin={fins} $ pair
Nm1g cm extend vss vss nmos_lvt l=20n nfin={fins} $ pair

* precharge ym while fin is low, or hold it low in reset
Nm2r dm rst vdd vdd pmos_lvt l=20n nfin={fins} $ precharge, two in series
Nm2c ym fin dm vdd pmos_lvt l=20n nfin={fins} $ precharge, two in series
Nm2a ym xm em vss nmos_lvt l=20n nfin={fins} $ evaluate
Nm2b em fin vss vss nmos_lvt l=20n nfin={fins} $ evaluate
Nm2s ym rst vss vss nmos_lvt l=20n nfin=1 $ reset only

* drive mb while fin is high
Nm3p mb ym vdd vdd pmos_lvt l=20n nfin={fins} $ feeds the q flop of this cell
Nm3a mb fin fm vss nmos_lvt l=20n nfin={fins} $ feeds the q flop of this cell
Nm3b fm ym vss vss nmos_lvt l=20n nfin={fins} $ feeds the q flop of this cell
Nm4p mod_out mb vdd vdd pmos_lvt l=20n nfin={fins} $ drives the previous cell
Nm4n mod_out mb vss vss nmos_lvt l=20n nfin={fins} $ drives the previous cell

Cw_aq aq vss 0.15f
Cw_bq bq vss 0.15f
Cw_cq cq vss 0.15f
Cw_xq xq vss 0.15f
Cw_dq dq vss 0.15f
Cw_yq yq vss 0.15f
Cw_eq eq vss 0.15f
Cw_qb qb vss 0.15f
Cw_fq fq vss 0.15f
Cw_am am vss 0.15f
Cw_bm bm vss 0.15f
Cw_cm cm vss 0.15f
Cw_xm xm vss 0.15f
Cw_dm dm vss 0.15f
Cw_ym ym vss 0.15f
Cw_em em vss 0.15f
Cw_mb mb vss 0.15f
Cw_fm fm vss 0.15f
.ends divider_cell
