* supply-sensitivity modulator
.subckt modulator vctrl code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 phase0 phase1 slew hold vdd vss

* bias for the limited drivers, about 0.8 uA
Rbias vdd vbn {600k*res_scale}
Nbiasn vbn vbn vss vss nmos_lvt l=100n nfin=8 $ eight unit sources, long for matching and weak inversion
Nmirror vbp vbn vss vss nmos_lvt l=100n nfin=8 $ copies the diode current
Nbiasp vbp vbp vdd vdd pmos_lvt l=100n nfin=8 $ eight unit sources

* hold parks the unit bias at the rails, so a moving plate stops where it is
Nholdp holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=1 $ static control
Npass_n vbn_unit holdb vbn vss nmos_lvt l=20n nfin=1 $ gate load only
Npark_n vbn_unit hold vss vss nmos_lvt l=20n nfin=1 $ gate load only
Npass_p vbp_unit hold vbp vdd pmos_lvt l=20n nfin=1 $ gate load only
Npark_p vbp_unit holdb vdd vdd pmos_lvt l=20n nfin=1 $ gate load only

* latch clocks
Nslew_n_p slew_n slew vdd vdd pmos_lvt l=20n nfin=1 $ 15 pass gates
Nslew_n_n slew_n slew vss vss nmos_lvt l=20n nfin=1 $ 15 pass gates
Nslew_p_p slew_p slew_n vdd vdd pmos_lvt l=20n nfin=1 $ 15 pass gates
Nslew_p_n slew_p slew_n vss vss nmos_lvt l=20n nfin=1 $ 15 pass gates

* units
xunit0 vctrl plate0 code0 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit1 vctrl plate1 code1 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit2 vctrl plate2 code2 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit3 vctrl plate3 code3 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit4 vctrl plate4 code4 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit5 vctrl plate5 code5 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit6 vctrl plate6 code6 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit7 vctrl plate7 code7 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit8 vctrl plate8 code8 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit9 vctrl plate9 code9 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit10 vctrl plate10 code10 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit11 vctrl plate11 code11 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit12 vctrl plate12 code12 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit13 vctrl plate13 code13 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit
xunit14 vctrl plate14 code14 slew_p slew_n vbn_unit vbp_unit phase0 phase1 vdd vss modulator_unit

* wire load
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_vbn_unit vbn_unit vss {0.15f*wire_scale}
Cw_vbp_unit vbp_unit vss {0.15f*wire_scale}
Cw_slew_n slew_n vss {0.15f*wire_scale}
Cw_slew_p slew_p vss {0.15f*wire_scale}
.ends modulator

* one unit capacitor with its plate drivers
* The strong driver of an idle unit stays on while slew is high, so only the
* moving plate is left to its limited driver.
.subckt modulator_unit vctrl plate code slew_p slew_n vbn vbp phase0 phase1 vdd vss
Cu vctrl plate {0.72p*cap_scale} $ twice 0.36 pF, for the filter's half impedance level

* phase filter on the pull-up supply
* Both pull-ups take their supply from supply_p, which lags vdd by about atan(w Rp (Cf + Cu)) with
* Rp = Rphase1 + Rphase0 at phase code 3. Each bypass is a pmos driven by its phase bit directly,
* so it conducts while the bit is low. At the loop's frequencies supply_p sits on vdd through Rp.
* Each phase bit drives 15 x 3200 fins of bypass gates from one port buffer. Its edges are slow, which
* is harmless because the phase code changes only while no plate crosses.
Rphase1 vdd phase_mid {180*res_scale} $ two steps; with Rphase0, 216 ohm at ff, sized there for at least 30 deg of lag at 150 MHz
Nbypass1 phase_mid phase1 vdd vdd pmos_lvt l=20n nfin=3200 $ 10.8 kohm a fin at ss and 105 C over 3200 fins: 3.4 ohm
Rphase0 phase_mid supply_p {90*res_scale} $ one step, a third of Rp
Nbypass0 supply_p phase0 phase_mid vdd pmos_lvt l=20n nfin=3200 $ as Nbypass1; at phase code 0 both leave the lead within about a degree
Cf supply_p vss {4p*cap_scale} $ five and a half Cu, so the lag is nearly the same at every code

* settled code, latched while slew is high
Nlatch_n state slew_n code vss nmos_lvt l=20n nfin=2 $ pass gate, overrides the keeper
Nlatch_p state slew_p code vdd pmos_lvt l=20n nfin=2 $ pass gate, overrides the keeper
Nstate_p stateb state vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nstate_n stateb state vss vss nmos_lvt l=20n nfin=1 $ static control
Nkeep_p state stateb vdd vdd pmos_lvt l=20n nfin=1 $ half a pass gate, so a new code wins
Nkeep_n state stateb vss vss nmos_lvt l=20n nfin=1 $ half a pass gate, so a new code wins

* strong driver enables, on only while the code equals the settled code
Nnand_pa enable_p code vdd vdd pmos_lvt l=40n nfin=2 $ slow edges into about 16 fF of driver gates
Nnand_pb enable_p state vdd vdd pmos_lvt l=40n nfin=2 $ as Nnand_pa
Nnand_na enable_p code nand_mid vss nmos_lvt l=40n nfin=2 $ as Nnand_pa
Nnand_nb nand_mid state vss vss nmos_lvt l=40n nfin=2 $ as Nnand_pa
Nnor_pa nor_mid code vdd vdd pmos_lvt l=40n nfin=2 $ slow edges into about 12 fF of driver gates
Nnor_pb enable_n state nor_mid vdd pmos_lvt l=40n nfin=2 $ as Nnor_pa
Nnor_na enable_n code vss vss nmos_lvt l=40n nfin=2 $ as Nnor_pa
Nnor_nb enable_n state vss vss nmos_lvt l=40n nfin=2 $ as Nnor_pa

* strong driver
* Two devices in series on each side, both off while the plate moves, so the
* crossing stays near the limited rate. At ss and 105 C an rvt pull-up stack
* leaked 29 nA against the limited pull-down, which stretched the fall to 4 us,
* past slew, and lifted a held plate by 50 mV/us. The kit's sram pmos leaks 0.12
* nA a fin there against 0.40 for rvt, for 14% less drive.
* 2 x 15.2 kohm (pmos) and 2 x 8.4 kohm (nmos) a fin at ss give 79 and 75 ohm, below 100 ohm
* for twice the unit capacitance.
Npstrong1 plate enable_p strong_p vdd pmos_sram l=20n nfin=384 $ 2 x 15.2 kohm a fin at ss over 384 fins: 79 ohm
Npstrong2 strong_p enable_p supply_p vdd pmos_sram l=20n nfin=384 $ the other half of the 79 ohm stack
Nnstrong1 plate enable_n strong_n vss nmos_rvt l=20n nfin=224 $ 2 x 8.4 kohm a fin at ss over 224 fins: 75 ohm
Nnstrong2 strong_n enable_n vss vss nmos_rvt l=20n nfin=224 $ the other half of the 75 ohm stack

* current-limited driver
Npcode codeb code vdd vdd pmos_lvt l=20n nfin=2 $ two switch gates
Nncode codeb code vss vss nmos_lvt l=20n nfin=2 $ two switch gates
Npswitch plate codeb source_p vdd pmos_lvt l=20n nfin=2 $ switch only
Npsource source_p vbp supply_p vdd pmos_lvt l=100n nfin=2 $ a quarter of the bias diode, twice the current into twice Cu
Nnswitch plate codeb source_n vss nmos_lvt l=20n nfin=2 $ switch only
Nnsource source_n vbn vss vss nmos_lvt l=100n nfin=2 $ a quarter of the bias diode, twice the current into twice Cu

* wire load
Cw_state state vss {0.15f*wire_scale}
Cw_stateb stateb vss {0.15f*wire_scale}
Cw_enable_p enable_p vss {0.15f*wire_scale}
Cw_enable_n enable_n vss {0.15f*wire_scale}
Cw_nand_mid nand_mid vss {0.15f*wire_scale}
Cw_nor_mid nor_mid vss {0.15f*wire_scale}
Cw_strong_p strong_p vss {0.15f*wire_scale}
Cw_strong_n strong_n vss {0.15f*wire_scale}
Cw_codeb codeb vss {0.15f*wire_scale}
Cw_plate plate vss {0.15f*wire_scale}
Cw_source_p source_p vss {0.15f*wire_scale}
Cw_source_n source_n vss {0.15f*wire_scale}
Cw_phase_mid phase_mid vss {0.15f*wire_scale}
Cw_supply_p supply_p vss {0.15f*wire_scale}
.ends modulator_unit
