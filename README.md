# nowdroop-tracking-pll

nowdroop-tracking-pll is the core clock generator of a many-core processor on ASAP7 at 0.7 V. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12 to 18, giving 3.0 to 4.5 GHz, and whose output period follows first-droop supply resonance (100 to 300 MHz) by a programmable amount. A capacitive modulator of 15 unit capacitors couples a chosen share of the supply onto the control node, above the loop bandwidth, so that the clock period stretches with the datapath when the supply droops. The controller calibrates that share, and the lag of the coupled supply, on a critical-path replica at the end of the clock spine that the PLL drives. The IP is a pre-layout design on the kit's predictive 0.7 V FinFET models, with every analog block hand-written as a SPICE subcircuit in `spice/`, a controller in SystemVerilog in `rtl/` that is placed and routed through the stock OpenROAD flow (`flow/`), and a phase-domain model in `nowdroop/`.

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

Every figure below comes from one `signoff run signoff/pll.toml` on a clean clone through `.ci/run` (commit 41e48e9). The datasheet's bench tables quote the clean-clone CI run on 5d1e62b, the first of the second cut, and name it. Block rows are from the schematic (ASAP7 BSIM-CMG models in ngspice 45, every net with its estimated wire load), model rows from the phase-domain model run in the same bench on the figures measured at that corner. The flow rows are from the routed layout of the controller with its extracted parasitics. No analog block is from an extracted layout. Jitter, phase noise and the spur are estimates.

| row (limit) | tt | ss | ff | ss_wire2x | source |
|---|---|---|---|---|---|
| range_low, lowest band at the pump window's bottom (at most 3.0 GHz) | 1.93 | 1.57 | 2.32 | 1.56 | bench blocks, schematic |
| range_high, highest band at the window's top (at least 4.5 GHz) | 8.67 | 6.86 | 10.11 | 6.85 | bench blocks, schematic |
| band_overlap (at least 10%) | 99.2 | 99.1 | 99.4 | 99.0 | bench blocks, schematic |
| bandwidth_low (at least 4 MHz) | 7.95 | 6.53 | 6.51 | 6.48 | bench blocks, model |
| bandwidth_high (at most 16 MHz) | 11.99 | 10.72 | 12.11 | 10.72 | bench blocks, model |
| phase_margin (at least 50 deg) | 62.1 | 61.1 | 59.2 | 61.1 | bench blocks, model |
| jitter, 10 kHz to 100 MHz at 4.0 GHz (at most 4 ps; stretch 3 ps) | 1.65 | 2.08 | 1.37 | 2.09 | bench blocks, model estimate |
| sensitivity_low, code 0 at 150 MHz (at most 0.5 %/%) | 0.20 | -0.01 | 0.29 | -0.01 | bench blocks, schematic |
| sensitivity_high, code 15 at 150 MHz (at least 1.8 %/%) | 2.57 | 2.13 | 2.69 | 2.13 | bench blocks, schematic |
| divider_headroom (at least 0%) | 114.4 | 112.6 | 133.7 | 112.9 | bench blocks, schematic |
| holdover at ff and 105 C (at most 1%) | | | 0.55 | | bench blocks, model with the larger held leakage of the two hold paths, the guard timing and the hold gate's delay from the schematic |
| cold_start (at most 10 us) | 3.43 | 3.69 | 3.43 | 3.69 | bench blocks, model |
| power at 4.0 GHz (at most 20 mW, tt only) | 3.31 | | | | bench blocks, `pll` on transistors in lock for two reference cycles (the sum of the block supplies is 3.30) |
| reference_spur, steady lock (stretch, at most -35 dBc) | -95.5 | -93.0 | -98.8 | -92.9 | bench blocks, schematic ripple in steady lock through the ring's K (estimate) |
| lock_typical and lock_corners, settled error (at most 25 ps) | 13.6 | 16.3 | 9.2 | 16.3 | bench loop, settling run, schematic |
| lock_start, start error (at least 200 ps) | 235.9 | 232.4 | 238.2 | 232.4 | bench loop, settling run, schematic |
| model_agreement (at most 20%) | 2.4 | 2.0 | 2.8 | 2.0 | bench loop, settling run against the model |
| logic_bench, failed checks (0) | 0 | | | | bench logic, RTL |
| logic_reset, unknown outputs after reset (0) | 0 | | | | bench logic, RTL in Icarus |
| pulse_width, shortest high or low time over three mismatch seeds (at least 40%) | 45.4 | 44.8 | 45.0 | 44.7 | bench glitch, schematic |
| code_step, period change in 100 ns after a unit step or slew's fall (at most 1%) | 0.18 | 0.19 | 0.21 | 0.19 | bench glitch, schematic through the ring's K |
| logic_routing, detailed router violations (0) | 0 | | | | bench flow, layout of the logic |
| logic_setup_slow and logic_hold_slow, slack at the slow library corner with a 5% derate (at least 0 ps) | 325.9, 54.5 | | | | bench flow, layout of the logic with the warm restart's table, extracted parasitics |
| logic_setup_fast and logic_hold_fast, slack at the fast library corner (at least 0 ps) | 546.9, 25.0 | | | | bench flow, layout of the logic with the warm restart's table, extracted parasitics |
| logic_constrained, unconstrained endpoints (0) | 0 | | | | bench flow, layout of the logic |
| calibration, distance of the calibrated code from the best (at most 1 code) | 0 | 1 | 0 | 1 | bench spine, model with sens_cal (Verilator) on the schematic's spine, replica and ring |
| cal_fail, cases where cal_fail must rise and did not, or that could not be formed (at most 0) | 0 | 0 | 0 | 0 | bench spine, model with sens_cal (Verilator) on the schematic's figures |
| fmax_gain, fmax at the calibrated code over code 0 at 4.0 GHz (stretch, at least 10%) | 4.34 | 5.77 | 3.66 | 5.76 | bench spine, model on the schematic's figures |
| phase_range, lag at phase code 3 against 0 at 150 MHz, code 15, 4.0 GHz (at least 25 deg) | 39.7 | 48.1 | 31.2 | 48.1 | bench spine, schematic |
| phase_calibration, distance of the calibrated pair from the best of 64 (at most 1 code) | 0 | 1 | 1 | 1 | bench spine, model with sens_cal (Verilator) |
| fmax_gain_phase, gain at the calibrated pair over (0, 0) at 4.0 GHz (%) | 5.26 | 5.77 | 5.38 | 5.76 | bench spine, model |
| tracking_share, that gain over the ideal gain (stretch, at least 90%) | 85.7 | 87.8 | 96.2 | 87.7 | bench spine, model |

The run ended `SIGNOFF PASS pll`, with the spec check at 31 of 31 items and the faults check at 4 of 4. Every binding row meets its limit at every corner. The stretch rows jitter (3 ps) and reference_spur are met at every corner, tracking_share (90%) only at ff, and fmax_gain (10%) at none, because a clock that follows the core path exactly would gain only 5.6 to 6.6% at 5% of supply noise. Both missed stretch rows are on `signoff/pending`, with the pump current's spread over mismatch (design review case M1). Four rows of the specification hold the loop over its 15 mV threshold mismatch, on 30 fixed seeds: bandwidth_low_mismatch, bandwidth_high_mismatch, phase_margin_mismatch and holdover_mismatch. They are not built yet (bias and pump have no matching, trims or gain calibration, and no bench prints their figures), so each fails in every run and stands on `signoff/pending`, and a run ends `SIGNOFF OPEN pll`, which is not signed off (the clean-clone CI run on f0e6501: spec 31 of 35, faults 4 of 4). The [datasheet](doc/datasheet.rst) gives every row at every corner (Specification rows) and the figures behind them (Tuning, Lock, Calibration, Phase calibration, Noise, Power).

The IP's area is an estimate from the schematic netlists, because no analog block is drawn (`make area` on f7d6e2f, datasheet, Area). `pll` comes to about 23,700 um2, 98.1% of it capacitors and 80% C1 alone, with C1, C2, Cmid and Cf priced as thin-oxide MOS capacitors and Cu as metal fingers. A thin-oxide C1 would leak microamperes onto the control node, so C1 and C2 must be metal capacitors, which brings `pll` near 29,000 um2. The routed controller takes a die of 1,369 um2 (`make flow` on b1277b2, layout).

| Settling run at tt (loop bench by hand on f569678, before the second cut; datasheet, Lock) | Ring tuning by band at tt, pump window shaded (`make tuning-plot` by hand on 7b17fd0) |
|---|---|
| ![Lock transient at tt](doc/plots/lock_transient_tt.png) | ![Tuning at tt](doc/plots/tuning_tt.png) |
| **Phase noise by source at tt (block bench of the clean-clone CI run on 5d1e62b, model estimate)** | **Routed controller, layers M1 to M7 (`make flow` on b1277b2, layout)** |
| ![Phase noise by source at tt](doc/plots/phase_noise_tt.png) | ![Routed controller](doc/plots/routed_logic.png) |

## Modes

You run the PLL through the registers of `pll_ctrl`, written and read on `ref_clk` (datasheet, Registers). Write N to RATIO, release `rst_ni` with the reference running and no override set, and wait for STATUS bit 0. The sequencer precharges the control node, picks the band in a binary search of three trials and acquires lock with the output on the reference, then puts the output on the ring. The model gives 3.43 to 3.69 us from reset to lock over the corners, against a limit of 10 us (datasheet, Start-up).

| mode | entered by | what it does |
|---|---|---|
| PLL | lock after start-up | The output is the ring's clock. A loss of lock goes back to acquisition on the reference. |
| bypass | MODE bit 0 | The output is the reference, while the loop keeps running and keeps its lock. |
| holdover | the reference stopping in lock | Pump and plates are held and every code frozen, with the output within 1% for 10 us. Lock resumes 256 reference cycles after the reference returns. |
| park | the reference stopping before lock | The output is held low and the control node precharged. Start-up begins again 256 reference cycles after the reference returns. |
| calibration | MODE bit 1, in lock with no override | The modulator code walks to the code at which the replica tolerates the longest path. STATUS bit 3 means done and bit 4 failed. Clear MODE bit 1 before the next run. |
| phase calibration | MODE bits 1 and 2 | The pair of modulator code and phase code walks in rounds. STATUS bit 9 is set if it ended on its bound of 12 rounds. |
| warm restart | MODE bit 3 | A new N tries the band stored for it and walks to its stored pair once locked, 2.66 to 4.07 us from a new N to lock in the model. MODE bit 4 clears the table. |
| overrides | bit 4 of BAND or ICODE, bit 5 or 8 of SENS | A fixed band, pump current, modulator code or phase code. A code override is walked one unit at a time. |

A new N restarts start-up with the output on the reference. Set the replica's static `tap[3:0]` at integration so that, at code 0, its error edge lies low in the trim range (datasheet, Calibration). Until `cal_done`, a re-calibration puts neighbour pairs on the plates for about 100 us each, so keep a margin for the worst neighbour of the stored pair, 1.0 to 1.8% of fmax at tt and 4.0 GHz (datasheet, Frequency changes). The [controller guide](doc/controller.rst) gives every rule of the sequencer, lock detection, calibration, phase mode, warm restart and loss of the reference.

## Using it

You need ngspice 45, Python 3.11, Verilator, Icarus, Yosys, the stock OpenROAD flow under `$FLOW_HOME` and the ASAP7 kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command installed on the design machines. It is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is on `signoff/pending`.

| command | what it does |
|---|---|
| `make test` | everything that CI runs: the unit tests beside `signoff run signoff/pll.toml`, then each bench command's ngspice CPU and the open items |
| `make blocks CORNER=ss` | the block bench at one corner through `signoff sim`, as are `make glitch` (about 8 CPU-minutes) and `make spine` (about 10) |
| `make loop CORNER=ss` | the loop bench at one corner by hand (about 20 minutes at tt) |
| `make loop-plot CORNER=ss` | the same, then the lock-transient plot in `doc/plots/` (`make` alone does it at tt) |
| `make logic` | the controller's logic bench by hand (Verilator, Icarus and Yosys, about half a CPU-minute) |
| `make flow` | the controller through the stock OpenROAD flow and OpenSTA at both library corners, by hand (about 20 CPU-minutes) |
| `make tuning-plot CORNER=tt` | the pump's window and the ring's tuning by band, drawn to `doc/plots/tuning_CORNER.png` (about 15 CPU-minutes) |
| `make power-sweep` | the supply power of ring and vco_bias over the whole control range at ff (about 5 CPU-minutes) |
| `make crossings` | each block's shortest bench and the model at the four corner crossings, outside signoff, into `doc/crossings_results.toml` |
| `make datasheet-rows RUN="..."` | the datasheet's table of rows and its power plot, from the signoff run in `build/signoff/pll`, naming it as given |
| `make margins RUN="..."` | the page of doubled wire loads from the same run |
| `make area` | the area by block from the netlists, priced with the kit figures that `make moscap` measures in ngspice |
| `make spur-mismatch` | the reference spur and static phase offset at tt and ss with the glitch bench's three mismatch seeds (about 15 CPU-minutes) |
| `make pump-noise` | the pump's output noise by device at tt, against the first cut's netlist |
| `make bench-cpu` | each bench command's ngspice CPU from the logs of the last signoff run |

Every target first builds a virtual environment in `.venv` from the pinned `requirements.txt`. The faults check of `signoff run` applies the four planted faults of `tests/faults/` to a copy of the project, and each must fail its row: the pump's dn driver ignoring hold (holdover), the guard delay cell's long device typed a decade short (the guard mode of the command bench at tt), the loss-of-lock comparison off by one (logic_bench), and `fb_clk` created on a misspelt port in the flow's constraints (logic_constrained). No fault is planted on the glitch bench, because both circuit faults already sit on transistor benches and one there would rerun that bench at every corner, about 40 CPU-minutes.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, with the reasons for its sizes beside the devices |
| `benches/` | the command bench (`pll_bench.py`) and its parts in `pllbench/`, the sens_cal harness (`spine/`), the logic bench (`logic_bench.py`, `logic/`), the flow bench (`flow_bench.py`, `flowbench/`), the corner crossings, the margin page, behavioural stand-ins, plots |
| `nowdroop/` | waveform measurements, the phase-domain model and the calibration model with its Verilator build of sens_cal |
| `rtl/` | the controller `pll_ctrl`, one module a file, and the constants package that the model reads too |
| `flow/` | the controller's flow settings and constraints, its OpenSTA script and the layout picture's generator |
| `sizing/` | the gm/ID and delay table generator and its committed tables |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurements and the model, the inputs that the project writes (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | the documents below and their plots |

| document | contents |
|---|---|
| [datasheet](doc/datasheet.rst) | ports, registers, modes, start-up, frequency changes, calibration, tuning, lock, noise, power, every specification row, open items |
| [controller guide](doc/controller.rst) | the controller's modules and rules, its logic bench and its physical flow |
| [corner crossings](doc/crossings.rst) | each block at four crossings of the corners, outside CI |
| [doubled wire loads](doc/wire_doubling.rst) | every row's margin at ss and at ss_wire2x |
| [design review](doc/design_review.rst) | the findings on the architecture, their fixes and what covers them |
| [design failures](doc/failures.rst) | each failure of the design, benches and CI runs, with its cause and fix |

## CI time

CI runs `.ci/run`, which installs the system packages it needs, calls `make test` and prints the whole run's wall time and CPU at its end. CI has 120 minutes and may land on a machine of 2 cores, so the run aims at 30 minutes of wall time on 8 cores, is held within 45, and aims at 200 CPU-minutes with every corner in. Most of the CPU is ngspice, and `make bench-cpu` gives it by bench command.

| run | commit | result | wall time | CPU | ngspice CPU |
|---|---|---|---|---|---|
| clean-clone CI run, 8 cores with nothing else running | f0e6501 | `SIGNOFF OPEN pll`, lock 2 of 2, 1,017 unit tests, spec 31 of 35 in 1,013 s (the four rows over mismatch open as not built), faults 4 of 4 in 58 s | 18.2 min | 136.3 CPU-min | 114.4 CPU-min |
| clean-clone CI run, the same machine | 494b82d | `SIGNOFF PASS pll`, 1,017 unit tests, spec 31 of 31 in 1,120 s, faults 4 of 4 in 55 s, every row's figure as on 41e48e9 | 19.9 min | 150.5 CPU-min | 127.6 CPU-min |
| clean-clone CI run, the same machine | 41e48e9 | `SIGNOFF PASS pll`, 1,016 unit tests, spec 31 of 31 in 1,095 s, faults 4 of 4 in 58 s | 19.6 min | 147.8 CPU-min | 124.4 CPU-min |
| clean-clone CI run, the same machine | cc862dc | `SIGNOFF FAIL pll`, the block bench stopped at ff (design failure note "CI run on cc862dc: the bias settling deck stopped at ff") | 20.0 min | 150.0 CPU-min | 124.5 CPU-min |

The earlier runs, some of which printed more than 200 CPU-minutes, and the cuts that brought the CPU within its aim are in the design failures (CI: CPU over its aim of 200 CPU-minutes).
