* phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* up and dn flops
xref ref rst ref_b up upb vdd vss pfd_flop
xfb fb rst fb_b dn dnb vdd vss pfd_flop

* reset when up and dn are both high
* the series pull-up is split into two halves in opposite order, so neither flop sees a faster path
Nsp1 sp1 ref_b vdd vdd pmos_lvt l=20n nfin=1 $ half of the pull-up, its edge starts the reset
Nsp2 rs0 fb_b sp1 vdd pmos_lvt l=20n nfin=1 $ half of the pull-up
Nsp3 sp2 fb_b vdd vdd pmos_lvt l=20n nfin=1 $ other half, inputs swapped
Nsp4 rs0 ref_b sp2 vdd pmos_lvt l=20n nfin=1 $ other half, inputs swapped
Nsn1 rs0 ref_b vss vss nmos_lvt l=20n nfin=1 $ minimum, only the rising edge is timed
Nsn2 rs0 fb_b vss vss nmos_lvt l=20n nfin=1 $ minimum, only the rising edge is timed

* reset delay
* five minimum inverters and the driver set the reset pulse to 43 to 71 ps over corners
Ndp1 rs1 rs0 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Ndn1 rs1 rs0 vss vss nmos_lvt l=20n nfin=1 $ delay stage
Ndp2 rs2 rs1 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Ndn2 rs2 rs1 vss vss nmos_lvt l=20n nfin=1 $ delay stage
Ndp3 rs3 rs2 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Ndn3 rs3 rs2 vss vss nmos_lvt l=20n nfin=1 $ delay stage
Ndp4 rs4 rs3 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Ndn4 rs4 rs3 vss vss nmos_lvt l=20n nfin=1 $ delay stage
Ndp5 rs5 rs4 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Ndn5 rs5 rs4 vss vss nmos_lvt l=20n nfin=1 $ delay stage
Ndp6 rst rs5 vdd vdd pmos_lvt l=20n nfin=2 $ drives the reset gates of both flops
Ndn6 rst rs5 vss vss nmos_lvt l=20n nfin=2 $ drives the reset gates of both flops

* wire loads
Cw_sp1 sp1 vss 0.15f
Cw_sp2 sp2 vss 0.15f
Cw_rs0 rs0 vss 0.15f
Cw_rs1 rs1 vss 0.15f
Cw_rs2 rs2 vss 0.15f
Cw_rs3 rs3 vss 0.15f
Cw_rs4 rs4 vss 0.15f
Cw_rs5 rs5 vss 0.15f
Cw_rst rst vss 0.15f
.ends pfd

* TSPC flop with D tied high, cleared by rst
.subckt pfd_flop clk rst b out outb vdd vss

* precharge stage
* the stacked rst device opens the precharge path during reset, so it never fights the clear device
Np1 p1 clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges a within the 2 ns low phase
Np2 a rst p1 vdd pmos_lvt l=20n nfin=2 $ series with the clock device, same size
Nn1 a rst vss vss nmos_lvt l=20n nfin=2 $ clears a inside the reset pulse

* keepers on a
* a stopped clock leaves a floating for microseconds, and leakage at ff and 105 C would set a false edge
Ni1 an a vdd vdd pmos_lvt l=20n nfin=1 $ senses a for its keepers, minimum load
Ni2 an a vss vss nmos_lvt l=20n nfin=1 $ senses a for its keepers, minimum load
Nk1 a an k1 vss nmos_lvt l=60n nfin=1 $ weak, holds the cleared level while a stopped clock sits high
Nk2 k1 clk vss vss nmos_lvt l=60n nfin=1 $ off while a precharges, so the keeper never fights it
Nk3 a an vdd vdd pmos_lvt l=100n nfin=1 $ weak, the clear device overrides it

* evaluate stage
Np3 b a vdd vdd pmos_lvt l=20n nfin=2 $ restores b on reset, part of the reset delay
Nn2 b clk n2 vss nmos_lvt l=20n nfin=3 $ the clock to output edge sets the phase resolution
Nn3 n2 a vss vss nmos_lvt l=20n nfin=3 $ same size as the clocked device

* keepers on b
Nk4 b o vdd vdd pmos_lvt l=100n nfin=1 $ weak, the evaluate stack overrides it three to one
Nk5 b o vss vss nmos_lvt l=100n nfin=1 $ weak, holds the low level so b never floats

* out and outb
* an always-on pass gate matches the extra inverter on outb, so the two cross together
Nop1 o b vdd vdd pmos_lvt l=20n nfin=4 $ drives the pass gate and a pump switch driver of twice the first size
Non1 o b vss vss nmos_lvt l=20n nfin=4 $ drives the pass gate and a pump switch driver of twice the first size
Nop2 out vss o vdd pmos_lvt l=20n nfin=4 $ pass gate, as strong as the driver
Non2 out vdd o vss nmos_lvt l=20n nfin=4 $ pass gate, as strong as the driver
Nop3 c b vdd vdd pmos_lvt l=20n nfin=2 $ first of the inverter pair, half of Nop4 as Nop1 is of the pass gate's load, so the two outputs cross together
Non3 c b vss vss nmos_lvt l=20n nfin=2 $ matches Nop3
Nop4 outb c vdd vdd pmos_lvt l=20n nfin=4 $ drives a pump switch driver
Non4 outb c vss vss nmos_lvt l=20n nfin=4 $ drives a pump switch driver

* wire loads
Cw_p1 p1 vss 0.15f
Cw_a a vss 0.15f
Cw_an an vss 0.15f
Cw_k1 k1 vss 0.15f
Cw_b b vss 0.15f
Cw_n2 n2 vss 0.15f
Cw_o o vss 0.15f
Cw_c c vss 0.15f
Cw_out out vss 0.15f
Cw_outb outb vss 0.15f
.ends pfd_flop
