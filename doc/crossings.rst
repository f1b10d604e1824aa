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

Its record is then written to ``build/crossings/results.toml``. ``NGSPICE_SLOTS`` sets how many ngspice runs go at once (one a core when it is unset). The decks, logs and waveforms of each block are kept in ``build/crossings/CROSSING/BLOCK``. When a bench repeats a failed run at a finer step, the log of every failed attempt is kept beside it as ``NAME.attemptN.log``.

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
     - plate crossing (10% to 90%) at least 1 us, plate settled (to 2% of the supply from the rail) within the 3 us slew time, settled driver below 200 ohm

The ring run gives range_low, range_high and band_overlap as the block bench defines them, because those come from the ends of the pump window there too. It skips the block bench's five-point tuning curves and its lock points, so K and S0 are not measured at the crossings. The 4.0 GHz lock point for vco_bias lies on a straight line in log f between the two ends of the band whose lock voltage is nearest the window's centre, which places it within a few millivolts of the block bench's. The divider's grid stops at 12 GHz, so a divider that clears every grid point is given 12 GHz and its headroom is a lower bound. ref_buffer has no run of its own. It is covered by the clock switch run, in which the switch's output must show the reference before and after the vco.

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

Every figure below is from one run of ``make crossings`` (``benches/crossings.py``) on commit 6c3878c, started 2026-12-21 07:18 UTC, with ``NGSPICE_SLOTS=3``. All figures are from the schematic (ASAP7 BSIM-CMG models in ngspice, every net with its estimated wire load). The record of the run, with every figure, is ``doc/crossings_results.toml``. Figures that the tables take from a failed run's kept log say so.

.. list-table:: Verdicts (make crossings, commit 6c3878c, 2026-12-21, schematic)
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
     - misses t_guard and t_late
     - misses t_guard and t_late
   * - ring
     - works
     - works
     - works
     - works
   * - vco_bias
     - stops ngspice (noise deck)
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
     - misses settling
     - misses (no fall_end value)
     - misses settling
     - stops ngspice

.. list-table:: ss_cold (make crossings, commit 6c3878c, 2026-12-21, schematic)
   :header-rows: 1
   :widths: 16 14 58 12

   * - block
     - verdict
     - figures
     - ngspice CPU
   * - pump, bias, filter
     - works
     - window 0.14 to 0.59 V, up 29.2 uA, mismatch -0.21%, held leakage -0.016 nA, bias settles in 0.058 us, switch 527 ohm, its leakage -0.027 nA, precharge 0.69 us
     - 26 s
   * - pfd, ref_guard
     - works
     - +5.15 and -5.15 ps at +5 and -5 ps, gain error 1.1%, reset 64.6 ps, t_guard 0.554 ns, t_late 1.497 ns, returned charge -0.13%
     - 169 s
   * - ring
     - works
     - range_low 1.604 GHz, range_high 7.485 GHz, band_overlap 99.1%, band 7 at the supply 8.107 GHz, 4.0 GHz in band 7 at 0.387 V
     - 187 s
   * - vco_bias
     - stops ngspice
     - leakage 0.015 nA (vco_bias alone). The noise deck found no operating point (timestep too small at node vbp), so noise and bandwidth were not measured.
     - 93 s
   * - divider
     - works
     - every ratio clears the 12 GHz grid top, headroom at least 48.0%
     - 161 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.4%
     - 60 s
   * - modulator
     - misses settling
     - crossing 3.00 us up and 3.13 us down, settled 3.85 us up and 4.02 us down, driver 127 ohm, held plate drift 0.3 mV
     - 233 s

.. list-table:: ff_hot_low_supply (make crossings, commit 6c3878c, 2026-12-21, schematic)
   :header-rows: 1
   :widths: 16 14 58 12

   * - block
     - verdict
     - figures
     - ngspice CPU
   * - pump, bias, filter
     - works
     - window 0.155 to 0.575 V, up 45.8 uA, mismatch -0.17%, held leakage 0.37 nA, bias settles in 0.014 us, switch 301 ohm, its leakage -0.71 nA, precharge 0.30 us
     - 13 s
   * - pfd, ref_guard
     - works
     - +5.18 and -5.18 ps at +5 and -5 ps, gain error 1.2%, reset 52.1 ps, t_guard 0.519 ns, t_late 1.447 ns, returned charge 4.3%
     - 91 s
   * - ring
     - works
     - range_low 2.057 GHz, range_high 8.234 GHz, band_overlap 99.3%, band 7 at the supply 8.998 GHz, 4.0 GHz in band 1 at 0.364 V
     - 145 s
   * - vco_bias
     - works
     - leakage 0.029 nA, bandwidth 20.0 GHz, input noise 1.76 nV/rtHz at 1 MHz and 1.57 at 10 MHz
     - 13 s
   * - divider
     - works
     - every ratio clears the 12 GHz grid top, headroom at least 33.4%
     - 107 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.8%
     - 32 s
   * - modulator
     - misses
     - At the 0.5 ns step ngspice stopped at 5.00004 us, as slew fell (timestep too small at node vctrl). At 0.2 ns the run ended, but the falling plate never came within 2% of ground. From that run's kept log: crossing 0.95 us up (under 1 us) and 1.65 us down, settled 1.27 us up, held plate drift 138 mV. The drive deck did not run.
     - 442 s

.. list-table:: ss_small_passives (make crossings, commit 6c3878c, 2026-12-21, schematic)
   :header-rows: 1
   :widths: 16 14 58 12

   * - block
     - verdict
     - figures
     - ngspice CPU
   * - pump, bias, filter
     - works
     - window 0.165 to 0.565 V, up 42.1 uA, mismatch -0.44%, held leakage 0.47 nA, bias settles in 0.025 us, switch 509 ohm, its leakage -0.46 nA, precharge 0.42 us
     - 14 s
   * - pfd, ref_guard
     - misses t_guard and t_late
     - +5.17 and -5.17 ps at +5 and -5 ps, gain error 1.4%, reset 70.9 ps, t_guard 0.395 ns, t_late 1.027 ns, returned charge 4.5%, no fault in the guard sequence
     - 89 s
   * - ring
     - works
     - range_low 1.871 GHz, range_high 6.822 GHz, band_overlap 99.1%, band 7 at the supply 7.602 GHz, 4.0 GHz in band 7 at 0.384 V
     - 109 s
   * - vco_bias
     - works
     - leakage 0.035 nA, bandwidth 16.8 GHz, input noise 2.31 nV/rtHz at 1 MHz and 1.92 at 10 MHz
     - 7 s
   * - divider
     - works
     - every ratio clears the 12 GHz grid top, headroom at least 57.8%
     - 87 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 48.2%
     - 35 s
   * - modulator
     - misses settling
     - crossing 1.05 us up and 1.64 us down, settled 1.40 us up and 4.00 us down, driver 155 ohm, held plate drift 128 mV. The falling plate reached 2% of ground only when unit 1 stepped at 10 us, so 4.00 us is a lower bound.
     - 136 s

.. list-table:: ff_large_passives (make crossings, commit 6c3878c, 2026-12-21, schematic)
   :header-rows: 1
   :widths: 16 14 58 12

   * - block
     - verdict
     - figures
     - ngspice CPU
   * - pump, bias, filter
     - works
     - window 0.14 to 0.66 V, up 34.2 uA, mismatch -0.17%, held leakage -0.031 nA, bias settles in 0.020 us, switch 236 ohm, its leakage -0.052 nA, precharge 0.49 us
     - 13 s
   * - pfd, ref_guard
     - misses t_guard and t_late
     - +5.14 and -5.14 ps at +5 and -5 ps, gain error 0.9%, reset 43.6 ps, t_guard 0.782 ns, t_late 2.249 ns, returned charge 1.4%, no fault in the guard sequence
     - 85 s
   * - ring
     - works
     - range_low 2.052 GHz, range_high 9.954 GHz, band_overlap 99.3%, band 7 at the supply 10.50 GHz, 4.0 GHz in band 0 at 0.375 V
     - 121 s
   * - vco_bias
     - works
     - leakage 0.013 nA, bandwidth 25.5 GHz, input noise 1.48 nV/rtHz at 1 MHz and 1.26 at 10 MHz
     - 1 s
   * - divider
     - works
     - every ratio clears the 12 GHz grid top, headroom at least 14.3%
     - 89 s
   * - clock_switch, ref_buffer
     - works
     - shortest high or low time 49.0%
     - 33 s
   * - modulator
     - stops ngspice
     - At both the 0.5 and the 0.2 ns step ngspice stopped at 5.00004 us, as slew fell (timestep too small at node vctrl). Before the stop the rising plate crossed in 2.64 us and settled in 3.37 us (kept log of the first attempt). The falling plate, the held plate and the drive deck were not measured.
     - 201 s

The run took 2,790 s of ngspice CPU (46.5 minutes) and 21.5 minutes of wall time on a shared machine. The crossings took 929, 844, 475 and 543 s in the order above, and the modulator's crossing deck alone took 1,013 s of the total. The same crossings run one at a time earlier on the same day took 635 to 1,086 s each, because the other runs on the machine changed how fast each ngspice run went.

Open items
----------

These stay open until the circuits are mended and the crossings are run again.

- ref_guard at ss_small_passives and ff_large_passives: t_guard is 0.395 and 0.782 ns against 0.4 to 0.6 ns, and t_late 1.027 and 2.249 ns against 1.2 to 1.8 ns. The delay cell discharges a MOS gate capacitance through an ideal resistor, and it relies on the resistor being high where the gate capacitance is low (at ss). When the passives are spread against the transistors, both move the same way. The returned charge stays within 10% (4.5% and 1.4%), because the return is timed by the same cells, and the guard sequence shows no fault.
- modulator at ss_cold and ss_small_passives: a plate does not settle within the 3 us slew time (4.02 and at least 4.00 us). At ss_cold the limited driver is slow in both directions (3.00 and 3.13 us from 10% to 90%). At ss_small_passives the fall is quick, but its last 10% does not reach 2% of ground before 10 us.
- modulator at ff_hot_low_supply: the crossing deck stops at the 0.5 ns step, and at 0.2 ns the falling plate never settles within 2% of ground. The rising plate also crosses in 0.95 us, under the 1 us minimum.
- modulator at ff_large_passives: the crossing deck stops at both steps as slew falls, so the crossing is not measured. The rising plate settled in 3.37 us before the stop, over the 3 us slew time.
- vco_bias at ss_cold: the noise deck (vco_bias into the ring at its DC point) finds no operating point, so its input noise and bandwidth are not measured at this crossing.

Note that the held plate of the modulator drifts by 128 and 138 mV in 1.9 us at 105 C (ss_small_passives, ff_hot_low_supply), against 0.3 mV at ss_cold. No budget is set for that drift.

What is not run
---------------

The crossings run the block budgets listed above and nothing else. The ring's K and S0 at the lock points, the supply sensitivity at 150 MHz, the noise sources other than vco_bias, the power, the phase-domain model (bandwidth, phase margin, jitter, holdover and cold start), the closed loop and the glitch bench are not run at the crossings. The glitch bench is not built yet.
