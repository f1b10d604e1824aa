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
     - compliance window (up and dn within 5% of each other and 10% of their centre values) reaching from 0.20 V or lower to 0.50 V or higher, held leakage below 3 nA, bias settled within 0.5 us, precharge switch below 1.5 kohm and its leakage below 1 nA, C1 precharged within the sequencer's 1 us wait
   * - pfd, ref_guard
     - ``pfd.measure``: the PFD over phase offsets, then the guard sequence
     - no dead zone (fb 5 ps late gives more up than dn, and 5 ps early more dn than up), the guard sequence without a fault, and ``pfd.guard_budget``: t_guard 0.4 to 0.6 ns, t_late 1.2 to 1.8 ns, returned charge within 10%, reset pulse 40 to 80 ps
   * - ring
     - every band at both ends of the pump window that the pump run gives, and band 7 with vctrl at the supply (17 points in 9 decks)
     - range_low at most 3.0 GHz, range_high at least 4.5 GHz, band_overlap at least 10%
   * - vco_bias
     - the noise bench's leakage deck, then ``noise.measure_bias``, at the 4.0 GHz lock point
     - input leakage below 1 nA, bandwidth above 1 GHz, input noise below 2.9 nV/rtHz at 1 MHz and at 10 MHz
   * - divider
     - ``divider.highest_ghz`` at every ratio from 12 to 18
     - divider_headroom at least 0% against the ring's band 7 with vctrl at the supply
   * - clock_switch, ref_buffer
     - ``divider.switch_min_pulse``: the reference through ref_buffer, then vco, the reference again and parked low
     - no high or low time at out below 40% of the shorter period, and out following each selection
   * - modulator
     - ``sensitivity.measure_modulator``: the crossing deck with its fifteen units, then the drive deck
     - plate crossing (10% to 90%) at least 1 us, plate settled (to 2% of the supply from the rail) within the slew time (1,250 reference cycles, 5 us, read from the controller's package), settled driver below 200 ohm
   * - model
     - a lock run of the ring near the 4.0 GHz point of the band ends, ``noise.measure`` at the lock voltage it gives, then the phase-domain model on the pump, guard, ring and noise figures of the same crossing
     - holdover at most 1%, the 5% supply step at code 15 and the 0.07 V supply step at code 15 with the guard's stand-down each with no hold longer than one reference period and no slipped cycle, jitter at most 4 ps (model estimate)

The ring run gives range_low, range_high and band_overlap as the block bench defines them, because those come from the ends of the pump window there too. It skips the block bench's five-point tuning curves. The 4.0 GHz point for vco_bias lies on a straight line in log f between the two ends of the band whose lock voltage is nearest the window's centre. The tuning curve bends over the window, so this point can lie some tens of millivolts from the true lock voltage.

The model block measures what the block bench's model rows take at the 4.0 GHz lock point. Its lock run simulates the ring in that band with vctrl 20 mV either side of the band ends' point and with the supply 1% either side, which gives K, S0 and the lock voltage as the block bench's ring run does. Every noise source (vco_bias, the ring's impulse sensitivity and device noise, and the pump) is then measured at the lock voltage. The model runs the block bench's cases with these figures:

- holdover, the reference lost in steady lock and at the start of a plate crossing, with the held leakage of the pump and the precharge switch (``model_rows.holdover``, the 1 us fastest crossing),
- the 5% supply step in lock at code 15, with the guard as it is in lock,
- the 0.07 V supply step at code 15 (0.665 to 0.735 V) with the guard's stand-down,
- jitter from 10 kHz to 100 MHz at 4.0 GHz (``model_rows.jitter_row``, an estimate).

The guard's timing in the model is the guard sequence's own at the same crossing, so a t_guard or t_late outside its budget is carried into the cases. The divider's grid stops at 12 GHz, so a divider that clears every grid point is given 12 GHz and its headroom is a lower bound. ref_buffer has no run of its own. It is covered by the clock switch run, in which the switch's output must show the reference before and after the vco.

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

- ``make crossings`` on commit 5690f56, started 2026-12-21 08:21 UTC with ``NGSPICE_SLOTS=6``, for the divider, the clock switch and the modulator,
- ``--blocks vco_bias model`` on a89ab10, started 2026-12-21 12:42 UTC with ``NGSPICE_SLOTS=2``, for vco_bias, once its noise deck drove the band bits and shunted every node,
- ``--blocks pump model`` on 0ae762b, started 2026-12-21 23:29 UTC with ``NGSPICE_SLOTS=2``, for the pump, the guard, the ring and the model, once the pump's noise deck drove its code bits.

Nothing that the divider, clock switch and modulator simulate changed between these commits, and the pump, ring and vco_bias decks did not change between the last two. The run on 0ae762b gave every figure of the run on 245ada7 (after the guard's new delay cell) to the digits recorded, except the pump's noise and the jitter.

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
     - window 0.14 to 0.59 V, up 29.2 uA, mismatch -0.21%, held leakage -0.016 nA, bias settles in 0.058 us, switch 527 ohm, its leakage -0.027 nA, precharge 0.69 us
     - 0ae762b
     - 19 s
   * - pfd, ref_guard
     - works
     - +5.15 and -5.15 ps at +5 and -5 ps, gain error 1.1%, reset 64.6 ps, t_guard 0.515 ns, t_late 1.373 ns, returned charge -0.6%
     - 0ae762b
     - 124 s
   * - ring
     - works
     - range_low 1.604 GHz, range_high 7.485 GHz, band_overlap 99.1%, band 7 at the supply 8.107 GHz, 4.0 GHz in band 7 at 0.387 V
     - 0ae762b
     - 154 s
   * - vco_bias
     - works
     - leakage 0.015 nA, bandwidth 20.6 GHz, input noise 1.99 nV/rtHz at 1 MHz and 1.58 at 10 MHz
     - a89ab10
     - 1 s
   * - divider
     - works
     - every ratio clears the 12 GHz grid top, headroom at least 48.0%
     - 5690f56
     - 96 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.4%
     - 5690f56
     - 40 s
   * - modulator
     - works
     - crossing 3.00 us up and 3.13 us down, settled 3.86 us up and 4.02 us down, driver 127 ohm, held plate drift -0.1 mV
     - 5690f56
     - 161 s
   * - model
     - works
     - lock at 0.361 V in band 7, K 4.15 /V, S0 +0.18 %/%; holdover 0.332% in steady lock and 0.258% at a plate crossing; 5% step: longest hold 0.094 periods, 0 slipped cycles; 0.07 V step with stand-down: longest hold 0.077 periods, 0 slipped cycles; pump noise 13.2 pA/rtHz at 1 MHz with up and dn on; jitter 2.79 ps (estimate)
     - 0ae762b
     - 167 s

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
     - window 0.155 to 0.575 V, up 45.8 uA, mismatch -0.17%, held leakage 0.37 nA, bias settles in 0.014 us, switch 301 ohm, its leakage -0.71 nA, precharge 0.30 us
     - 0ae762b
     - 16 s
   * - pfd, ref_guard
     - works
     - +5.18 and -5.18 ps at +5 and -5 ps, gain error 1.2%, reset 52.1 ps, t_guard 0.509 ns, t_late 1.420 ns, returned charge +4.4%
     - 0ae762b
     - 92 s
   * - ring
     - works
     - range_low 2.057 GHz, range_high 8.234 GHz, band_overlap 99.3%, band 7 at the supply 8.998 GHz, 4.0 GHz in band 1 at 0.364 V
     - 0ae762b
     - 114 s
   * - vco_bias
     - works
     - leakage 0.029 nA, bandwidth 20.0 GHz, input noise 1.76 nV/rtHz at 1 MHz and 1.57 at 10 MHz
     - a89ab10
     - 1 s
   * - divider
     - works
     - every ratio clears the 12 GHz grid top, headroom at least 33.4%
     - 5690f56
     - 101 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.8%
     - 5690f56
     - 39 s
   * - modulator
     - works
     - crossing 1.15 us up and 1.26 us down, settled 1.55 us up and 1.69 us down, driver 100 ohm, held plate drift -1.4 mV
     - 5690f56
     - 170 s
   * - model
     - works
     - lock at 0.328 V in band 1, K 3.82 /V, S0 -0.18 %/%; holdover 0.490% in steady lock and 0.442% at a plate crossing; 5% step: longest hold 0.000 periods, 0 slipped cycles; 0.07 V step with stand-down: longest hold 0.028 periods, 0 slipped cycles; pump noise 15.8 pA/rtHz at 1 MHz with up and dn on; jitter 2.57 ps (estimate)
     - 0ae762b
     - 153 s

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
     - window 0.165 to 0.565 V, up 42.1 uA, mismatch -0.44%, held leakage 0.47 nA, bias settles in 0.025 us, switch 509 ohm, its leakage -0.46 nA, precharge 0.42 us
     - 0ae762b
     - 20 s
   * - pfd, ref_guard
     - works
     - +5.17 and -5.17 ps at +5 and -5 ps, gain error 1.4%, reset 70.8 ps, t_guard 0.558 ns, t_late 1.515 ns, returned charge +2.8%
     - 0ae762b
     - 136 s
   * - ring
     - works
     - range_low 1.871 GHz, range_high 6.822 GHz, band_overlap 99.1%, band 7 at the supply 7.602 GHz, 4.0 GHz in band 7 at 0.384 V
     - 0ae762b
     - 167 s
   * - vco_bias
     - works
     - leakage 0.035 nA, bandwidth 16.8 GHz, input noise 2.31 nV/rtHz at 1 MHz and 1.92 at 10 MHz
     - a89ab10
     - 1 s
   * - divider
     - works
     - every ratio clears the 12 GHz grid top, headroom at least 57.8%
     - 5690f56
     - 103 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.2%
     - 5690f56
     - 41 s
   * - modulator
     - works
     - crossing 1.20 us up and 1.37 us down, settled 1.60 us up and 1.83 us down, driver 149 ohm, held plate drift 24.4 mV
     - 5690f56
     - 168 s
   * - model
     - works
     - lock at 0.353 V in band 7, K 3.45 /V, S0 -0.02 %/%; holdover 0.497% in steady lock and 0.454% at a plate crossing; 5% step: longest hold 0.000 periods, 0 slipped cycles; 0.07 V step with stand-down: longest hold 0.004 periods, 0 slipped cycles; pump noise 15.5 pA/rtHz at 1 MHz with up and dn on; jitter 2.88 ps (estimate)
     - 0ae762b
     - 142 s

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
     - window 0.14 to 0.66 V, up 34.2 uA, mismatch -0.17%, held leakage -0.031 nA, bias settles in 0.020 us, switch 236 ohm, its leakage -0.052 nA, precharge 0.49 us
     - 0ae762b
     - 16 s
   * - pfd, ref_guard
     - works
     - +5.14 and -5.14 ps at +5 and -5 ps, gain error 0.9%, reset 43.6 ps, t_guard 0.440 ns, t_late 1.217 ns, returned charge +1.6%
     - 0ae762b
     - 129 s
   * - ring
     - works
     - range_low 2.052 GHz, range_high 9.954 GHz, band_overlap 99.3%, band 7 at the supply 10.5 GHz, 4.0 GHz in band 0 at 0.375 V
     - 0ae762b
     - 161 s
   * - vco_bias
     - works
     - leakage 0.013 nA, bandwidth 25.5 GHz, input noise 1.48 nV/rtHz at 1 MHz and 1.26 at 10 MHz
     - a89ab10
     - 1 s
   * - divider
     - works
     - every ratio clears the 12 GHz grid top, headroom at least 14.3%
     - 5690f56
     - 105 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.9%
     - 5690f56
     - 36 s
   * - modulator
     - works
     - crossing 2.64 us up and 2.80 us down, settled 3.37 us up and 3.57 us down, driver 81 ohm, held plate drift -0.4 mV
     - 5690f56
     - 179 s
   * - model
     - works
     - lock at 0.340 V in band 0, K 4.27 /V, S0 -0.17 %/%; holdover 0.294% in steady lock and 0.240% at a plate crossing; 5% step: longest hold 0.140 periods, 0 slipped cycles; 0.07 V step with stand-down: longest hold 0.098 periods, 0 slipped cycles; pump noise 13.0 pA/rtHz at 1 MHz with up and dn on; jitter 2.33 ps (estimate)
     - 0ae762b
     - 153 s


In the model rows the lock voltage, K and S0 are those of the lock run, and the holdover, supply steps and jitter come from the phase-domain model on the figures of the same crossing. The 4.0 GHz point of the band ends lies 26 to 36 mV above the lock run's lock voltage, so vco_bias's own row is taken some tens of millivolts from lock (1.99 nV/rtHz at 1 MHz at ss_cold against 1.85 at the lock voltage in the model row's noise run).

The run on 0ae762b took 1,760 s of ngspice CPU (29.3 minutes) and 29.1 minutes of wall time, beside hand runs that shared its two ngspice slots, the run on 245ada7 2,150 s (35.8 minutes) and 24.8 minutes, and the run on a89ab10 2,474 s (41.2 minutes) and 31.9 minutes, on a machine shared with other work. The run on 5690f56 took 2,347 s of ngspice CPU (39.1 minutes) and 11.3 minutes of wall time, 604, 569, 591 and 583 s for the crossings in the order above, on a machine that ran nothing else of the project's.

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

An earlier run on commit 6c3878c, before the modulator's sram pull-up stack, its 5 us of slew, the truncation tolerances of its crossing deck and the clock switch's park clear, found the modulator missing at three crossings and stopping ngspice at the fourth (settled in 4.02 us at ss_cold against the 3 us of slew then, a rise of 0.95 us at ff_hot_low_supply, and held plates drifting 128 and 138 mV in 1.9 us at 105 C). Those cases are in the design failures and are mended. A run on b8afbe7, with the park clear but before its deck was put on KLU, stopped the clock switch's deck at ss_cold.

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

At ss_cold the pump now gives 0.75 ps of the 2.79 ps, against 2.11 ps from the ring, 1.53 ps from the filter resistor and 0.66 ps from vco_bias. With the bit driven, about half of the pump's noise at 1 MHz comes from the pass switches of the four-unit leg (about 7 pA/rtHz each for the nmos and the pmos) and most of the rest from the replica's source and sink (about 6 pA/rtHz each), by the per-device contributions of the deck at ss_cold.

Open items
----------

No block misses a budget at any crossing. The guard's own budgets hold at every crossing, with t_late 1.217 ns at ff_large_passives closest to its limit of 1.2 ns.

Note that a held plate of the modulator drifts by 24.4 mV in 1.9 us at ss_small_passives, and by at most 1.4 mV at the other crossings. No budget is set for that drift.

What is not run
---------------

The crossings run the block budgets listed above and nothing else. K and S0 at the 3.0 and 4.5 GHz lock points, the supply sensitivity at 150 MHz, the power, the model's bandwidth, phase margin, cold start, reference spur and modulator step, the closed loop and the glitch bench are not run at the crossings.
