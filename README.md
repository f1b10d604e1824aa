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

RESULTS_TABLE

## Using it

You need ngspice 45, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command installed on the design machines. It is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is on `signoff/pending`.

| command | what it does |
|---|---|
| `make` | closes the loop on transistors at tt and writes the lock-transient plot to `doc/plots/` |
| `make test` | everything that CI runs: the unit tests, `signoff run signoff/pll.toml` and the open-items list |
| `make blocks CORNER=ss` | the block bench at one corner, through `signoff sim` |
| `make loop CORNER=tt` | the closed-loop bench at one corner, through `signoff sim` |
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
