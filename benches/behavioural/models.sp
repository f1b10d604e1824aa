* behavioural stand-ins for closing the loop first
* Each subcircuit has the ports of the transistor block of the same name
* without the _model suffix, with the architecture's numbers (K 4 /V, Icp 37.5 uA).

.subckt ref_buffer_model in out vdd vss
* two kit inverters, as the real receiver
xa vss vdd in mid INVx1_ASAP7_75t_R
xb vss vdd mid out INVx2_ASAP7_75t_R
.ends

* digital gates act on 0/vdd levels through bridges with set delays
.model to_digital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.model flop d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
.model both d_and(rise_delay=50e-12 fall_delay=5e-12)
.model high d_pullup

.subckt pfd_model ref fb up upb dn dnb vdd vss
abridge [ref fb] [dref dfb] to_digital
aone one high
aup one dref NULL dreset dup dupb flop
adn one dfb NULL dreset ddn ddnb flop
areset [dup ddn] dreset both
aout [dup dupb ddn ddnb] [up upb dn dnb] to_analog
.ends

.subckt divider_model vco n0 n1 n2 n3 n4 rst fb vdd vss params: ratio=16
abridge [vco rst] [dvco drst] to_digital
arun drst drun invert
agate [dvco drun] dclock gate
adiv dclock dfb count
.model count d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=5e-12 fall_delay=5e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
aout [dfb] [fb] to_analog
.ends

.subckt ref_guard_model up dn ref arm hold ret vdd vss
rhold hold vss 1k
rret ret vss 1k
.ends

* up and down currents of (icode + 1) x 7.5 uA
.subckt pump_model up upb dn dnb hold ret icode0 icode1 icode2 iref vctrl vdd vss
bpump vss vctrl i = {37.5u} * (0.5 + 0.5*tanh((v(up)-{vdd/2})*40)) * (0.5 - 0.5*tanh((v(hold)-{vdd/2})*40))
+ - {37.5u} * (0.5 + 0.5*tanh((v(dn)-{vdd/2})*40)) * (0.5 - 0.5*tanh((v(hold)-{vdd/2})*40))
.ends

.subckt bias_model en iref vdd vss
riref iref vss 10k
.ends

.subckt filter_model vctrl precharge vdd vss
r1 vctrl top {1k*res_scale}
c1 top vss {140p*cap_scale}
c2 vctrl vss {0.2p*cap_scale}
.ends

* code 0: every unit's bottom plate at vss
.subckt modulator_model vctrl code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 phase0 phase1 slew hold vdd vss
cunits vctrl vss {15*0.36p*cap_scale}
.ends

.subckt vco_bias_model vctrl vbn vbp vdd vss
ebn vbn vss vctrl vss 1
ebp vbp vss vctrl vss 1
.ends

* f = frequency exp(gain (vbn - lock)), fitted to the ring bench at the lock point;
* the phase in cycles is the voltage on cphase
.subckt ring_model vbn vbp band0 band1 band2 vco vdd vss params: frequency=4e9 gain=4 lock=0.35
bphase vss phase i = {frequency} * exp({gain} * (v(vbn, vss) - {lock}))
cphase phase vss 1
rphase phase vss 1e15
bvco vco vss v = {vdd/2} + {vdd/2} * tanh(8 * sin(2 * 3.14159265 * v(phase)))
.ends

.subckt clock_switch_model ref vco sel0 sel1 force_pll rst out vdd vss
eout out vss vco vss 1
.ends

* vco_bias, ring and divider in one analog stand-in for the settling run, so that
* KLU can solve the deck. f = frequency exp(gain (vctrl - lock)), fitted to the ring
* bench at the lock point. The phase in cycles is the voltage on cphase. It stands
* still while rst is high, with fb low, and fb rises a quarter of a division after rst
* falls and every ratio-th cycle from then on. Neither the phase nor fb is clamped,
* because a stiff clamp released in 20 ps stalled the solver. There is no
* vco output: a 4 GHz edge would hold every time step below 10 ps, and nothing in the
* loop uses it. The phase integrator is 1 pF to ground: 1 F on vss put 5e11 S into the
* supply's row of the matrix and stalled the solver.
.subckt oscillator_model vctrl rst fb vdd vss params: frequency=4e9 gain=4 lock=0.35 ratio=16
brun run vss v = 0.5 - 0.5 * tanh(40 * (v(rst, vss) / {vdd} - 0.5))
bphase 0 phase i = v(run) * {frequency * 1e-12} * exp({gain} * (v(vctrl, vss) - {lock}))
cphase phase 0 1p
rphase phase 0 1e15
bfb ideal vss v = {vdd/2} + {vdd/2} * tanh(40 * sin(2 * 3.14159265 * (v(phase) / {ratio} - 0.25)))

* output resistance of a small divider stage; an ideal source on the PFD's gate stalled the solver
rfb ideal fb 1k
cfb fb vss 0.15f
.ends
