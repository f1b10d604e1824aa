* reference guard
.subckt ref_guard up dn ref arm hold ret vdd vss

* ref itself is not used, because up rises on the reference edge and releases hold by itself

* start the timer while dn waits alone
Nip upn up vdd vdd pmos_lvt l=20n nfin=1 $ local inverse of up, minimum load on the pfd
Nin upn up vss vss nmos_lvt l=20n nfin=1 $ local inverse of up, minimum load on the pfd
Nsp1 startb dn vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, clears the timer, not timed
Nsp2 startb upn vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up
Nsp3 startb arm vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up
Nsn1 startb dn sn1 vss nmos_lvt l=20n nfin=2 $ NAND stack, doubled for the timed edge
Nsn2 sn1 upn sn2 vss nmos_lvt l=20n nfin=2 $ NAND stack, doubled for the timed edge
Nsn3 sn2 arm vss vss nmos_lvt l=20n nfin=2 $ NAND stack, doubled for the timed edge
Nbp start startb vdd vdd pmos_lvt l=20n nfin=1 $ drives one cell
Nbn start startb vss vss nmos_lvt l=20n nfin=1 $ drives one cell

* matched delay line
* taps at one, three and seven cells give t_guard, t_late and the end of ret
xcell1 start o1 vdd vss ref_guard_cell
xcell2 o1 o2 vdd vss ref_guard_cell
xcell3 o2 o3 vdd vss ref_guard_cell
xcell4 o3 o4 vdd vss ref_guard_cell
xcell5 o4 o5 vdd vss ref_guard_cell
xcell6 o5 o6 vdd vss ref_guard_cell
xcell7 o6 o7 vdd vss ref_guard_cell

* trim the end of ret by four times the gate delay that t_guard carries from the pfd and the NAND
* long inverters track that gate delay over corners better than a resistor and capacitor would
xtrim1 o7 trim1 vdd vss ref_guard_stage
xtrim2 trim1 trim2 vdd vss ref_guard_stage
xtrim3 trim2 trim3 vdd vss ref_guard_stage
xtrim4 trim3 trim4 vdd vss ref_guard_stage
xtrim5 trim4 trim5 vdd vss ref_guard_stage
xtrim6 trim5 trim6 vdd vss ref_guard_stage
xtrim7 trim6 trim7 vdd vss ref_guard_stage
xtrim8 trim7 trim8 vdd vss ref_guard_stage
xtrim9 trim8 trim9 vdd vss ref_guard_stage
xtrim10 trim9 o8 vdd vss ref_guard_stage

* stand-down flop
* up samples the first tap, so a reference edge after t_guard stands the guard down (s1 low) and one
* within t_guard re-arms it. arm low resets the flop to the armed state.
Nckp upd upn vdd vdd pmos_lvt l=20n nfin=1 $ local clock, keeps the flop off the pfd output
Nckn upd upn vss vss nmos_lvt l=20n nfin=1 $ local clock, keeps the flop off the pfd output
Narp armb arm vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Narn armb arm vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nmtn o1 upn m1 vss nmos_lvt l=20n nfin=1 $ master pass gate, open while up is low
Nmtp o1 upd m1 vdd pmos_lvt l=20n nfin=1 $ master pass gate, open while up is low
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
Nmfp1 mf1 m2 vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, driven only while up is high
Nmfp2 m1 upn mf1 vdd pmos_lvt l=20n nfin=1 $ master keeper clock
Nmfn2 m1 upd mf2 vss nmos_lvt l=20n nfin=1 $ master keeper clock
Nmfn1 mf2 m2 vss vss nmos_lvt l=20n nfin=1 $ master keeper, driven only while up is high
Nstn m2 upd s1 vss nmos_lvt l=20n nfin=1 $ slave pass gate, open while up is high
Nstp m2 upn s1 vdd pmos_lvt l=20n nfin=1 $ slave pass gate, open while up is high
Nsdp1 sd1 s1 vdd vdd pmos_lvt l=20n nfin=1 $ NOR of s1 and armb, minimum
Nsdp2 sd armb sd1 vdd pmos_lvt l=20n nfin=1 $ NOR of s1 and armb, minimum
Nsdn1 sd s1 vss vss nmos_lvt l=20n nfin=1 $ NOR of s1 and armb, minimum
Nsdn2 sd armb vss vss nmos_lvt l=20n nfin=1 $ clears the flop when the guard is disarmed
Nsfp1 sf1 sd vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, driven only while up is low
Nsfp2 s1 upd sf1 vdd pmos_lvt l=20n nfin=1 $ slave keeper clock
Nsfn2 s1 upn sf2 vss nmos_lvt l=20n nfin=1 $ slave keeper clock
Nsfn1 sf2 sd vss vss nmos_lvt l=20n nfin=1 $ slave keeper, driven only while up is low

* hold from the first tap until up, unless stood down (s1 low)
Nhip o1b o1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, minimum
Nhis o1b s1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, blocks hold while stood down
Nhin o1b o1 hi1 vss nmos_lvt l=20n nfin=2 $ NAND stack, doubled to keep the inverter's timed edge
Nhit hi1 s1 vss vss nmos_lvt l=20n nfin=2 $ NAND stack, doubled to keep the inverter's timed edge
Nhp1 hp1 o1b vdd vdd pmos_lvt l=20n nfin=2 $ series NOR pull-up, doubled
Nhp2 hold up hp1 vdd vdd pmos_lvt l=20n nfin=2 $ series NOR pull-up, doubled
Nhn1 hold o1b vss vss nmos_lvt l=20n nfin=1 $ clears hold when the line resets
Nhn2 hold up vss vss nmos_lvt l=20n nfin=2 $ releases hold quickly on a late reference edge

* ret from the third tap to the end of the line, unless stood down
Nrip o3b o3 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, minimum
Nris o3b s1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, blocks ret while stood down
Nrin o3b o3 ri1 vss nmos_lvt l=20n nfin=2 $ NAND stack, same as the hold tap so the two edges track
Nrit ri1 s1 vss vss nmos_lvt l=20n nfin=2 $ NAND stack, same as the hold tap so the two edges track
Nrp1 rp1 o3b vdd vdd pmos_lvt l=20n nfin=4 $ series NOR pull-up, doubled, then doubled again for the pump's ret inverter
Nrp2 rp2 o8 rp1 vdd pmos_lvt l=20n nfin=4 $ series NOR pull-up, as Nrp1
Nrp3 ret up rp2 vdd pmos_lvt l=20n nfin=4 $ series NOR pull-up, as Nrp1
Nrn1 ret o3b vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down, twice minimum for the pump's ret inverter
Nrn2 ret o8 vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down, as Nrn1
Nrn3 ret up vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down, as Nrn1

* wire loads
Cw_upn upn vss 0.15f
Cw_startb startb vss 0.15f
Cw_sn1 sn1 vss 0.15f
Cw_sn2 sn2 vss 0.15f
Cw_start start vss 0.15f
Cw_upd upd vss 0.15f
Cw_armb armb vss 0.15f
Cw_m1 m1 vss 0.15f
Cw_m2 m2 vss 0.15f
Cw_mf1 mf1 vss 0.15f
Cw_mf2 mf2 vss 0.15f
Cw_s1 s1 vss 0.15f
Cw_sd sd vss 0.15f
Cw_sd1 sd1 vss 0.15f
Cw_sf1 sf1 vss 0.15f
Cw_sf2 sf2 vss 0.15f
Cw_o1b o1b vss 0.15f
Cw_hi1 hi1 vss 0.15f
Cw_ri1 ri1 vss 0.15f
Cw_hp1 hp1 vss 0.15f
Cw_o3b o3b vss 0.15f
Cw_rp1 rp1 vss 0.15f
Cw_rp2 rp2 vss 0.15f
Cw_hold hold vss 0.15f
Cw_ret ret vss 0.15f
.ends ref_guard

* delay cell, slow to start and fast to clear
* A long device that is always on discharges a gate capacitance. Both follow the transistor
* corner, so the delay holds within about 20% over corners and crossings, and no passive sets it.
* An ideal resistor here tracked the corners only while the passives moved against the transistors.
.subckt ref_guard_cell in out vdd vss
Np c in vdd vdd pmos_lvt l=20n nfin=2 $ restores the cell quickly
Nn c in m vss nmos_lvt l=20n nfin=2 $ switch, small beside the long device
Nd m vdd vss vss nmos_lvt l=900n nfin=1 $ long and always on, with Nc sets the 0.45 ns unit; gated by in it left the guard deck without an operating point at ss and 0 C
Nc vss c vss vss nmos_lvt l=150n nfin=10 $ about 3 fF, inverted over the whole ramp
Nop out c vdd vdd pmos_lvt l=20n nfin=1 $ senses the ramp, minimum load
Non out c vss vss nmos_lvt l=20n nfin=1 $ senses the ramp, minimum load
Cw_c c vss 0.15f
Cw_m m vss 0.15f
Cw_out out vss 0.15f
.ends ref_guard_cell

* trim stage
.subckt ref_guard_stage in out vdd vss
Np out in vdd vdd pmos_lvt l=110n nfin=1 $ long, about 20 ps a stage at tt
Nn out in vss vss nmos_lvt l=110n nfin=1 $ long, about 20 ps a stage at tt
Cw_out out vss 0.15f
.ends ref_guard_stage
