Corner crossings
================

The four corners that signoff runs move process, supply, temperature and the passives together. Slow transistors go with 0.665 V, 105 C and passives 20% high, and fast transistors with 0.735 V, 0 C and passives 20% low. The specification's ranges also allow the same transistors with the other end of temperature, supply or passive spread. The crossings below take four such cases, and each block's shortest bench runs once at each of them, outside CI. A block that stops working or misses one of its budgets at a crossing is listed here as open until the circuit is mended.

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - transistors
     - temperature
     - supply
     - res_scale and cap_scale
     - case
   * - ``ss_cold``
     - ss
     - 0 C
     - 0.665 V
     - 1.2
     - slow and cold
   * - ``ff_hot_low_supply``
     - ff
     - 105 C
     - 0.665 V
     - 0.8
     - fast and hot at low supply
   * - ``ss_small_passives``
     - ss
     - 105 C
     - 0.665 V
     - 0.8
     - passives low against slow transistors
   * - ``ff_large_passives``
     - ff
     - 0 C
     - 0.735 V
     - 1.2
     - passives high against fast transistors

wire_scale is 1.0 at every crossing.

Running the crossings
---------------------

``make crossings`` runs ``benches/crossings.py`` over the four crossings, one after another, and writes ``doc/crossings_results.toml``. That file is committed with the figures, verdicts, ngspice CPU and the commit and date of the run. The script prints each block's verdict as it ends and a table of every verdict at the end, and it exits non-zero when any block does not work. To run one crossing, name it::

   NGSPICE_SLOTS=3 .venv/bin/python benches/crossings.py ss_cold

Its record is then written to ``build/crossings/results.toml``. To run some blocks only, name them with ``--blocks``. The blocks they take figures from run as well (the ring takes the pump's window, vco_bias and the divider take the ring's figures, and the model block takes the pump's, the guard's and the ring's). A run of chosen blocks that writes into an existing results file keeps every other block of that file, and each block in the file names the commit and date of the run that made it. For example, this reruns the pump, guard, ring, vco_bias and model blocks at every crossing and keeps the divider, clock switch and modulator of the earlier run::

   NGSPICE_SLOTS=2 .venv/bin/python benches/crossings.py --blocks vco_bias model --results doc/crossings_results.toml

``NGSPICE_SLOTS`` sets how many ngspice runs go at once (one a core when it is unset). The decks, logs and waveforms of each block are kept in ``build/crossings/CROSSING/BLOCK``. When a bench repeats a failed run at a finer step, the log of every failed attempt is kept beside it as ``NAME.attemptN.log``.

The script builds each block's corner with ``Context.by_hand`` from the transistor corner of the locked limits, with the temperature, supply and ``res_scale`` and ``cap_scale`` of the crossing in place of the corner's own. Every run calls the existing benches, so the decks are the same as in the block bench.

What runs
---------

.. list-table:: Runs and budgets
   :header-rows: 1
   :widths: 14 40 46

   * - block
     - run
     - budgets judged
   * - pump, bias, filter
     - ``pump.measure``: up and dn currents over vctrl, held leakage, bias settling, precharge switch and precharge time
     - compliance window (up and dn within 5% of each other and 10% of their centre values) reaching from 0.20 V or lower to 0.50 V or higher, held leakage below 6 nA, bias settled within 0.5 us, precharge switch below 750 ohm and its leakage below 2 nA, C1 precharged within the sequencer's 1 us wait
   * - pfd, ref_guard
     - ``pfd.measure``: the PFD over phase offsets, then the guard sequence
     - no dead zone (fb 5 ps late gives more up than dn, and 5 ps early more dn than up), the guard sequence without a fault, and ``pfd.guard_budget``: t_guard 0.4 to 0.6 ns, t_late 1.2 to 1.8 ns, returned charge within 10%, reset pulse 40 to 80 ps
   * - ring
     - every band at both ends of the pump window that the pump run gives, and band 7 with vctrl at the supply (17 points in 9 decks)
     - range_low at most 3.0 GHz, range_high at least 4.5 GHz, band_overlap at least 10%
   * - vco_bias
     - the noise bench's leakage deck, then ``noise.measure_bias``, at the 4.0 GHz lock point
     - input leakage below 1 nA, bandwidth above 1 GHz, input noise below 4.1 nV/rtHz at 1 MHz and at 10 MHz
   * - divider
     - ``divider.highest_ghz`` at every ratio from 12 to 18
     - divider_headroom at least 0% against the ring's band 7 with vctrl at the supply
   * - clock_switch, ref_buffer
     - ``divider.switch_min_pulse``: the reference through ref_buffer, then vco, the reference again and parked low
     - no high or low time at out below 40% of the shorter period, and out following each selection
   * - modulator
     - ``sensitivity.measure_modulator``: the crossing deck with its fifteen units, then the drive deck
     - plate crossing (10% to 90%) at least 1 us, plate settled (to 2% of the supply from the rail) within the slew time (1,250 reference cycles, 5 us, read from the controller's package), settled driver below 100 ohm
   * - model
     - a lock run of the ring near the 4.0 GHz point of the band ends, ``noise.measure`` at the lock voltage it gives, then the phase-domain model on the pump, guard, ring and noise figures of the same crossing
     - holdover at most 1%, the 5% supply step at code 15 and the 0.07 V supply step at code 15 with the guard's stand-down each with no hold longer than one reference period and no slipped cycle, jitter at most 4 ps (model estimate)

The budgets are those of the second cut, which brought the filter, pump and modulator to half their impedance level (a = 2) and vco_bias to half its current (D = 2). The held leakage is 3 nA times a, the precharge switch 1.5 kohm over a with its leakage 1 nA times a, and the settled driver 200 ohm over a. The vco_bias noise budget is restated for D = 2.

The ring run gives range_low, range_high and band_overlap as the block bench defines them, because those come from the ends of the pump window there too. It skips the block bench's five-point tuning curves. The 4.0 GHz point for vco_bias lies on a straight line in log f between the two ends of the band whose lock voltage is nearest the window's centre. The tuning curve bends over the window, so this point can lie some tens of millivolts from the true lock voltage.

The model block measures what the block bench's model rows take at the 4.0 GHz lock point. Its lock run simulates the ring in that band with vctrl 20 mV either side of the band ends' point and with the supply 1% either side, which gives K, S0 and the lock voltage as the block bench's ring run does. Every noise source (vco_bias, the ring's impulse sensitivity and device noise, and the pump) is then measured at the lock voltage. The model runs the block bench's cases with these figures:

- holdover, the reference lost in steady lock and at the start of a plate crossing, with the held leakage of the pump and the precharge switch (``model_rows.holdover``, the 1 us fastest crossing),
- the 5% supply step in lock at code 15, with the guard as it is in lock,
- the 0.07 V supply step at code 15 (0.665 to 0.735 V) with the guard's stand-down,
- jitter from 10 kHz to 100 MHz at 4.0 GHz (``model_rows.jitter_row``, an estimate).

The guard's timing in the model is the guard sequence's own at the same crossing, so a t_guard or t_late outside its budget is carried into the cases. The divider bench climbs rungs about 25% apart from 20 GHz until the divider fails, and it gives a lower bound only when every ratio divides at its top rung of 32 GHz (design failure "Divider bench: a search cap reported as the divider's limit"). The earlier divider runs on 5690f56 stopped at a grid top of 12 GHz. ref_buffer has no run of its own. It is covered by the clock switch run, in which the switch's output must show the reference before and after the vco.

.. list-table:: Verdicts
   :header-rows: 1

   * - verdict
     - meaning
   * - works
     - Every budget of the block is met.
   * - misses
     - A budget is missed, the bench found a fault, or an ngspice run ended with a measure that found no value.
   * - stops ngspice
     - The block's last ngspice run stalled or aborted (timestep too small, no operating point).
   * - not run
     - A run that the block needs from another block gave nothing.
   * - not judged
     - The block ran, but the figure that it is judged against is missing.

A stall, a failed measure and a missing figure are never counted as a pass.

Results
-------

Every figure below is from the schematic (ASAP7 BSIM-CMG models in ngspice, every net with its estimated wire load), and jitter is a model estimate. The figures come from three runs of ``benches/crossings.py``, and ``doc/crossings_results.toml`` names the run of every block:

- ``--folder build/crossings_w3 --results doc/crossings_results.toml --blocks divider clock_switch`` on 762153e, started 2026-12-23 05:23 UTC with ``NGSPICE_SLOTS=4``, for the divider and the clock switch and for the pump and the ring that the divider takes figures from, at every crossing,
- ``--blocks pump pfd ring vco_bias modulator model --results doc/crossings_results.toml`` on 5d1e62b, started 2026-12-22 21:08 UTC with ``NGSPICE_SLOTS=3``, for vco_bias and the modulator at every crossing and for the guard and the model at the other three,
- ``ss_cold --blocks pfd model --results doc/crossings_results.toml`` on f7cee44, started 2026-12-22 21:49 UTC with ``NGSPICE_SLOTS=3``, for the guard and the model at ss_cold.

The second cut (582b19e to 5d1e62b) scaled the ring by M = 4, vco_bias to half its current (D = 2), and the filter, pump and modulator to half their impedance level (a = 2). It also doubled the PFD's outputs, the guard's ret NOR and pll's hold gate. The divider and the clock switch are not part of it. Their rows are from the run on 762153e, whose netlists differ from those of 5d1e62b only in the comments beside the devices, so the divider's headroom is taken against the second cut's ring. That run repeats every pump and ring figure of the runs on 5d1e62b and f7cee44 to the digits recorded, so the vco_bias and model rows sit on the present pump and ring rows.

The pump's pass switches went from 2 to 4 fins after every run recorded here (f7d6e2f). They carry no current, and holdover at ff and 105 C, the row that the pump's leakage sets, moved from 0.5467% in the clean-clone CI run on 99791f3 to 0.5464% in the one on 41e48e9, so the pump rows below were not run again.

Of what the crossings run, f7cee44 changes the PFD bench alone. It loads the PFD's and the guard's outputs with 1 fF each for the doubled pump drivers, a heavier load than on 5d1e62b, and it adds a last attempt of the guard deck (see "The guard deck at ss_cold" below). The pfd row at ss_cold was therefore taken with the heavier load, and the rows at the other crossings with the lighter one. The ring gave the same 4.0 GHz point at ss_cold in every run (band 7 at 0.384 V). The record of the run on f7cee44 says "with uncommitted changes", because the results file that the run writes into was not yet committed and the venv link of its worktree was untracked.

.. list-table:: Verdicts (schematic)
   :header-rows: 1

   * - block
     - ss_cold
     - ff_hot_low_supply
     - ss_small_passives
     - ff_large_passives
   * - pump, bias, filter
     - works
     - works
     - works
     - works
   * - pfd, ref_guard
     - works
     - works
     - works
     - works
   * - ring
     - works
     - works
     - works
     - works
   * - vco_bias
     - works
     - works
     - works
     - works
   * - divider
     - works
     - works
     - works
     - works
   * - clock_switch, ref_buffer
     - works
     - works
     - works
     - works
   * - modulator
     - works
     - works
     - works
     - works
   * - model
     - works
     - works
     - works
     - works

.. list-table:: ss_cold (schematic)
   :header-rows: 1
   :widths: 16 14 50 8 12

   * - block
     - verdict
     - figures
     - run
     - ngspice CPU
   * - pump, bias, filter
     - works
     - window 0.14 to 0.59 V, up 58.4 uA, mismatch -0.21%, held leakage -0.031 nA, bias settles in 0.031 us, switch 263 ohm, its leakage -0.054 nA, precharge 0.69 us
     - 762153e
     - 9 s
   * - pfd, ref_guard
     - works
     - +5.11 and -5.11 ps at +5 and -5 ps, gain error 0.7%, reset 69.3 ps, t_guard 0.521 ns, t_late 1.372 ns, returned charge -1.5%
     - f7cee44
     - 103 s
   * - ring
     - works
     - range_low 1.611 GHz, range_high 7.559 GHz, band_overlap 99.1%, band 7 at the supply 8.186 GHz, 4.0 GHz in band 7 at 0.384 V
     - 762153e
     - 71 s
   * - vco_bias
     - works
     - leakage 0.0073 nA, bandwidth 7.84 GHz, input noise 2.78 nV/rtHz at 1 MHz and 2.23 at 10 MHz
     - 5d1e62b
     - 1 s
   * - divider
     - works
     - odd ratios divide at 16 GHz and fail at 20 GHz, even ratios divide at 25 GHz, headroom 95.5% against the ring row
     - 762153e
     - 487 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.4%
     - 762153e
     - 22 s
   * - modulator
     - works
     - crossing 3.00 us up and 3.13 us down, settled 3.86 us up and 4.02 us down, driver 63 ohm pulling down and 66 ohm pulling up, held plate drift -0.1 mV
     - 5d1e62b
     - 203 s
   * - model
     - works
     - lock at 0.359 V in band 7, K 4.20 /V, S0 +0.19 %/%; holdover 0.343% in steady lock and 0.267% at a plate crossing; 5% step: longest hold 0.094 periods, 0 slipped cycles; 0.07 V step with stand-down: longest hold 0.077 periods, 0 slipped cycles; pump noise 23.1 pA/rtHz at 1 MHz with up and dn on; jitter 1.92 ps (estimate)
     - f7cee44
     - 206 s

.. list-table:: ff_hot_low_supply (schematic)
   :header-rows: 1
   :widths: 16 14 50 8 12

   * - block
     - verdict
     - figures
     - run
     - ngspice CPU
   * - pump, bias, filter
     - works
     - window 0.155 to 0.575 V, up 91.7 uA, mismatch -0.17%, held leakage 0.73 nA, bias settles in 0.0068 us, switch 151 ohm, its leakage -1.36 nA, precharge 0.30 us
     - 762153e
     - 8 s
   * - pfd, ref_guard
     - works
     - +5.09 and -5.10 ps at +5 and -5 ps, gain error 0.6%, reset 56.7 ps, t_guard 0.507 ns, t_late 1.415 ns, returned charge +4.8%
     - 5d1e62b
     - 55 s
   * - ring
     - works
     - range_low 2.078 GHz, range_high 8.296 GHz, band_overlap 99.3%, band 7 at the supply 9.063 GHz, 4.0 GHz in band 0 at 0.366 V
     - 762153e
     - 73 s
   * - vco_bias
     - works
     - leakage 0.015 nA, bandwidth 7.80 GHz, input noise 2.49 nV/rtHz at 1 MHz and 2.23 at 10 MHz
     - 5d1e62b
     - 1 s
   * - divider
     - works
     - odd ratios divide at 20 GHz and fail at 25 GHz, even ratios divide at 32 GHz (the search's top rung), headroom 120.7% against the ring row
     - 762153e
     - 138 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.8%
     - 762153e
     - 22 s
   * - modulator
     - works
     - crossing 1.15 us up and 1.26 us down, settled 1.55 us up and 1.69 us down, driver 50 ohm pulling down and 49 ohm pulling up, held plate drift -1.4 mV
     - 5d1e62b
     - 167 s
   * - model
     - works
     - lock at 0.329 V in band 0, K 3.79 /V, S0 -0.18 %/%; holdover 0.483% in steady lock and 0.436% at a plate crossing; 5% step: longest hold 0.000 periods, 0 slipped cycles; 0.07 V step with stand-down: longest hold 0.027 periods, 0 slipped cycles; pump noise 26.8 pA/rtHz at 1 MHz with up and dn on; jitter 1.64 ps (estimate)
     - 5d1e62b
     - 125 s

.. list-table:: ss_small_passives (schematic)
   :header-rows: 1
   :widths: 16 14 50 8 12

   * - block
     - verdict
     - figures
     - run
     - ngspice CPU
   * - pump, bias, filter
     - works
     - window 0.165 to 0.565 V, up 84.2 uA, mismatch -0.43%, held leakage 0.95 nA, bias settles in 0.013 us, switch 254 ohm, its leakage -0.89 nA, precharge 0.42 us
     - 762153e
     - 10 s
   * - pfd, ref_guard
     - works
     - +5.09 and -5.10 ps at +5 and -5 ps, gain error 0.5%, reset 76.5 ps, t_guard 0.554 ns, t_late 1.505 ns, returned charge +3.5%
     - 5d1e62b
     - 60 s
   * - ring
     - works
     - range_low 1.893 GHz, range_high 6.885 GHz, band_overlap 99.1%, band 7 at the supply 7.670 GHz, 4.0 GHz in band 7 at 0.381 V
     - 762153e
     - 70 s
   * - vco_bias
     - works
     - leakage 0.017 nA, bandwidth 6.51 GHz, input noise 3.24 nV/rtHz at 1 MHz and 2.71 at 10 MHz
     - 5d1e62b
     - 1 s
   * - divider
     - works
     - odd ratios divide at 16 GHz and fail at 20 GHz, even ratios divide at 25 GHz, headroom 108.6% against the ring row
     - 762153e
     - 131 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.2%
     - 762153e
     - 23 s
   * - modulator
     - works
     - crossing 1.20 us up and 1.37 us down, settled 1.60 us up and 1.83 us down, driver 74 ohm pulling down and 81 ohm pulling up, held plate drift 24.4 mV
     - 5d1e62b
     - 178 s
   * - model
     - works
     - lock at 0.351 V in band 7, K 3.49 /V, S0 -0.02 %/%; holdover 0.497% in steady lock and 0.453% at a plate crossing; 5% step: longest hold 0.000 periods, 0 slipped cycles; 0.07 V step with stand-down: longest hold 0.005 periods, 0 slipped cycles; pump noise 26.9 pA/rtHz at 1 MHz with up and dn on; jitter 1.91 ps (estimate)
     - 5d1e62b
     - 163 s

.. list-table:: ff_large_passives (schematic)
   :header-rows: 1
   :widths: 16 14 50 8 12

   * - block
     - verdict
     - figures
     - run
     - ngspice CPU
   * - pump, bias, filter
     - works
     - window 0.14 to 0.66 V, up 68.5 uA, mismatch -0.17%, held leakage -0.062 nA, bias settles in 0.010 us, switch 118 ohm, its leakage -0.10 nA, precharge 0.49 us
     - 762153e
     - 11 s
   * - pfd, ref_guard
     - works
     - +5.08 and -5.07 ps at +5 and -5 ps, gain error 0.5%, reset 47.2 ps, t_guard 0.439 ns, t_late 1.213 ns, returned charge +1.9%
     - 5d1e62b
     - 81 s
   * - ring
     - works
     - range_low 2.062 GHz, range_high 10.03 GHz, band_overlap 99.3%, band 7 at the supply 10.58 GHz, 4.0 GHz in band 0 at 0.373 V
     - 762153e
     - 93 s
   * - vco_bias
     - works
     - leakage 0.0064 nA, bandwidth 9.78 GHz, input noise 2.09 nV/rtHz at 1 MHz and 1.78 at 10 MHz
     - 5d1e62b
     - 1 s
   * - divider
     - works
     - odd ratios divide at 25 GHz and fail at 32 GHz, even ratios divide at 32 GHz (the search's top rung), headroom 136.3% against the ring row
     - 762153e
     - 189 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.9%
     - 762153e
     - 28 s
   * - modulator
     - works
     - crossing 2.64 us up and 2.80 us down, settled 3.37 us up and 3.57 us down, driver 40 ohm pulling down and 36 ohm pulling up, held plate drift -0.4 mV
     - 5d1e62b
     - 282 s
   * - model
     - works
     - lock at 0.338 V in band 0, K 4.29 /V, S0 -0.16 %/%; holdover 0.294% in steady lock and 0.243% at a plate crossing; 5% step: longest hold 0.142 periods, 0 slipped cycles; 0.07 V step with stand-down: longest hold 0.099 periods, 0 slipped cycles; pump noise 21.8 pA/rtHz at 1 MHz with up and dn on; jitter 1.56 ps (estimate)
     - 5d1e62b
     - 217 s

The divider's headroom is taken against band 7 at the supply in the ring row of the same crossing. Each ratio's figure is the highest rung that divides, and the next rung fails, so the divider's own limit lies between the two and the headroom is a lower bound within one rung (about 25%). The odd ratios fail first at every crossing, because the first cell divides by 3 once a cycle for them. The narrowest headroom is 95.5% at ss_cold. The runs on 5690f56, with the first cut's ring and the 12 GHz grid top, gave lower bounds of 14.3 to 57.8%.

In the model rows the lock voltage, K and S0 are those of the lock run, and the holdover, supply steps and jitter come from the phase-domain model on the figures of the same crossing. At ss_cold the 1.92 ps of jitter takes 1.07 ps from the ring, 1.09 ps from the filter resistor, 0.94 ps from vco_bias and 0.69 ps from the pump. The 4.0 GHz point of the band ends lies 25 to 37 mV above the lock run's lock voltage, so vco_bias's own row is taken some tens of millivolts from lock (2.78 nV/rtHz at 1 MHz at ss_cold against 2.59 at the lock voltage in the model row's noise run).

The run on 762153e took 1,385 s of ngspice CPU (23.1 minutes) and 972 s of wall time, beside hand runs that shared the machine. The divider took 945 s of it, 487 s at ss_cold, where one run at 32 GHz, at which n = 14 fails, took 291 s. The run on 5d1e62b took 2,289 s of ngspice CPU (38.2 minutes) and 1,850 s of wall time, beside a clean-clone CI run and hand runs that shared the machine. The run on f7cee44 took 545 s of ngspice CPU and 429 s of wall time. A run of every block, on 5690f56 before the second cut, took 2,347 s of ngspice CPU (39.1 minutes) and 11.3 minutes of wall time on a machine that ran nothing else of the project's.

The guard's timing
~~~~~~~~~~~~~~~~~~

In the run on a89ab10 the guard still had its resistor-timed delay cells. t_guard was 0.395 ns at ss_small_passives and 0.782 ns at ff_large_passives, and t_late 1.027 and 2.249 ns. The supply steps held at every crossing, but the holdover reached 1.008% at ff_large_passives, where 0.764 ns of full pump current passed before hold. The cells are now timed by a long device against the gate capacitance, so no passive sets the delay (design failure "Guard: holdover over 1% at ff with passives +20%").

.. list-table:: Guard and model cases before and after the new delay cell (crossings runs on a89ab10 and 245ada7, schematic and model)
   :header-rows: 1

   * - crossing
     - t_guard (ns)
     - t_late (ns)
     - returned charge (%)
     - holdover (%)
     - longest hold, 5% and 0.07 V steps (periods)
   * - ss_cold
     - 0.554, 0.515
     - 1.497, 1.373
     - -0.1, -0.6
     - 0.395, 0.332
     - 0.081 and 0.067, 0.094 and 0.077
   * - ff_hot_low_supply
     - 0.519, 0.509
     - 1.447, 1.420
     - +4.3, +4.4
     - 0.516, 0.490
     - 0 and 0.026, 0 and 0.028
   * - ss_small_passives
     - 0.395, 0.558
     - 1.027, 1.515
     - +4.5, +2.8
     - 0.202, 0.497
     - 0 and 0.045, 0 and 0.004
   * - ff_large_passives
     - 0.782, 0.440
     - 2.249, 1.217
     - +1.4, +1.6
     - 1.008, 0.294
     - 0.035 and 0.012, 0.140 and 0.098

No case slipped a cycle in either run. With the new cell the guard at ss_small_passives and ff_large_passives is the guard at the signoff corners ss and ff, because nothing in it scales with the passives. Hand runs of the guard sequence on 245ada7 gave t_guard 0.473 and 0.482 ns, t_late 1.291 and 1.362 ns and returned charge +1.2 and +5.6% at tt and at ff and 105 C.

The second cut keeps these delay cells and doubles the guard's ret NOR. In the runs on 5d1e62b and f7cee44, t_guard spans 0.439 to 0.554 ns, t_late 1.213 to 1.505 ns and the returned charge -1.5 to +4.8% over the crossings, and the holdover is at most 0.497%.

An earlier run on commit 6c3878c, before the modulator's sram pull-up stack, its 5 us of slew, the truncation tolerances of its crossing deck and the clock switch's park clear, found the modulator missing at three crossings and stopping ngspice at the fourth (settled in 4.02 us at ss_cold against the 3 us of slew then, a rise of 0.95 us at ff_hot_low_supply, and held plates drifting 128 and 138 mV in 1.9 us at 105 C). Those cases are in the design failures and are mended. A run on b8afbe7, with the park clear but before its deck was put on KLU, stopped the clock switch's deck at ss_cold.

The guard deck at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

In the run on 5d1e62b the guard deck at ss_cold stopped at its operating point at both of its steps, so the pfd block stopped ngspice there and the model, which takes the guard's timing, was not run. The doubled output stage of the PFD changed the path that ngspice takes to the operating point (design failure "Second cut: the guard deck's operating point at ss and 0 C"). From f7cee44 on, a guard deck that stops at both steps is tried once more at 4 ps with ``.option noopiter``, which goes straight to gmin stepping. In the run on f7cee44 both steps stopped again at ss_cold (after 6 and 7 s of ngspice CPU, with their logs kept as ``pfd_guard.attempt1.log`` and ``pfd_guard.attempt2.log``), and the last attempt ran through with a reset pulse of 69.3 ps. At the other three crossings the guard deck of 5d1e62b ran through at its first step.

The pump's noise
~~~~~~~~~~~~~~~~

Up to 245ada7 the pump's noise deck tied the set bit of the current code (icode 4) to a net named ``{vdd}``, which ngspice takes as a new net that nothing drives. The bit floated at 0.44 to 0.49 V, so the pass switch of the four-unit sink leg was nearly off and its channel noise reached the 32-fin sink's gate. At ss_cold the net sat at 0.439 V, 0.148 V above the sink bias, and the switch conducted 0.5 uS. It gave 106 of the 107 pA/rtHz there. No device of the pump's current path leaves saturation at ss_cold: at the lock voltage with up and dn on, the sources keep 0.266 V across them against a saturation voltage of 0.097 V and the sinks 0.310 V against 0.093 V (design failure "Noise bench: pump code bit on a floating net"). The deck now ties the bit to vdd, and the pump's netlist is unchanged.

.. list-table:: Pump noise with up and dn on and jitter before and after the code bit was driven (crossings runs on 245ada7 and 0ae762b, schematic and model estimate)
   :header-rows: 1

   * - crossing
     - at 1 MHz (pA/rtHz)
     - at 10 kHz (pA/rtHz)
     - jitter (ps)
   * - ss_cold
     - 106.9, 13.2
     - 856, 27.4
     - 4.40, 2.79
   * - ff_hot_low_supply
     - 27.4, 15.8
     - 1,591, 25.9
     - 2.60, 2.57
   * - ss_small_passives
     - 35.0, 15.5
     - 1,730, 34.1
     - 3.00, 2.88
   * - ff_large_passives
     - 28.3, 13.0
     - 1,188, 21.9
     - 2.48, 2.33

In the run on 0ae762b, with the first cut's pump, the pump gave 0.75 ps of the 2.79 ps at ss_cold, against 2.11 ps from the ring, 1.53 ps from the filter resistor and 0.66 ps from vco_bias. About half of its noise at 1 MHz came from the pass switches of the four-unit leg (about 7 pA/rtHz each for the nmos and the pmos) and most of the rest from the replica's source and sink (about 6 pA/rtHz each), by the per-device contributions of the deck at ss_cold. The second cut's pump, at half the impedance level, gives 21.8 to 26.9 pA/rtHz at 1 MHz with up and dn on over the crossings, and 0.48 to 0.69 ps of the jitter estimate (runs on 5d1e62b and f7cee44).

Open items
----------

No block misses a budget at any crossing. The guard's own budgets hold at every crossing, with t_late 1.213 ns at ff_large_passives closest to its limit of 1.2 ns. At ss_cold the guard deck reaches its operating point only at its last attempt with ``noopiter``.

Note that a held plate of the modulator drifts by 24.4 mV in 1.9 us at ss_small_passives, and by at most 1.4 mV at the other crossings. No budget is set for that drift.

What is not run
---------------

The crossings run the block budgets listed above and nothing else. K and S0 at the 3.0 and 4.5 GHz lock points, the supply sensitivity at 150 MHz, the power, the model's bandwidth, phase margin, cold start, reference spur and modulator step, the closed loop and the glitch bench are not run at the crossings.
