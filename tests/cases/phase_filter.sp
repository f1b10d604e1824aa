* stand-in netlist of the filter and the modulator with the phase code's local low-pass, passives only
* Values as the phase shift is sized: p = 3 about 400 ohm in steps of 133 ohm, Cf 2 pF a unit.
.subckt filter vctrl precharge vdd vss
Rzero vctrl top {1k*res_scale}
C1 top vss {140p*cap_scale}
C2 vctrl vss {0.2p*cap_scale}
Rupper vdd vmid {600*res_scale}
Rlower vmid vss {600*res_scale}
.ends filter

.subckt modulator vctrl code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 phase0 phase1 slew hold vdd vss
xunit0 vctrl plate0 code0 phase0 phase1 vdd vss modulator_unit
xunit1 vctrl plate1 code1 phase0 phase1 vdd vss modulator_unit
xunit2 vctrl plate2 code2 phase0 phase1 vdd vss modulator_unit
xunit3 vctrl plate3 code3 phase0 phase1 vdd vss modulator_unit
xunit4 vctrl plate4 code4 phase0 phase1 vdd vss modulator_unit
xunit5 vctrl plate5 code5 phase0 phase1 vdd vss modulator_unit
xunit6 vctrl plate6 code6 phase0 phase1 vdd vss modulator_unit
xunit7 vctrl plate7 code7 phase0 phase1 vdd vss modulator_unit
xunit8 vctrl plate8 code8 phase0 phase1 vdd vss modulator_unit
xunit9 vctrl plate9 code9 phase0 phase1 vdd vss modulator_unit
xunit10 vctrl plate10 code10 phase0 phase1 vdd vss modulator_unit
xunit11 vctrl plate11 code11 phase0 phase1 vdd vss modulator_unit
xunit12 vctrl plate12 code12 phase0 phase1 vdd vss modulator_unit
xunit13 vctrl plate13 code13 phase0 phase1 vdd vss modulator_unit
xunit14 vctrl plate14 code14 phase0 phase1 vdd vss modulator_unit
.ends modulator

.subckt modulator_unit vctrl plate code phase0 phase1 vdd vss
Cu vctrl plate {0.36p*cap_scale}
Rphase1 vdd middle {266.7*res_scale}
Rphase0 middle local {133.3*res_scale}
Cf local vss {2p*cap_scale}
.ends modulator_unit
