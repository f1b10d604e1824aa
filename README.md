# nowdroop-tracking-pll

nowdroop-tracking-pll is the core clock generator of a many-core processor on ASAP7 at 0.7 V. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12 to 18, giving 3.0 to 4.5 GHz, and whose output period follows first-droop supply resonance (100 to 300 MHz) by a programmable amount. A capacitive modulator of 15 unit capacitors couples a chosen share of the supply onto the control node, above the loop bandwidth, so that the clock period stretches with the datapath when the supply droops. The IP is a pre-layout design on the kit's predictive 0.7 V FinFET models, with every analog block hand-written as a SPICE subcircuit in `spice/`, a controller in SystemVerilog in `rtl/` that is placed and routed through the stock OpenROAD flow (`flow/`), and a phase-domain model in `nowdroop/`.

```
         pll (spice/pll.sp)
        +-------------------------------------------------------------------------------------------------------------------------------+
        |                   +-----+   up/dn   +------+ icp  +--------+  vctrl  +----------+  vbn,vbp  +------+  vco                     |
 ref_in |--> ref_buffer --->| pfd |---------->| pump |----->| filter |-------->| vco_bias |---------->| ring |--+---> clock_switch -----|--> out ---> spine ---> replica
        |                   +-----+           +------+      +--------+         +----------+           +------+  |        ^ ref          |    (6 stages) (tap, trim, err)
        |                   ^  |  ref_guard --> OR --^ hold      | modulator (15 units, k to vdd, 15-k to vss)  |                       |
        |                   |  +-> ref_guard     ^ port hold     |                                              |                       |
        |                   +------------------ fb ------------- divider (12..18) <-----------------------------+                       |
        +-------------------------------------------------------------------------------------------------------------------------------+
   pll_ctrl (ref_clk, fb_clk): sequencer, lock_detect, ref_monitor, sens_cal, regs. It takes fb and drives en, precharge,
   hold, arm, icode[2:0], band[2:0], n[4:0], rst, code[14:0], phase[1:0], slew, mod_hold, sel[1:0] and force_pll through port buffers.
```

## Results

Every figure below comes from one `signoff run signoff/pll.toml` on a clean clone through `.ci/run` (commit 99791f3), unless its row names another run. Apart from the rows that the two mends below changed (lock, model agreement, logic bench and holdover), each figure is also that of the first run of the second cut, on 5d1e62b, to the digits printed, and the sections below quote that run. Block rows are from the schematic (ASAP7 BSIM-CMG models in ngspice 45, every net with its estimated wire load), model rows from the phase-domain model run in the same bench on the figures measured at that corner. The flow rows are from the routed layout of the controller with its extracted parasitics. No analog block is from an extracted layout. Jitter and phase noise are estimates.

| row (limit) | tt | ss | ff | ss_wire2x | source |
|---|---|---|---|---|---|
| range_low, lowest band at the pump window's bottom (at most 3.0 GHz) | 1.93 | 1.57 | 2.32 | 1.56 | bench blocks, schematic |
| range_high, highest band at the window's top (at least 4.5 GHz) | 8.67 | 6.86 | 10.11 | 6.85 | bench blocks, schematic |
| band_overlap (at least 10%) | 99.2 | 99.1 | 99.4 | 99.0 | bench blocks, schematic |
| bandwidth_low (at least 4 MHz) | 7.95 | 6.53 | 6.51 | 6.48 | bench blocks, model |
| bandwidth_high (at most 16 MHz) | 11.99 | 10.72 | 12.11 | 10.73 | bench blocks, model |
| phase_margin (at least 50 deg) | 62.1 | 61.1 | 59.2 | 61.1 | bench blocks, model |
| jitter, 10 kHz to 100 MHz at 4.0 GHz (at most 4 ps; stretch 3 ps) | 1.68 | 2.11 | 1.40 | 2.12 | bench blocks, model estimate |
| sensitivity_low, code 0 at 150 MHz (at most 0.5 %/%) | 0.20 | -0.01 | 0.29 | -0.01 | bench blocks, schematic |
| sensitivity_high, code 15 at 150 MHz (at least 1.8 %/%) | 2.57 | 2.13 | 2.69 | 2.13 | bench blocks, schematic |
| divider_headroom (at least 0%) | 114.4 | 112.6 | 133.7 | 112.9 | bench blocks, schematic |
| holdover at ff and 105 C (at most 1%) | | | 0.55 | | bench blocks, model with the larger held leakage of the two hold paths, the guard timing and the hold gate's delay from the schematic |
| cold_start (at most 10 us) | 3.43 | 3.69 | 3.43 | 3.69 | bench blocks, model |
| power at 4.0 GHz (at most 20 mW, tt only) | 3.31 | | | | bench blocks, `pll` on transistors in lock for two reference cycles (the sum of the block supplies is 3.30) |
| reference_spur, steady lock (stretch, at most -35 dBc) | -97.1 | -93.6 | -97.2 | -93.6 | bench blocks, schematic ripple in steady lock through the ring's K (estimate) |
| lock_typical and lock_corners, settled error (at most 25 ps) | 13.4 | 16.1 | 9.0 | 16.1 | bench loop, settling run, schematic |
| lock_start, start error (at least 200 ps) | 235.9 | 232.4 | 238.2 | 232.4 | bench loop, settling run, schematic |
| model_agreement (at most 20%) | 2.4 | 2.0 | 2.7 | 2.0 | bench loop, settling run against the model |
| logic_bench, failed checks (0) | 0 | | | | bench logic, RTL |
| logic_reset, unknown outputs after reset (0) | 0 | | | | bench logic, RTL in Icarus |
| pulse_width, shortest high or low time over three mismatch seeds (at least 40%) | 45.4 | 44.8 | 45.0 | 44.7 | bench glitch, schematic |
| code_step, period change in 100 ns after a unit step or slew's fall (at most 1%) | 0.18 | 0.19 | 0.21 | 0.19 | bench glitch, schematic through the ring's K |
| logic_routing, detailed router violations (0) | 0 | | | | bench flow, layout of the logic |
| logic_setup_slow and logic_hold_slow, slack at the slow library corner with a 5% derate (at least 0 ps) | 325.9, 54.5 | | | | bench flow in the CI run on 5812cdc, layout of the logic with the warm restart's table, extracted parasitics |
| logic_setup_fast and logic_hold_fast, slack at the fast library corner (at least 0 ps) | 546.9, 25.0 | | | | bench flow in the CI run on 5812cdc, layout of the logic with the warm restart's table, extracted parasitics |
| logic_constrained, unconstrained endpoints (0) | 0 | | | | bench flow, layout of the logic |
| calibration, distance of the calibrated code from the best (at most 1 code) | 0 | 1 | 0 | 1 | bench spine, model with sens_cal (Verilator) on the schematic's spine, replica and ring |
| cal_fail, cases where cal_fail must rise and did not, or that could not be formed (at most 0) | 0 | 0 | 0 | 0 | bench spine, model with sens_cal (Verilator) on the schematic's figures |
| fmax_gain, fmax at the calibrated code over code 0 at 4.0 GHz (stretch, at least 10%) | 4.34 | 5.77 | 3.66 | 5.76 | bench spine, model on the schematic's figures |
| phase_range, lag at phase code 3 against 0 at 150 MHz, code 15, 4.0 GHz (at least 25 deg) | 39.7 | 48.1 | 31.2 | 48.1 | bench spine, schematic |
| phase_calibration, distance of the calibrated pair from the best of 64 (at most 1 code) | 0 | 1 | 1 | 1 | bench spine, model with sens_cal (Verilator) |
| fmax_gain_phase, gain at the calibrated pair over (0, 0) at 4.0 GHz (%) | 5.26 | 5.77 | 5.38 | 5.76 | bench spine, model |
| tracking_share, that gain over the ideal gain (stretch, at least 90%) | 85.7 | 87.8 | 96.2 | 87.7 | bench spine, model |

In the clean-clone CI run on 99791f3 signoff's spec check passed 31 of 31 items and its faults check 4 of 4, and the run ended `SIGNOFF PASS pll`. The first run of the second cut, on 5d1e62b, had ended `SIGNOFF FAIL pll` for two causes, both mended in c03bdba. At tt and ff ngspice stopped the loop bench's settling run (timestep too small, on the stand-in's phase node) at its first pace, and the bench repeated it at a finer one (8 ps at tt, 6 ps at ff). signoff voids a bench whose output reports an ngspice error, even one that a repeat recovers, so it recorded the lock rows at tt and ff as errors. The settling run now starts at each corner at the pace that ran through, 8 ps, and 6 ps at ff, and gives the same figures as the repeats did. The logic bench failed its seven cold starts, where vctrl stood at 0.325 V at the first band count, because its behavioural precharge still took the first cut's 1.5 kohm switch into twice the first cut's C1. It now takes the switch at its budget of 750 ohm (design failure note "Second cut: CI run on 5d1e62b, the settling run's pace and the logic bench's precharge"). Every binding row meets its limit at every corner. The stretch jitter row (3 ps) is met at every corner, the stretch fmax_gain row (10%) is missed at every corner, and the stretch spur row is met everywhere. The stretch row tracking_share (90%) is met only at ff. Both missed stretch rows stay on `signoff/pending`. The clean-clone CI run on 5812cdc, which adds the warm restart, ended `SIGNOFF PASS pll` with every row's figure the same as on 99791f3 to the digits printed, but for the flow's slacks (`doc/datasheet_rows.rst` is generated from it).

The bandwidth and phase margin rows take every band that can lock each N from 12 to 18 inside the pump's compliance window, with K from the ring bench's five-point tuning curve at each lock point. vco_bias's diodes run at a low current density, so its input stays saturated to near the top of the window, and the ring's inverters carry most of each stage's load, so that every band reaches 4.5 GHz below 0.45 V at ss_wire2x, where K is still near 3 /V. On the bands that band search picks, the CI run on 5d1e62b gave 10.6 to 12.0 MHz at tt, 7.5 to 10.7 MHz at ss, 7.3 to 12.1 MHz at ff and 7.5 to 10.7 MHz at ss_wire2x, with at least 60.4 degrees everywhere. The attempts that led to this design are recorded in `doc/failures.rst`.

At the lock points of 3.0, 4.0 and 4.5 GHz (same run) the ring's gain K is 4.03 to 4.71 /V at tt, 3.43 to 4.45 /V at ss, 3.77 to 4.52 /V at ff and 3.43 to 4.45 /V at ss_wire2x. Its own supply sensitivity S0 from a 1% DC step is -0.10 to +0.33 %/%, slightly negative at every lock point at ss and ss_wire2x. The sensitivity budget allows S0 from -0.2 %/% and K from 3.3 /V, which gives 1.87 %/% at worst at code 15, so both sensitivity rows hold with these figures. vco_bias's input noise at the 4.0 GHz lock point is 1.90 to 3.15 nV/rtHz at 1 MHz and 1.73 to 2.67 nV/rtHz at 10 MHz over the corners, against the budget of 4.1 nV/rtHz at half the current. divider_headroom takes the divider's own limit, because its bench now raises the input frequency until the divider fails: 20, 16, 25 and 16 GHz at tt, ss, ff and ss_wire2x in the same run, where the search used to stop at 12 GHz.

## Jitter and power

The second cut of jitter and power moved current from vco_bias into the ring, whose phase noise falls as its current grows. Every stage device and band load of the ring is four times the first cut's at the same density, and vco_bias runs at half its current at the same current densities. The filter, pump and modulator are at half their impedance level (R 500 ohm, C1 280 pF, a pump unit of 15 uA and a modulator unit of 0.72 pF), which halves the filter resistor's noise power at the same loop response.

| figure | tt, first cut | tt, second cut | ss, first cut | ss, second cut |
|---|---|---|---|---|
| jitter from the ring (ps) | 1.715 | 0.871 | 2.333 | 1.148 |
| jitter from vco_bias (ps) | 0.594 | 0.841 | 0.776 | 1.101 |
| jitter from the pump (ps) | 0.621 | 0.554 | 0.729 | 0.645 |
| jitter from the filter resistor (ps) | 1.438 | 1.020 | 1.727 | 1.227 |
| jitter, in quadrature (ps) | 2.398 | 1.677 | 3.092 | 2.110 |
| power of `pll` in lock at tt (mW) | 4.14 | 3.31 | | |
| figure of merit at tt (dB) | -226.2 | -230.3 | | |

The first cut is the clean-clone CI run on 582b19e and the second the clean-clone CI run on 5d1e62b. Jitter is a model estimate on schematic figures, from 10 kHz to 100 MHz at 4.0 GHz, and power is that of `pll` on transistors in lock (schematic). The figure of merit is 10 log((jitter / 1 s)^2 (power / 1 mW)), which the block bench now prints as fom_db. The first cut's bench did not print it, so its figure is computed from that run's jitter and power in the same way. The cut meets its three aims. Jitter is at most 2.12 ps (at ss_wire2x) against 2.5 ps, the figure of merit at tt is -230.3 dB against -230 dB, and `pll` draws 3.31 mW at tt, less than the first cut's 4.14 mW. vco_bias's part grew at half the current, and its noise is mostly white at the loop's frequencies. The datasheet gives every corner, the power of each block and vco_bias's noise in its sections Noise and Power.

## The closed loop

On transistors the whole PLL is about 1,000 devices, and the 300 ns that the loop needs to settle from a 230 ps phase error would take well over an hour a corner. The loop bench therefore makes the two runs that the specification allows, side by side, at every corner, and both must pass:

- The settling run keeps the reference receiver (driven by a kit inverter with 20 ps edges), PFD, guard, bias, pump, filter and modulator on transistors, with vco_bias, ring and divider replaced by one stand-in fitted at the same corner to the ring bench's lock point and gain. The bias, pump, filter, guard and modulator start from their own operating point at the lock voltage (an op run), the divider's reset is released at 5 ns, and the reference leads the first fb edge by about 230 ps. It runs 72 reference cycles, with its time step paced near 1.6 ps around each reference and fb edge.
- Ten reference cycles of the analog top level `pll` (`spice/pll.sp`) on transistors, started at the lock voltage with fb lagging by about 60 ps, must show 16 vco cycles in every fb period and vctrl moving the way that cuts the error. Every control input comes from its own `BUFx2_ASAP7_75t_R` on a bench supply, as from the controller's port buffers, and the reference comes through a kit inverter on the same bench supply, so that the supply current is that of `pll` alone. A run that ngspice stops is repeated with ngspice's own sparse solver in place of KLU (design failure note "Loop: ten cycles at ff stalled under KLU").

Every modulator unit holds code 0 in both runs, so the decks call a merged modulator: one unit with fifteen times the fins of every device and fifteen times every capacitor, generated from the cell netlist by `benches/pllbench/tied.py`. It is the same circuit as the fifteen units on one code net, at about a third of their CPU. For the ten cycles and the power run, `tied.py` also generates `pll_tied` from `pll.sp`, the same top level with the merged unit in place of the fifteen, and its code net is driven by one port buffer of fifteen times the fins, as fifteen buffers drive the fifteen units. The decks and the bench's log say so. The sensitivity decks of the block bench, where every unit holds code 0 or code 15, use it too (2.479323 against 2.479330 %/% for the fifteen units at tt and 4.0 GHz, hand runs). The modulator's own crossing deck keeps its fifteen units.

| corner | stand-in: band, lock voltage, K | settling: start, settled (ps) | model error (%) | ten cycles: count errors, start, end (ps), vctrl step (mV) | static phase offset (ps) | ripple p-p, at 250 MHz (mV) |
|---|---|---|---|---|---|---|
| tt | 2, 0.3498 V, 4.44 /V | 235.9, 13.4 | 2.4 | 0, +85.0, +1.1, +0.173 | +11.7 | 0.62, 0.031 |
| ss | 7, 0.3670 V, 3.96 /V | 232.3, 16.1 | 2.0 | 0, +82.9, +6.7, +0.217 | +18.7 | 0.59, 0.030 |
| ff | 0, 0.3253 V, 4.55 /V | 238.2, 9.0 | 2.7 | 0, +86.0, +2.4, +0.221 | +11.9 | 0.78, 0.054 |
| ss_wire2x | 7, 0.3674 V, 3.95 /V | 232.3, 16.1 | 2.0 | 0, +85.7, +7.1, +0.226 | +19.6 | 0.59, 0.031 |

Every figure of the table is from the loop bench's logs of the `signoff run` above (5d1e62b, schematic). At tt and ff ngspice stopped the settling run at its first pace (12 and 8 ps), and the bench repeated it at 8 and 6 ps, so signoff recorded no lock row from that run (see Results). The ten cycles run on `pll` with the port buffers and release the divider's reset at 2 ns. At ff the ten cycles run with ngspice's own sparse solver, because under KLU they stop on a reference edge there. The first time step under uic kicks vctrl by about 48 mV through vco_bias's large input device, so the deck holds vctrl at its preset through 1 ohm for the first nanosecond (a bench element, not part of the PLL), which leaves it within a few microvolts of C1 (design failure note "Loop: ten cycles started fast"). The power run at tt starts the same way. The static phase offset is the mean signed error of the last five of the ten cycles, which are still correcting, so it is indicative only.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The lock transients of every corner are in `doc/plots/`, drawn by `make loop-plot` from settling runs by hand with the loop bench on f569678 (tt), 88809fa (ss_wire2x) and 84980e8 (ss and ff), schematic. Those commits predate the guard's long-device delay cell and the second cut of jitter and power, so the table above gives the settling runs of the present design. The settling run follows the phase-domain model from the first cycle, with a largest difference of 2.0 to 2.7% of the start error in the CI run on 5d1e62b.

## Glitch bench

The glitch bench (`benches/pllbench/glitch.py`, mode `glitch` of the command bench) holds the two transistor rows of the output clock at every corner, in two sets of runs side by side.

Three switch runs, one a mismatch seed, simulate the ring with vco_bias, the divider at N = 16, the reference receiver behind a kit inverter and the clock switch driving a kit inverter as the spine's first stage, all on transistors, for 23 ns. Every transistor gets its own threshold offset (delvtrand) from a Gaussian of 15 mV sigma drawn by NumPy's `default_rng` with seeds 1, 2 and 3, and every instance of a subcircuit is a copy with its own draws (`benches/pllbench/mismatch.py`). The ring is set near the 4.5 GHz lock point of the nominal ring at the same corner (a first guess from two runs), and the offsets move it to 4.0 to 4.3 GHz. Each run starts with the output on the reference and its side of the switch enabled, and goes through:

- the switch to the ring, a band step to the neighbouring band that flips the most bits and back with the ring selected, and the switch back to the reference,
- the reference stopped high as in band search, then the park selection, which must take the output low at once and hold it there,
- the reference's return and the way out of park,
- the reference stopped low, then force_pll onto the ring.

Every control input that switches (sel0, sel1, force_pll, the band bits and the divider's reset) comes from the kit's BUFx2_ASAP7_75t_R, the buffer that the OpenROAD flow places on each output of the controller, and vctrl is held by the filter preset to the lock voltage, so that the band step's kick onto it shows (at most 11 uV at tt, by hand). The controller's waits (4 fb cycles before a loss, 256 reference cycles before leaving park) are cut short, and each selection changes just ahead of a reference edge, the shortest wait the synchronisers allow. min_pulse_pct is the shortest whole high or low time at the switch output over the three runs, as a share of the shorter of the reference period and the ring's period in that run. It is set to 0 when the output fails to show the selected clock in a window where it must, or rises while parked.

Two modulator runs move one unit up from code 0 and one down from code 1, with code and slew through the same buffer, with the other fourteen units merged into one, into the filter and vco_bias with the pump held, so that the loop corrects nothing. Slew rises a reference cycle before the code, as the controller drives them, and falls 1,250 cycles after it. code_step_period_pct is the largest change of the period over the 100 ns after the code moves and over the 100 ns after slew falls, against the period just before. It is taken from vctrl through the ring's K (the larger of the K fitted at 3.0 and 4.5 GHz at the same corner), not from a run of the ring. A direct run of the same up step with the ring on vco_bias at tt (`make glitch-direct`, by hand, schematic) gave 0.106% from the ring's own periods (a mean over 8 cycles) against 0.134% through K from its vctrl, so the conversion reads high. An override from 0 to 15 is walked one unit at a time, so its first 100 ns are those of the up step. The same runs give each plate's crossing time and its share of the swing when slew falls, which close the handover case of the design review (S3).

| corner | shortest pulse, seeds 1, 2, 3 (%) | ring in the switch runs (GHz) | period change after the code, up and down (%) | after slew falls, up and down (%) | crossing, up and down (us) | plate at slew's fall (% of swing) |
|---|---|---|---|---|---|---|
| tt | 45.4, 47.6, 47.0 | 4.04 to 4.24 | 0.151, 0.183 | 0.128, 0.080 | 2.40, 2.53 | 99.9 |
| ss | 44.8, 48.1, 46.4 | 4.10 to 4.29 | 0.122, 0.143 | 0.109, 0.189 | 3.17, 3.80 | 98.9 |
| ff | 45.0, 46.8, 46.7 | 4.01 to 4.22 | 0.169, 0.212 | 0.154, 0.097 | 1.52, 1.60 | 100.0 |
| ss_wire2x | 44.7, 48.1, 46.4 | 4.10 to 4.29 | 0.119, 0.142 | 0.108, 0.189 | 3.17, 3.80 | 98.9 |

The figures are from the CI run on 5d1e62b (schematic). The switch runs take a 3 ps step where the corner is not cold (ff, at 0 C, keeps 2 ps), and a run that stops is repeated at the next finer step down to 1 ps. The 3 ps step moved the shortest pulse by at most 0.1 point from the 2 ps runs of e0aa821 (design failure notes and `benches/pllbench/glitch.py`). The band step moved vctrl by at most 8.9 to 16.7 uV over the corners. The shortest pulse is a high time of the ring's clock through the switch's gating, about 45% of the period against the ring's own duty of 49%. The crossing is the 10 to 90% time stretched to the whole swing.

## Spine, replica and calibration

The spine (`spice/spine.sp`) is six inverters from the clock switch's output, tapered by three from 2 to 480 fins at 40 nm, driving the replica's flops and a lumped 250 fF (times cap_scale) that stands for about 1.2 mm of the core's clock wiring. The replica (`spice/replica.sp`) is a launch flop that toggles every cycle, 12 fixed NAND2 stages at fan-out one and 30 tapped stages at fan-out three, a one-hot tap select of 16 tristate drivers onto one node decoded from `tap[3:0]`, a 6-bit binary trim of switched gate loads on stages 3 to 10, a capture flop, and a sticky error flop set when the capture misses the launched value and cleared by `clear`. One flop subcircuit serves launch, capture and error.

The spine bench (`benches/pllbench/spine.py`, mode `spine` of the command bench) runs at every corner. On transistors it measures the spine's delay, the flops' clock-to-q and setup with the flops clocked from the spine's output (design review U6), and the replica's path at taps 0, 7 and 15 and trims 0, 32 and 63, each at 0.95, 1.00 and 1.05 of the corner's supply (`benches/pllbench/replica.py`). The path at a tap is the launch flop's output to that tap's node plus the tap driver's delay to the capture flop, all 16 tap nodes being timed in the run at tap 15. The trim's largest step is taken over its first step and its five carry steps (codes 1, 2, 3, 4, 7, 8, 15, 16, 31 and 32, and 63), because in a binary trim the other steps repeat the first. The bench also measures the ring's period sensitivity at 150 MHz in magnitude and phase, at codes 0 and 15 at the lock points of 3.0, 4.0 and 4.5 GHz, with vco_bias, ring, filter, merged modulator and a held pump on transistors, each period placed at the ring edge that starts it. Codes between are interpolated as complex values, because c(k) is exactly linear in k at constant total capacitance. A mid code was checked once by hand (`make midcode`, code 7 at 4.0 GHz at tt on 1a7a288, fifteen units apart): 1.3656 %/% at +18.40 degrees against 1.3673 %/% at +18.38 degrees interpolated, a difference of 0.13%.

The calibration model (`nowdroop/calibration.py`) runs on those figures at the bench's corner. The supply is VDD (1 + 0.05 sin 2 pi 150 MHz t). The ring makes edge n at t_n with the period T0 (1 - 0.05 |S(k)| sin(w t_n + phase of S(k))), the loop holding the mean frequency, and the edge reaches the flops a spine delay later, taken at the supply halfway down the spine (design review T8). Cycle n fails when clock-to-q, the path and setup at the supply of its launch exceed the period at the flops, which is the ring's period plus the spine's change of delay over the cycle. fmax of a code is the highest frequency at which no cycle fails over eight noise periods. At 3.0, 4.0 and 4.5 GHz the core's path is the replica's tap-7, trim-32 path scaled so that its fmax at code 0 is that frequency, and the best code is the one of highest fmax for it. The RTL sens_cal, built by Verilator with the harness `benches/spine/sens_cal_bench.cpp`, then runs from code 0 on the replica's sticky error through a two-flop synchroniser. A window of 4,096 reference cycles errs when any cycle of one 20 ns repeat of the reference and the noise (5 reference cycles, 3 noise periods) errs at the window's code, tap and trim, and a cycle in which a plate crosses errs when either code errs. The tap is the largest at which trim 0 passes at code 0, so the error edge starts low in the trim's range. code_error is the largest distance between the code that sens_cal settles on and the best code, and a calibration that ends in cal_fail would count as 16. At each frequency two more runs must raise cal_fail, one on a tap at which even trim 0 always errs and one on a tap at which trim 63 never errs. Where no tap from 0 to 15 forms a case, the model forms it on the replica's path shortened below tap 0 or lengthened past tap 15, two stages a tap and at most six taps, with the delay extrapolated through the measured taps, and the log says so. A case that is still not formed counts as missed, and cal_fail_missed is the locked row cal_fail. sens_cal keeps an end code as done when its filter votes past it, because a code that errs at trim 0 has no edge and never wins a vote (design review U2, `doc/controller.rst`).

| spine bench, clean-clone CI run on 5d1e62b (schematic, and model with sens_cal) | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| spine delay at the corner's supply (ps) | 63.6 | 86.4 | 52.4 | 86.4 |
| clock-to-q and setup, clocked from the spine (ps) | 22.5, 9.7 | 31.6, 12.9 | 17.4, 7.6 | 31.6, 12.9 |
| path at tap 0 trim 0 and at tap 15 trim 63 (ps) | 113.4, 425.9 | 148.4, 552.9 | 88.6, 358.8 | 148.4, 552.9 |
| largest trim step, trim span, tap step (ps) | 0.82, 42.5, 18.1 | 0.95, 55.5, 23.4 | 0.78, 43.8, 15.2 | 0.95, 55.5, 23.4 |
| S at code 15, 4.0 GHz (%/%, phase at the ring edge) | 2.91, +15.4 deg | 2.43, +11.3 deg | 3.01, +21.7 deg | 2.42, +11.3 deg |
| best and calibrated code at 3.0, 4.0 and 4.5 GHz | 4/4, 5/5, 6/6 | 7/7, 8/8, 9/10 | 4/4, 5/5, 6/6 | 7/7, 8/8, 9/10 |
| code_error (at most 1) | 0 | 1 | 0 | 1 |
| fmax_gain at 4.0 GHz (stretch, at least 10%) | 4.34 | 5.77 | 3.66 | 5.76 |
| cal_fail_missed, cases formed past the taps (shortened, lengthened) | 0, 0, 0 | 0, 2, 0 | 0, 0, 0 | 0, 2, 0 |
| ngspice CPU of the bench (s) | 684 | 649 | 651 | 661 |

The sticky error was run once by hand at tt, ss and ff (`make replica-error` on the cells of 39ed06c, schematic, about 200 s of ngspice CPU a corner): at tap 15, err stayed low through seven 600 ps cycles, was set by six 300 ps cycles that the path misses, held through three more 600 ps cycles, and went low on clear and stayed low through four more, at every corner. The spine bench itself does not exercise err, whose calibration use is in the model. The shortest path with clock-to-q and setup is 194.0 ps at ss (210.7 ps at 0.95 of its supply), inside the 222 ps of 4.5 GHz under the noise, and the longest is 384.9 ps at ff, beyond the 333 ps of 3.0 GHz, so the replica reaches the edge of error at both ends of the output range (design review T6, hand runs of the replica bench on the final cell). At ss and ss_wire2x the replica at tap 0 with trim 63 still errs at 4.0 and 4.5 GHz, so no tap forms the case in which the longest path never errs there, and the model forms those two cases on a path one and two taps shorter than tap 0. The calibration figures moved from the run on 39ed06c because setup is now taken with the flops clocked from the spine, which changes less with the supply. The model on the figures of 39ed06c with its buffer-clocked setup gives the old codes and gains exactly. The stretch fmax_gain row is missed at every corner. The gain is bounded by the path's own supply sensitivity: the NAND2 path at trim 32 slows by 1.0 to 1.35% per 1% of supply over taps and corners (1.02 at tt, 1.18 to 1.35 at ss, 0.97 to 1.20 at ff, CI run on ce496cc), so with 5% of noise following the supply can win only about 3.5 to 6%. In the CI run on 5d1e62b the calibrated codes come within 0.30% of the best code's gain.

## Phase shift

Each modulator unit takes the supply of its pull-ups through a local low-pass, so that the supply it couples onto vctrl lags by a programmable amount. Rphase0 (90 ohm) and Rphase1 (180 ohm) lie in series from vdd to the unit's local node, which Cf (4 pF) holds to vss, and each is bypassed by a pmos of 3200 fins while its bit of the phase code `phase[1:0]` is low, so phase code p places 90 p ohm before the node. The second cut halved the resistors and doubled Cf, Cu and the bypasses with the loop filter's impedance level, which keeps the filter's time constants. The filter is sized at ff, where the passives are 20% low and the lag is smallest. On the first cut's filter, steps of 150 ohm gave 27.1 degrees at phase code 3 there, too close to the 25 of row phase_range (design failure note "Phase filter: 450 ohm short of margin at ff"), and bypasses of 800 fins took 3.5 degrees off the lead at phase code 0 at ss and moved calibration at tt (design failure note "Phase filter: bypass switches moved calibration at tt").

The spine bench adds one transistor run a corner to its sensitivity runs, S at code 15 and phase code 3 at 4.0 GHz, and prints its lag against phase code 0 as `spine.phase_range_deg`. The calibration model computes S(15, p) at the other phase codes from the measured S(15, 0) and the local filter with the loop filter, read from the netlist at the corner's scales (`nowdroop/calibration.py`), and S(k, p) is S(0, 0) plus k/15 of the coupled part at phase code p. The bench prints how far the computed S(15, 3) lies from the transistor run: -0.7% and -4.7 degrees at tt, -3.1% and -8.7 degrees at ss, and +0.4% and -1.6 degrees at ff (CI run on 5d1e62b, schematic and model). The model then sweeps all 64 pairs of modulator code and phase code, and runs sens_cal in its phase mode from (0, 0), at 3.0, 4.0 and 4.5 GHz. The bench prints `spine.phase_code_error`, the distance of the calibrated pair from the best pair (the larger of the two codes' distances, at the worst of the three frequencies), `spine.fmax_gain_phase_pct`, the gain at the calibrated pair over (0, 0) at 4.0 GHz, and `spine.tracking_share_pct`, that gain over the gain of a clock whose period follows the core path exactly.

The four figures of the CI run on 5d1e62b are in the table of results above. In the same run the code alone, calibrated at phase code 0, gained 4.34, 5.77, 3.66 and 5.76% at tt, ss, ff and ss_wire2x (`spine.fmax_gain_pct`, model), against 5.26, 5.77, 5.38 and 5.76% at the calibrated pair. The phase code adds 0.9 points of gain at tt and 1.7 at ff. At ss and ss_wire2x the calibrated pair stays at phase code 0 at 4.0 GHz. The stretch row is met only at ff and is on `signoff/pending`. The lag of every phase code on transistors (by hand with `python3 benches/pllbench/spine.py CORNER --phase-sweep`), the phase walk and the jitter of the phase resistors' noise are given in the datasheet, in its sections Calibration (Phase calibration) and Noise.

![fmax over the 64 pairs at tt](doc/plots/phase_pairs_tt.png)

The plot shows the model's fmax gain over (0, 0) at 4.0 GHz at tt for every pair, with the best and the calibrated pair, drawn by `make phase-pairs-plot` (`benches/plot_phase_pairs.py`) from the spine bench's log of the CI run on 5d1e62b.

## Frequency changes

A processor changes N for its voltage and frequency states, and each new N restarts the loop with the output on the reference. Set MODE bit 3 (the warm restart) and the controller keeps, for each N from 12 to 18, the band that its last search chose and the pair (k, p) on which its last calibration ended done. At a new N it then makes one band trial at vmid instead of a search of three, loads the stored band if the count is one the search would accept, and once locked walks the modulator to the stored pair, where calibration, if enabled, starts. A stored band that has drifted costs one trial, and the search goes on without a second precharge. Overrides in force take precedence, reset or MODE bit 4 clears the table, and registers 8 to 14 read its entries. The controller guide (`doc/controller.rst`, Warm restart) gives the whole rule, and the datasheet its registers and figures (Frequency changes).

In the clean-clone CI run on 5812cdc the model gives 2.66 to 2.92 us from a new N to lock with the stored band accepted, 3.82 to 4.07 us with it refused, and 3.43 to 3.69 us for a cold start over the corners (block bench figures `warm_start_us`, `warm_refused_us` and `lock_time_us`, worst over N, model on the schematic's figures). The calibration model gives 529.6 to 736.5 us from a new N at 4.0 GHz to `cal_done` from the stored pair, 2.4 to 12.4 us of it to reach the pair (spine bench figure `warm_calibration_us`, model with sens_cal in Verilator, the relock taken as the sequence's fixed 2.41 us), against 1.7 to 7.7 ms for a calibration from (0, 0). The logic bench locks a warm restart within 2.48 to 2.73 us at every N on its behavioural plant (`make logic` on 8f015cc).

## Doubled wire loads

The corner ss_wire2x doubles every wire load on the ring and the modulator, which stands in for the layout parasitics that the kit does not give for analog blocks. `doc/wire_doubling.rst` (generated by `make margins` from the clean-clone CI run on ce496cc) gives every row's margin at ss and at ss_wire2x and the ring's K, S0 and noise at both. Every binding row holds at ss_wire2x. The largest moves are in bandwidth_low (6.45 to 6.23 MHz), band_overlap, pulse_width (44.8 to 44.7%) and sensitivity_high (2.10 to 2.09 %/%). K falls by about 0.03 /V at each lock point, so phase margin and jitter move by less than 0.01 degrees and 0.001 ps. Each wire load is 0.15 fF, small beside the device capacitance of a ring stage whose inverter alone had 270 fins in that run, which is why doubling them moves so little. The second cut's inverters have 1,080 fins and unchanged wire loads, and in its CI run on 5d1e62b bandwidth_low is 6.53 MHz at ss and 6.48 MHz at ss_wire2x, and jitter 2.110 and 2.118 ps.

## Corner crossings

Outside CI, `make crossings` runs each block's shortest bench at four crossings of the corners: ss transistors at 0 C with passives +20%, ff transistors at 105 C and 0.665 V with passives -20%, and each transistor corner with the passives spread the other way. Its model block then runs holdover, both supply steps and jitter on the pump, guard, ring and noise figures of the same crossing. `doc/crossings.rst` explains the runs and `doc/crossings_results.toml` holds every figure and verdict. Every block works at every crossing (divider, clock switch and modulator on 5690f56; vco_bias on a89ab10; pump, guard, ring and model on 0ae762b). The guard's delay cells once timed an ideal resistor against a gate capacitance, which gave 1.008% of holdover at ff with passives +20%. They now discharge through a long always-on device, and holdover is at most 0.497% at every crossing, with no hold longer than 0.14 reference periods and no slipped cycle in either supply step. The jitter estimate is at most 2.88 ps at the crossings (2.79 ps at ss, 0 C and 0.665 V with passives +20%). That crossing once gave 4.40 ps, with the pump's noise at 107 pA/rtHz at 1 MHz, because the pump's noise deck left a set bit of its current code on a net that nothing drove. No pump device leaves saturation there, and with the bit driven the pump's noise is 12.6 to 16.3 pA/rtHz at every corner and crossing (design review U4).

## The phase-domain model

The model in `nowdroop/` takes R, C1, C2, the modulator's unit capacitor and unit count, and the precharge divider from the cell netlist that signoff hands the bench, at the corner's res_scale and cap_scale, so that it always runs on the loop that was simulated. A value that is not a number or `{number*scale}` of its own kind, or a missing device, stops the bench. It is built from the loop's named transfer functions (PFD and pump, filter impedance, oscillator, divider and the PFD's half-period sampling delay) in python-control, a cycle-by-cycle sampled loop with the guard's hold, returned charge and stand-down, and the noise of each source through its transfer function. The block bench runs it on the figures it has just measured at the corner, with the sequencer's timing read from the RTL's own constants package. Besides its rows it prints its own cases: one modulator unit crossing in lock (0.084% period change at tt, model), a 5% supply step at code 15 (no hold longer than 0.07 reference periods, no slipped cycle), and the step from 0.665 to 0.735 V at code 15 with and without the guard's stand-down. With the stand-down no cycle slips at any corner. Without it the model slips 2 cycles at ss and ss_wire2x in the CI run on 5d1e62b, where the first cut (582b19e) slipped none, so the stand-down is what keeps the second cut's lock through that step.

Random jitter is an estimate. The ring's phase noise comes from its impulse sensitivity function (24 small charge kicks in one transient at the lock point) and the device noise from .noise at the kicks' bias points, vco_bias's input noise and the pump's output noise from .noise, and the filter resistor's 4kTR. The block bench draws the phase noise by source at every corner (`benches/pllbench/model_rows.py`). The plots below, at tt and at the corner of the largest jitter (ss_wire2x), are copied from the CI run on 5d1e62b. Each source's jitter and the figure of merit are in the section Jitter and power above.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

![Phase noise by source at ss_wire2x](doc/plots/phase_noise_ss_wire2x.png)

The reference spur is taken in steady lock. Its deck takes fine steps near the clock edges and longer ones between (`benches/pllbench/spur.py`). The block bench simulates the PFD (ref and fb through kit inverters), the armed guard, bias, pump, filter, merged modulator and vco_bias on transistors at the 4.0 GHz lock voltage for seven reference cycles, with fb offset from ref so that the pump's net charge over a cycle is within 0.012 fC (3 nA over a period). The offset is found by a secant in at most five runs, and a run outside the bound stops the bench. The control node's 250 MHz ripple over the last four cycles is converted through K at the same lock point. In the CI run on 5d1e62b the spur is -97.1, -93.6, -97.2 and -93.6 dBc at tt, ss, ff and ss_wire2x, from 0.40, 0.66, 0.38 and 0.66 uV of ripple, with at most 0.0098 fC of net charge a cycle, fb within 0.81 ps of ref and 15 to 38 pA into the control node with the pump idle. The pump's DC mismatch alone would give -106 dBc (a log line). The loop bench's ten cycles print -54 to -60 dBc as cycles_spur_dbc, because they are still correcting their preset error. The spur is an estimate (schematic ripple through K).

## Controller

The controller `pll_ctrl` (sequencer, lock detection, loss-of-reference monitor, sensitivity calibration, the warm restart's table and registers) is described in `doc/controller.rst`. Its logic bench closes the controller's loops around a behavioural PLL stepped once a reference cycle with the model's typical parameters, in Verilator, through 83 cases (cold start at every N, the warm restart at a new N with its stored band accepted or refused, locking within 3 us at every N, its stored pairs, overrides, table clear and a loss of the reference during its trial, the reference lost in every sequencer state and for 10 ms with fb stopped, fb alternating 100 ps either side of the reference, N rewritten in lock, an override walked from 0 to 15, calibration that never or always errs, whose best code is 0 or 15 or beyond, or whose end code errs at trim 0, or whose best codes tie at the trim step, the phase mode with its best pair at either end of either code or beside a diagonal ridge, or running to its bound of rounds, a phase override, reset in every state, bad register writes). An Icarus run checks that no output is unknown after reset and that every table entry reads zero, and Yosys synthesises the top to ASAP7 cells (412.7 um2 before placement in `make logic` on 8f015cc, 320.9 um2 before the warm restart's table) without a latch or a multiply driven net. The modulator code leaves the controller a reference cycle after slew rises, and slew is held 1,250 cycles (5 us) after it (design review G1 and G3).

The flow bench (`benches/flow_bench.py`) takes the controller from its SystemVerilog through the stock OpenROAD flow for the asap7 platform, from synthesis to routing and extraction, and then times the routed netlist with its extracted parasitics in OpenSTA, once with the slow libraries alone and once with the fast ones, with a 5% derate. ref_clk is constrained at 250 MHz and fb_clk at 1 GHz, because the fastest band with the control node at the supply runs at 10.70 GHz at ff (`make power-sweep` by hand on 7b17fd0), 891 MHz of fb at N = 12. The two clocks are asynchronous, and every crossing between them lands in a synchroniser named `u_*_sync`. The routed block holds 470 um2 of cells on a die 37.0 um square, with a setup slack of 325.9 ps at the slow corner and 546.9 ps at the fast one (`make flow` on 8f015cc, with the warm restart's table). The flow's `make lvs` fails as installed, so the routed block has no LVS, and it gets no DRC beyond the detailed router's own checks.

![Routed controller](doc/plots/routed_logic.png)

The picture shows routing layers M1 to M7, drawn by `make flow-plot` from the GDS of `make flow` on 8f015cc (layout of the logic).

## Faults

Four planted faults, each a patch that signoff applies to a copy of the project, must be caught: the pump's dn driver ignoring hold (row holdover, through both hold paths: the pump's own input and `pll`'s hold port), the guard delay cell's long device typed a decade short (the guard mode of the command bench at tt, about 40 CPU-seconds), the loss-of-lock comparison off by one (row logic_bench), and fb_clk created on a misspelt port in the flow's constraints, which leaves every fb_clk register untimed while every slack row still passes (row logic_constrained, with the flow bench stopping after synthesis on the untimed endpoints). No fault is planted on the glitch bench, because the two circuit faults already sit on transistor benches (guard and pump) and a fault there would rerun the glitch bench at every corner, about 40 CPU-minutes.

## CI time

The clean-clone `.ci/run` on commit 5812cdc, with the warm restart, on this 8-core machine with nothing else running, ended `SIGNOFF PASS pll: 3 passed`: 933 unit tests passed, the spec check passed 31 of 31 items in 1,227 s and the faults check 4 of 4 in 79 s. It printed **22.1 minutes of wall time and 165.1 CPU-minutes**, within the aim of 30 minutes and the aim of 200 CPU-minutes, of which the benches' ngspice runs took 141.4 CPU-minutes (8,483 s). The same benches had printed more than twice that CPU on the busier machines of the earlier runs below (design failure note "CI: CPU over its aim of 200 CPU-minutes").

The clean-clone `.ci/run` on commit 99791f3 (in a fresh clone with an empty HOME, on this 8-core machine with nothing else running) ended `SIGNOFF PASS pll: 3 passed`: 894 unit tests passed, the spec check passed 31 of 31 items in 2,345 s and the faults check 4 of 4 in 86 s. It printed 41.0 minutes of wall time and 313.5 CPU-minutes, within the limit of 45 minutes and over the aim of 200 CPU-minutes. Of these, the benches' ngspice runs took 275.7 CPU-minutes (16,539 s). The clean-clone run on 793cbe3, which changed only documents and `signoff/pending` after it, ended `SIGNOFF PASS pll` again (spec 31 of 31 in 2,275 s, faults 4 of 4 in 129 s, 894 unit tests) and printed 40.8 minutes and 306.3 CPU-minutes (ngspice 260.4). The runs before the second cut printed 42.3 minutes and 321.3 CPU-minutes on 582b19e (ngspice 282.8), 40.4 minutes and 308.1 CPU-minutes on 6253afd, 49.4 minutes and 324.5 CPU-minutes on bf9961a, 47.9 minutes on b1b9f04, and 41.0 minutes and 283.8 CPU-minutes on ce496cc, which had no phase shift.

Each bench's ngspice CPU a corner, in the clean-clone CI runs on 582b19e (before the second cut) and 99791f3 (after it), both on this machine with nothing else running:

| bench | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| blocks (s) | 1,469 to 1,510 | 1,048 to 1,231 | 1,523 to 1,246 | 1,056 to 1,182 |
| loop (s) | 1,448 to 1,517 | 1,379 to 1,407 | 1,815 to 1,788 | 1,401 to 1,444 |
| glitch (s) | 580 to 497 | 554 to 509 | 826 to 737 | 550 to 485 |
| spine (s) | 758 to 667 | 750 to 682 | 775 to 697 | 752 to 656 |

The block bench at ff and 105 C took 138 and 107 s before and 131 and 119 s after, and the guard fault's bench 36 and 34 s. The scalings change values, not device counts or time constants, and the changes stay within the spread of this machine (5 to 15% from run to run). The divider's search adds about 25 to 35 s a corner to the block bench, and the settling run's finer pace (8 ps, 6 ps at ff) about 70 s at tt. The first clean-clone run of the second cut, on 5d1e62b, printed 46.8 minutes and 303.7 CPU-minutes with the corner crossings and two tuning plots running beside it for part of its time, so its wall time was not CI's alone, and it ended `SIGNOFF FAIL pll` (see Results).

The architecture's shape for CI time, one bench that also runs the glitch cases and the spine, and a loop bench that goes on to the whole transistor deck, cannot carry the locked rows' figure names. Those name figures of the benches glitch and spine (glitch.min_pulse_pct, spine.code_error and others), and signoff takes a figure BENCH.NAME only from the bench named BENCH (shown with a scratch configuration outside the project, in which a line `spine.y = 2` printed by a bench named blocks did not give the figure spine.y). The four benches therefore stay, each measuring what its rows need, and the CPU was cut inside them:

- The ring's runs over bands and its lock points stop at 2.5 ns in place of 4 ns, and the lock fit's band centres run at the tuning grid's step. At tt the ring over bands fell from 314 to 190 s, the loop bench's lock fit from 94 to 38 s and the glitch bench's from 122 to 55 s, with every range, overlap, K and S0 within 0.01% of its old value (hand runs).
- The supply sensitivity decks (block and spine benches) settle for 1 ns and fit 1.25 ripple cycles, in place of 2 ns and 1.5, which moved the worst code 15 by 0.4% at tt (174 to 153 s at tt).
- The spur, PFD gain and reset-pulse decks take fine steps near the clock edges and longer ones between (spur at tt 131 to 86 s, PFD gain deck 36 to 11 s), with a run that stops repeated at the old step.
- The glitch bench's switch runs take a 3 ps step where the corner is not cold (150 to 103 s a run at tt, shortest pulse within 0.1 point).
- The guard deck takes a 4 ps largest step in place of 2 ps (132 to 72 s at tt by hand), with a run that stops repeated at 2 ps. t_guard, t_late and the returned charge's pulses moved by at most 0.2% at tt and at ff and 105 C, and the reset pulse, the shortest, by 1.5 ps (53.4 to 54.9 ps at tt, against the guard's own budget of 40 to 80 ps).
- The block bench at ff and 105 C, which serves the holdover row alone and which the holdover fault runs again after every other check, runs its steps side by side, with the same figures as before to six digits (a hand run against the release try on b1b9f04). The faults check fell from 164 to 93 s.
- Every bench ends with its whole ngspice CPU and the CPU of each family of decks, and `make test` prints each bench command's total from the logs before the open items.

signoff starts no more bench commands at once than it has cores, and takes them in the order of the locked rows, which put the flow and spine benches last. The Makefile therefore gives signoff three times the machine's cores, so all 19 bench commands start at once, and each bench takes one of as many ngspice slots as there are cores before each run (`benches/pllbench/common.py`). Slots are granted in the order asked, the loop bench's runs before any other and the block bench's before the glitch and spine benches'. Before, the benches polled for a free slot, the block and loop benches ten times as often as the others, and in the release try on b1b9f04 the loop bench's ten-cycle runs started 22 to 27 minutes into the spec check, behind the block bench's many short runs, while the glitch and spine benches at some corners began at about 47 minutes (design failure note "CI: the ten cycles started twenty minutes in"). In the run on 6253afd the ten cycles started 4 to 10 minutes in, and at least eight ngspice runs were going from the first minute to the 36th. The flow bench runs the OpenROAD flow with four threads outside the slots, and the unit tests run beside signoff on one core.

On this machine a ring deck at tt (`ring_point0` of the loop bench) took 11.3 s of CPU alone, 14.3 s with two copies running and 17.9 to 18.3 s with four, six or eight, so a run's CPU in CI is about 1.6 times its CPU on an idle machine, and fewer slots would save no CPU. The benches' own figures of ngspice CPU in the run on 6253afd:

| bench | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| blocks | 1,393 s | 953 s | 1,358 s (and 170 s at 105 C) | 1,006 s |
| loop (settling run and ten cycles) | 1,497 s | 1,431 s | 1,794 s | 1,496 s |
| glitch | 461 s | 459 s | 641 s | 467 s |
| spine | 604 s | 632 s | 677 s | 658 s |

The faults check ran the holdover corner again (145 s) and the guard at tt (37 s).

`signoff run signoff/pll.toml --release` was tried once, on b1b9f04 in a clean clone, with hand runs of this section's studies sharing the machine. Its last line was `SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` (spec 31 of 31 items in 3,401 s, faults 4 of 4 in 164 s, 59.4 minutes in all). It was not repeated after the slot queue and the guard step, which change no row's figure, because a release run is a whole second sign-off run.

## Using it

You need ngspice 45, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command installed on the design machines. It is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is on `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the loop bench at tt by hand (about 20 minutes) and writes the lock-transient plot to `doc/plots/` |
| `make test` | everything that CI runs: the unit tests beside `signoff run signoff/pll.toml`, then each bench command's ngspice CPU and the open-items list |
| `make bench-cpu` | prints each bench command's whole ngspice CPU from the logs of the last signoff run in `build/signoff/pll` |
| `make blocks CORNER=ss` | the block bench at one corner, through `signoff sim` |
| `make glitch CORNER=ss` | the glitch bench at one corner, through `signoff sim` (about 8 CPU-minutes) |
| `make spine CORNER=ss` | the spine bench at one corner, through `signoff sim`: spine, flops, replica and the ring's sensitivity on transistors, then calibration with sens_cal in Verilator (about 10 CPU-minutes) |
| `make replica-error CORNER=ss` | the replica at tap 15 clocked at 600 ps, then 300 ps, then 600 ps, with clear pulsed: err must stay low, rise, hold and clear (about 3 CPU-minutes) |
| `make midcode CORNER=tt` | a mid code's sensitivity (code 7 at 4.0 GHz, fifteen modulator units apart) against the line between codes 0 and 15 (about 8 CPU-minutes) |
| `make glitch-direct CORNER=tt` | the modulator's up step with the ring on transistors, to check the glitch bench's conversion through K (about 12 CPU-minutes) |
| `make margins RUN="..."` | rewrites `doc/wire_doubling.rst` from the signoff run in `build/signoff/pll`, naming it as given |
| `make tuning-plot CORNER=tt` | the pump's window and the ring's tuning by band at one corner by hand, drawn to `doc/plots/tuning_CORNER.png` (about 15 CPU-minutes) |
| `make phase-pairs-plot` | draws `doc/plots/phase_pairs_tt.png`, the model's fmax over the 64 pairs at 4.0 GHz, from the spine bench's log at tt in `build/signoff/pll` (`SPINE_LOG` names another log) |
| `make power-sweep` | the supply power of ring and vco_bias from 0 V to the supply on vctrl at ff, on the fastest and slowest band, by hand (about 5 CPU-minutes) |
| `make datasheet-rows RUN="..."` | writes `doc/datasheet_rows.rst` and `doc/plots/power_by_block.png` for the datasheet from the signoff run in `build/signoff/pll`, naming it as given |
| `make crossings` | each block's shortest bench and the model block at the four corner crossings, outside signoff; writes `doc/crossings_results.toml` (`--blocks` reruns chosen blocks) |
| `make loop CORNER=ss` | the loop bench at one corner by hand |
| `make logic` | the controller's logic bench by hand (Verilator, Icarus and Yosys, about half a CPU-minute) |
| `make flow` | the controller through the stock OpenROAD flow and OpenSTA at both library corners, by hand (about 20 CPU-minutes) |
| `make flow-plot` | draws `doc/plots/routed_logic.png` from the GDS of the last `make flow` (with the klayout module of `$PYTHON_EXE`) |
| `make swaps` | the swap sequence: the loop on the fitted stand-ins, with blocks swapped for transistors one at a time |
| `make tables` | regenerates the gm/ID and delay tables in `sizing/tables/` |

Every target first builds a virtual environment in `.venv` from the pinned `requirements.txt`. CI runs `.ci/run`, which installs the system packages it needs, calls `make test` and prints the whole run's CPU time at its end.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, with the reasons for its sizes beside the devices |
| `benches/` | the command bench (`pll_bench.py`) and its parts in `pllbench/`, the sens_cal harness (`spine/`), the logic bench (`logic_bench.py`, `logic/`), the flow bench (`flow_bench.py`, `flowbench/`), the corner crossings (`crossings.py`), the margin page (`margins.py`), behavioural stand-ins, plots |
| `nowdroop/` | waveform measurements, the phase-domain model (`plant`, `loop`, `sampled`, `noise`, `cases`) and the calibration model with its Verilator build of sens_cal (`calibration`, `sens_cal`) |
| `rtl/` | the controller `pll_ctrl`, one module a file, and the constants package that the model reads too |
| `flow/` | the controller's flow settings and constraints for the stock OpenROAD flow, its OpenSTA script and the layout picture's generator |
| `sizing/` | the gm/ID and delay table generator and its committed tables |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, controller guide, design review table, design failures, doubled wire loads, corner crossings, plots |
| `tests/` | unit tests of the measurements and the model; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults |
