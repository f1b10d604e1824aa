# nowdroop-tracking-pll

nowdroop-tracking-pll is the core clock generator of a many-core processor on ASAP7 at 0.7 V. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12 to 18, giving 3.0 to 4.5 GHz, and whose output period follows first-droop supply resonance (100 to 300 MHz) by a programmable amount. A capacitive modulator of 15 unit capacitors couples a chosen share of the supply onto the control node, above the loop bandwidth, so that the clock period stretches with the datapath when the supply droops. The IP is a pre-layout design on the kit's predictive 0.7 V FinFET models, with every analog block hand-written as a SPICE subcircuit in `spice/`.

```
            +-----+   up/dn   +------+ icp  +--------+  vctrl  +----------+  vbn,vbp  +------+  vco
 ref_in --->| pfd |---------->| pump |----->| filter |-------->| vco_bias |---------->| ring |--+---> clock_switch ---> spine
            +-----+           +------+      +--------+         +----------+           +------+  |        ^ ref_in
             ^  |  ref_guard ---^ hold           | modulator (15 units, k to vdd, 15-k to vss)    |
             |  +-> ref_guard                    |                                                  |
             +-------------------- fb ---------- divider (12..18) <---------------------------------+
```

## Results

Every figure below is from the schematic (ASAP7 BSIM-CMG models in ngspice 45, every net with its estimated wire load), not from an extracted layout. All of them come from one `signoff run signoff/pll.toml` on a clean clone through `.ci/run` (commit 13857ff, 33 min 43 s of wall time on 8 cores), which runs the command bench `benches/pll_bench.py`: mode blocks at every corner and mode loop at tt.

| row (limit) | tt | ss | ff | ss_wire2x | run |
|---|---|---|---|---|---|
| range_low, lowest band at the pump window's bottom (at most 3.0 GHz) | 1.03 | 0.78 | 1.37 | 0.77 | signoff run, bench blocks, schematic |
| range_high, highest band at the window's top (at least 4.5 GHz) | 8.30 | 6.41 | 9.87 | 6.34 | signoff run, bench blocks, schematic |
| band_overlap (at least 10%) | 93.7 | 91.5 | 95.0 | 91.1 | signoff run, bench blocks, schematic |
| sensitivity_low, code 0 at 150 MHz (at most 0.5 %/%) | 0.29 | 0.29 | 0.17 | 0.29 | signoff run, bench blocks, schematic |
| sensitivity_high, code 15 at 150 MHz (at least 1.8 %/%) | 2.48 | 2.25 | 2.40 | 2.19 | signoff run, bench blocks, schematic |
| divider_headroom (at least 0%) | 40 | 81 | 19 | 83 | signoff run, bench blocks, schematic |
| power at 4.0 GHz (at most 20 mW, tt only) | 0.63 | | | | signoff run, bench blocks, schematic, sum of block supplies |
| lock_typical, settled phase error (at most 25 ps, tt) | 15.5 | | | | signoff run, bench loop, settling run, schematic |
| lock_start, start phase error (at least 200 ps) | 227.1 | not run | not run | not run | signoff run, bench loop, settling run, schematic |

The divider's headroom is a lower bound, because its bench stops searching at 12 GHz, where every ratio still divides. The pump's compliance window (same run), over which the ring's range is taken, is 0.145 to 0.62 V at tt, 0.155 to 0.58 V at ss and 0.145 to 0.655 V at ff (up/dn mismatch within 5% and each current within 10%). The power is the sum of the supply power of ring, vco_bias, pump with bias, PFD, divider and clock switch at 4.0 GHz, each from its own bench; the modulator, guard and filter draw leakage only and are not in the sum.

At the lock points of 3.0, 4.0 and 4.5 GHz (same signoff run, bench blocks, schematic) the ring's gain K is 3.36 to 3.64 /V at tt, 3.05 to 3.45 /V at ss, 3.43 to 4.52 /V at ff and 2.88 to 3.93 /V at ss_wire2x, and its own supply sensitivity S0 is 0.12 to 0.31 %/%. K at ss and ss_wire2x falls below the 3.4 /V that the architecture assumes, but the code-15 sensitivity still holds, with 0.45 %/% to spare at ss and 0.39 at ss_wire2x.

Rows of the phase-domain model (bandwidth, phase margin, jitter, holdover, cold start, model agreement), the glitch bench, the logic and its flow, and the spine are not built yet and stand open on `signoff/pending`, each with its reason.

## The closed loop

On transistors the whole PLL is about 1,000 devices, and ngspice with KLU needs 17 to 19 s of CPU for each nanosecond at a 2 ps step (hand runs at tt), so the 320 ns that the loop needs to settle from a 230 ps phase error would take well over an hour a corner. The loop bench therefore makes the two runs that the specification allows, side by side, and both must pass:

- The settling run keeps the reference receiver (driven by a kit inverter with 20 ps edges), PFD, guard, bias, pump, filter and modulator on transistors, with vco_bias, ring and divider replaced by one stand-in fitted at the same corner to the ring bench's lock point and gain (K = d ln f / d vctrl). It starts with vctrl and the top of C1 preset to the lock voltage, band and icode preset, N = 16, and the reference leading the first fb edge after the reset by 230 ps, and runs 72 reference cycles. Its time step is held near 1.6 ps around each edge and may grow to 20 ps between them (design failure note "Loop: settling run stopped at the twelfth reference edge").
- Ten reference cycles with every block on transistors, started at the lock voltage with fb lagging, must show 16 vco cycles in every fb period and vctrl moving the way that cuts the error.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

Settling run at tt (schematic, hand run `benches/pll_bench.py loop --hand tt`): the phase error starts at 227.1 ps, grows for four cycles while the pump's first pulses pull vctrl down, then settles to a mean of 15.5 ps over the last 20 cycles, with a slow tail set by the filter zero (R C1 = 140 ns). The run took 1,322 s of ngspice CPU; the whole loop bench at tt took 27 min of wall time on a machine busy with five to nine other ngspice runs on 8 cores. In the same bench run the ten transistor cycles took 1,278 s of CPU: no fb periods off the count, start error +100.6 ps, end error +44.8 ps, vctrl up by 0.51 mV. In CI (`signoff run` through `.ci/run` on a clean clone, alongside the block bench at four corners) the two runs gave the same figures in 1,621 and 1,604 s of CPU, and the loop bench took 33 minutes of wall time. The loop runs at tt alone in CI; at ss, ff and ss_wire2x the two runs would cost about as much again each, so lock_corners and lock_start stay open there.

### Swap sequence

The loop was first closed on behavioural blocks fitted to the plan (pump 37.5 uA, filter 1 kohm, 140 pF and 0.2 pF, oscillator stand-in at 4 GHz with K = 4 /V), and the blocks were then swapped for transistors one at a time (`make swaps`, hand runs at tt, schematic). No swap broke lock.

| step | on transistors | start error (ps) | settled error (ps) | CPU (s) |
|---|---|---|---|---|
| 0 | none but the receiver's stand-in, two kit inverters | 226.5 | 11.7 | 44 |
| 1 | pfd | 227.4 | 15.1 | 369 |
| 2 | + pump, bias | 228.1 | 15.3 | 331 |
| 3 | + filter | 228.3 | 14.3 | 352 |
| 4 | + ref_guard | 228.3 | 16.1 | 580 |
| 5 | + ref_buffer (the project's own inverters) | 227.1 | 15.8 | 436 |
| 6 | + modulator (the settling run's set, with the ring's fitted K of 4.07 /V) | 227.1 | 15.5 | 1,322 |

From step 2 on, the error first grows by about 20 ps over four cycles: with the transistor pump and bias, vctrl falls by about 0.3 mV over the first reference cycles instead of rising, so the first pump pulses after the idle reset deliver net negative charge. The cause inside the pump has not been analysed; the loop turns after four cycles and settles.

## Using it

You need ngspice 45, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command installed on the design machines. It is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is on `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the loop bench at tt by hand (about 27 minutes) and writes the lock-transient plot to `doc/plots/` |
| `make test` | everything that CI runs: the unit tests, `signoff run signoff/pll.toml` and the open-items list |
| `make blocks CORNER=ss` | the block bench at one corner, through `signoff sim` |
| `make loop` | the loop bench at tt by hand |
| `make swaps` | the swap sequence: the loop on the fitted stand-ins, with blocks swapped for transistors one at a time |
| `make tables` | regenerates the gm/ID and delay tables in `sizing/tables/` |

CI runs `.ci/run`, which installs the Python packages into a virtual environment of the checkout and calls `make test`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, with the reasons for its sizes beside the devices |
| `benches/` | the command bench (`pll_bench.py`) and its parts in `pllbench/`, behavioural stand-ins, plots |
| `nowdroop/` | waveform measurements, later the phase-domain model |
| `sizing/` | the gm/ID and delay table generator and its committed tables |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review table, design failures, plots |
| `tests/` | unit tests of the measurements; `tests/cases/` holds inputs the project writes |
