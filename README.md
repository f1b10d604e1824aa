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

Every figure below is from the schematic (ASAP7 BSIM-CMG models in ngspice 45, every net with its estimated wire load), not from an extracted layout. The block figures come from the command bench `benches/pll_bench.py blocks`, run through `signoff sim signoff/pll.toml blocks --corner tt` at tt and by hand (`--hand ss`, `--hand ff`, `--hand ss_wire2x`) at the other corners. CI runs the same bench at every corner through `signoff run`.

| row (limit) | tt | ss | ff | ss_wire2x | run |
|---|---|---|---|---|---|
| range_low, lowest band at the pump window's bottom (at most 3.0 GHz) | 1.03 | 0.78 | 1.37 | 0.77 | bench blocks, schematic |
| range_high, highest band at the window's top (at least 4.5 GHz) | 8.30 | 6.41 | 9.87 | 6.34 | bench blocks, schematic |
| band_overlap (at least 10%) | 93.7 | 91.5 | 95.0 | 91.1 | bench blocks, schematic |
| sensitivity_low, code 0 at 150 MHz (at most 0.5 %/%) | 0.29 | 0.29 | 0.17 | 0.29 | bench blocks, schematic |
| sensitivity_high, code 15 at 150 MHz (at least 1.8 %/%) | 2.47 | 2.24 | 2.40 | 2.19 | bench blocks, schematic |
| divider_headroom (at least 0%) | 40 | 81 | 19 | 83 | bench blocks, schematic |
| power at 4.0 GHz (at most 20 mW, tt only) | 0.63 | | | | bench blocks, schematic, sum of block supplies |
| lock_typical, settled phase error (at most 25 ps, tt) | not met | | | | bench loop by hand, settling run stops |
| lock_start, start phase error (at least 200 ps) | not met | | | | bench loop by hand, settling run stops |

The divider's headroom is a lower bound, because its bench stops searching at 12 GHz, where every ratio still divides. The pump's compliance window, over which the ring's range is taken, is 0.145 to 0.62 V at tt, 0.155 to 0.58 V at ss and 0.145 to 0.655 V at ff (up/dn mismatch within 5% and each current within 10%). The power is the sum of the supply power of ring, vco_bias, pump with bias, PFD, divider and clock switch at 4.0 GHz, each from its own bench; the modulator, guard and filter draw leakage only and are not in the sum.

At the lock points of 3.0, 4.0 and 4.5 GHz the ring's gain K is 3.36 to 3.64 /V at tt, 3.05 to 3.45 /V at ss and 3.43 to 4.52 /V at ff, and its own supply sensitivity S0 is 0.12 to 0.29 %/%. K at ss is below the 3.4 /V that the architecture assumes, but the code-15 sensitivity still holds with 0.44 %/% to spare.

Rows of the phase-domain model (bandwidth, phase margin, jitter, holdover, cold start, model agreement), the glitch bench, the logic and its flow, and the spine are not built yet and stand open on `signoff/pending`, each with its reason.

## The closed loop

The closed loop is not yet signed off. On transistors the whole PLL is about 1,000 devices, and ngspice with KLU needs about 13 s of CPU for each nanosecond, so the 290 ns that the loop needs to settle from a 250 ps phase error would take over an hour a corner (hand runs at tt). The loop bench (`make loop`) therefore makes the two runs that the specification allows. The settling run keeps the PFD, guard, bias, pump, filter, modulator and reference receiver on transistors, with the oscillator and divider replaced by a stand-in fitted at the same corner to the ring bench's lock point and gain. Ten reference cycles with every block on transistors, started at the lock voltage, then show the divider's count and the sign of the correction.

The settling run at tt still stops in ngspice with "timestep too small" at the reference driver after 12 reference cycles, so neither run has yet given a figure, and the bench is kept out of `signoff run`. A loop closed with every block behavioural at tt (`make behavioural`, run by hand before the transistor blocks were in, about 4.5 minutes of CPU) settled from 286 ps to a mean of 20.6 ps over its last 20 cycles.

## Using it

You need ngspice 45, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command installed on the design machines. It is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is on `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the loop bench at tt by hand and writes the lock-transient plot to `doc/plots/` (its settling run does not complete yet) |
| `make test` | everything that CI runs: the unit tests, `signoff run signoff/pll.toml` and the open-items list |
| `make blocks CORNER=ss` | the block bench at one corner, through `signoff sim` |
| `make loop` | the loop bench at tt by hand |
| `make behavioural` | the loop closed on the behavioural stand-ins of `benches/behavioural/` |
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
