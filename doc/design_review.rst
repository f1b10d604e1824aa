Design review
=============

The architecture was reviewed before design work began, by working concrete cases through it at the worst corner. Each accepted finding is listed below with the fix that was taken into the design and the test or run that covers it. A covering test that does not exist yet is marked pending and names the part that will bring it. Every pending item is also on ``signoff/pending``.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A modulator unit switched in one step puts about 0.28 pC on the control node, a 42 mV jump. The output runs 17 to 24% fast for tens of cycles, fb leads by over 1 ns, the replica errs after every up step so calibration runs to code 15, and an override from 0 to 15 moves vctrl by 0.64 V.
     - fatal
     - One unit moves at a time. Its bottom plate crosses through a current-limited driver over at least 1 us, and the strong driver is enabled only after the crossing. Overrides are walked one unit at a time, and error windows are blanked while a plate moves.
     - Model case of a one-unit crossing in lock in bench blocks at every corner (0.083% period change at tt, model). Logic bench case override_walk_0_to_15 (one unit a step, slew held). Row code_step (bench glitch at every corner: one unit up and one down with the code a reference cycle after slew, the pump held, through the ring's K; 0.18 to 0.21% in the CI run on 2f351b2).
   * - R2
     - In lock the fb and reference edges coincide. With 5% supply noise at 125 MHz and code 6, fb moves 64 ps either way, so a one-bit reference toggle sampled on fb can look unchanged for four cycles and ref_monitor freezes a healthy loop.
     - fatal
     - Reference edges cross into the fb domain as a 3-bit Gray count, so an ambiguous sample hides at most one interval.
     - Logic bench case fb_alternating_100ps: 5,000 cycles, no loss declared.
   * - R3
     - With S0 = -0.3 %/% and K = 3.2 /V, the code-15 sensitivity is 1.62 to 1.77 %/%, under 1.8, and no coupling ratio rescues it.
     - serious
     - S0 is held between -0.2 and +0.4 %/% by the starving share, K at least 3.3 /V, C2 cut to 0.2 pF and the units sized so that c(15) is 0.964. The budget's worst code 15 is then -0.2 + 3.3 x 0.964 x 0.98 x 0.665 = 1.87 %/% against 1.8, and its worst code 0 is 0.4 against 0.5.
     - Rows sensitivity_low and sensitivity_high at every corner (bench blocks), with S0 and K printed at the same lock points. In the CI run on edcf735 S0 is -0.11 to +0.30 %/% and K is 3.37 to 4.72 /V, inside the budget at every lock point, and code 15 gives at least 2.09 %/%. The first budget (S0 from 0, K from 3.4 /V) is replaced by what the two rows need (T5 below).
   * - R4
     - A 5% supply step in lock at code 15 makes fb lead by 0.52 to 0.95 ns, beyond t_guard. A latching guard then declared a dead reference while the reference ran.
     - serious
     - The guard holds the pump only until the next reference edge. Only ref_monitor declares a loss.
     - Guard timing and the stand-down sequence in bench blocks (pfd module). Model case of a 5% supply step at code 15 in bench blocks at every corner (longest hold 0.01 reference periods at tt, no slipped cycle).
   * - R5
     - Holdover error averaged over 100 ns hid 1.6 to 5% over the first reference period after a guard trip at ff and 105 C, and a reference lost inside a disarm window left 2.7 to 5% for good.
     - serious
     - The error is taken per reference period. After t_late the guard returns the pumped charge at a quarter of the pump current, matched within 10%. The guard stays armed in lock, and control-node leakage is held below 5 nA.
     - Row holdover at ff and 105 C (model with the held leakage, guard timing and K measured at that corner), with a second case lost at the start of a crossing; fault pump_dn_unheld (the dn driver ignores hold) must fail it. Guard return ratio in bench blocks at every corner.
   * - R6
     - vco_bias sits after the filter, so its noise reaches the ring unfiltered. A 0.3 mS input device adds 3.7 ps and the total reaches 4.6 ps at ss.
     - serious
     - vco_bias input noise below 2.9 nV/rtHz (gm about 2 mS), with its own line in the jitter budget.
     - Row jitter with phase noise by source (model estimate from the noise step of bench blocks at every corner, vco_bias among the sources).
   * - R7
     - With a fixed replica tap, one tap is worth five codes. At ff no code errs and calibration sits at code 0 with no flag, and one tap longer every code errs.
     - serious
     - sens_cal servoes a fine replica trim (at most 1 ps a step) to the edge of first error at each code, and moves the code through a filter counter. cal_fail covers the never-errs and always-errs cases.
     - Logic bench cases calibration_converges, calibration_never_errs, calibration_always_errs and calibration_best_below_code_0. Row calibration (pending, spine).
   * - R8
     - A reference lost during band search at ff with N = 12 forced the output onto a free-running ring of up to 7.2 GHz.
     - serious
     - The switch is forced onto the ring only when the reference is lost from steady lock. Otherwise the output parks low and band search restarts after 256 reference cycles.
     - Logic bench cases dead_reference_in_search and reference_lost_in_* in every sequencer state. Switch runs of bench glitch at every corner and seed: the reference stops high on bypass, the park selection takes the output low at once and it stays low until the reference side is enabled again (case G2 below).
   * - R9
     - The precharge switch, sized for leakage, charged C1 through R with a 0.5 us time constant, so the first band count saw vctrl 0.14 V low and the search ended two to four bands fast.
     - serious
     - Precharge from reset, from the top of C1, with at most 1.5 kohm at ss, and 1 us of bias and precharge wait before the first count.
     - Switch resistance and leakage in bench blocks (pump module). Row cold_start (model with the measured switch resistance, band search at every N from 12 to 18, every corner). Logic bench cold-start cases check the 1 us wait before the first band count.

Cases from the second design review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss, code 15, a load release from 0.665 to 0.735 V jumps vctrl by 67 mV and fb leads by 0.9 ns after one cycle and 1.5 ns after two. Clipping each pulse at t_guard, and returning charge after t_late, shrinks the correction as the lead grows, so the loop slips cycles.
     - serious
     - A reference edge that arrives after t_guard proves the reference alive. The guard then stands down until the phase error is back below t_guard.
     - Stand-down built in ref_guard and shown by the guard sequence of bench blocks (pfd module) and by the guard mode of the command bench. Model case of the 0.665 to 0.735 V step at code 15 in bench blocks at every corner, with and without the stand-down (no slipped cycle either way).
   * - S2
     - After a long reference loss from steady lock, the held control node leaks until the ring or the divider stops. fb_clk then stops, ref_monitor cannot see the reference return, and hold and force_pll stay asserted until reset.
     - serious
     - The reference's return is detected on ref_clk. After 256 reference cycles hold and force_pll clear without needing fb, the output parks low, passes to bypass, and the sequencer precharges and restarts band search.
     - Logic bench case long_loss_fb_stopped: a 10 ms loss with fb stopped, hold and force_pll cleared on ref_clk.
   * - S3
     - The crossing of a modulator plate had a minimum time but no maximum. If slew ends before a slow plate arrives, the strong driver jumps it and the output frequency steps by about 4.5% outside the 100 ns that code_step measures.
     - serious
     - The modulator's crossing time has a stated maximum over corners, and slew is held for longer than that maximum before the strong driver is enabled. The glitch bench must also hold the period change within 1% through the handover.
     - Modulator steps of bench glitch at every corner: each plate's crossing time, its share of the swing when slew falls, and the period change in the 100 ns after slew falls, within row code_step. Slew is now held 5 us (case G3 below).
   * - S4
     - A reference lost while a plate is crossing leaves the current-limited driver moving charge onto the held node, 0.87% of frequency at ff and 105 C, which with the budgeted leakage exceeds the 1% holdover limit.
     - serious
     - hold also stops the current-limited drivers, so a plate in transit stays where it is. The modulator has a hold input for this.
     - Model holdover case with the reference lost at the start of a crossing, at ff and 105 C in bench blocks. Logic bench cases reference_lost_in_* check mod_hold.

Findings on the first loop on transistors
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - CI used 4 to 5 hours of CPU with the loop at tt alone, and the loop at every corner would take it past its 120 minutes on a machine of 2 cores.
     - serious
     - Each run's ngspice CPU is printed, and CI prints its whole CPU. Op-run presets, narrower pace windows, a lock fit on 12 points and sensitivity over 7 ns and 3 ripple cycles came first. Then the decks whose modulator units all hold one code take a merged unit of fifteen times the fins (a third of the CPU), the ten cycles start behind a 1 ns clamp on vctrl in place of a 20 ns reset, the block bench runs its independent steps side by side, and every bench takes one of as many ngspice slots as there are cores. A leaner modulator unit failed its crossing and was not taken.
     - CI's last line: 28.0 minutes of wall time on 8 cores and 190.0 CPU-minutes on edcf735, and 31.2 minutes and 207.0 CPU-minutes on 4dcb878, before the glitch bench; 36.2 minutes and 240.2 CPU-minutes on 2f351b2 and 33.3 minutes and 225.1 CPU-minutes on 917e456, with it (clean-clone ``.ci/run`` each). With the flow bench and the steady-lock spur, every bench started at once and the flow fault stopped after synthesis, 42.2 minutes and 298.9 CPU-minutes on e0aa821. The aim of 200 CPU-minutes was missed on those machines (``ci_cpu`` on the open items). The clean-clone run on 41e48e9 printed 19.6 minutes and 147.8 CPU-minutes on an 8-core machine with nothing else running.
   * - L2
     - The power row was a sum of six separate block benches.
     - minor
     - The block bench at tt runs the whole PLL on transistors in lock for two reference cycles and takes power_mw from it, with the sum kept as power_sum_mw.
     - Row power (bench blocks at tt).
   * - L3
     - The settling run's error grew for four cycles after the start, so no model that pumps on the first edge could agree with it.
     - serious
     - The pump's vbp was still slewing from the supply ramp at the first reference edge. The loop decks preset the bias, pump, filter, guard and modulator from an op run at the lock voltage, with the supplies at vdd from the start.
     - Row model_agreement (bench loop at every corner, 2.2 to 2.9% in the CI run on edcf735).
   * - L4
     - Neither the static phase offset nor the ripple was reported.
     - minor
     - The ten transistor cycles give static_phase_offset_ps, ripple_mv and ripple_fundamental_mv at every corner, and the loop bench turns the ripple into a spur estimate.
     - Bench loop at every corner; stretch row reference_spur (bench blocks, from the pump's mismatch).
   * - L5
     - vco_bias input noise was 7.2 nV/rtHz against 2.9.
     - serious
     - Every vco_bias device was scaled by 12 at the same current density, and the vbn mirror carries the full input current (1.65 to 2.47 nV/rtHz at 1 MHz across vbn and vbp, 3.0 to 6.6 mW). With the later tuning change (diodes at a quarter of the density) it is 1.35 to 2.24 nV/rtHz at 1 MHz and 3.0 to 3.9 mW at the 4.0 GHz lock points (CI run on edcf735).
     - Noise step of bench blocks at every corner, and row jitter.
   * - L6
     - The transistor guard had no stand-down state.
     - serious
     - A flop clocked by up samples the guard's first tap, so a late reference edge stands the guard down and an edge within t_guard re-arms it.
     - Guard sequence of bench blocks (pfd module), the guard mode of the command bench and fault guard_device_mistyped; model case of the 0.665 to 0.735 V step at code 15.
   * - L7
     - On a fresh clone ``make test`` and ``make`` stopped for want of pytest and matplotlib.
     - minor
     - The Makefile builds a virtual environment from requirements.txt (pinned), on which every target depends.
     - ``.ci/run``, which calls ``make test`` on a fresh clone.

Findings of the glitch bench
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - sens_cal moved the modulator code and raised slew on the same reference edge, so a unit's latch could still be open when its new code arrived, and its strong driver would drive the plate over at once (the 42 mV step of R1).
     - fatal
     - pll_ctrl registers the thermometer code, so it moves a reference cycle after slew rises, and holds slew a cycle longer, so each plate keeps its whole crossing time.
     - Logic bench case override_walk_0_to_15 (slew asserted at every step and for the whole crossing). The glitch bench's modulator steps drive the code a reference cycle after slew.
   * - G2
     - A reference stopped high during band search held the switch's reference side enabled, because its flops are clocked by the reference, so the output stayed high in place of parking low.
     - serious
     - The park selection clears the reference side at once, as force_pll does. Both come only after the reference has been quiet for 4 fb cycles, so no pulse of a running reference is cut.
     - Switch runs of bench glitch at every corner and seed (reference stopped high, park, return, stopped low, force_pll): 44.7 to 48.2% shortest pulse in the CI run on 2f351b2, the output low through every park.
   * - G3
     - At ss and 105 C a plate fell in 4.0 us (10 to 90%), beyond the 3 us of slew, because the strong driver's rvt pull-up stack leaked about 29 nA against the limited pull-down, and a held plate rose 50 mV/us.
     - serious
     - The pull-up stack is the kit's sram pmos (a third of the leakage a fin), and slew is held 5 us (1,250 reference cycles).
     - Modulator steps of bench glitch at every corner (crossing time and the plate's share of its swing when slew falls). In the CI run on 2f351b2 the plates crossed in 1.52 to 3.80 us and stood at 98.9 to 100% of their swing when slew fell, and ``make crossings`` on 5690f56 found the modulator working at every corner crossing.

Cases of the corner crossings
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the passives spread against the transistors the guard's timing leaves its budget: t_guard 0.395 ns at ss with passives -20% and 0.782 ns at ff with passives +20% (0.4 to 0.6 ns), t_late 1.027 and 2.249 ns (1.2 to 1.8 ns), because its delay cells time an ideal resistor against a gate capacitance.
     - serious
     - With the resistor cell the model's holdover at ff with passives +20% was 1.008%, over the row's 1%. The delay cells now discharge through a long always-on device, so the passives no longer set the delay (T4).
     - ``make crossings --blocks pfd model`` on 245ada7: t_guard 0.440 to 0.558 ns, t_late 1.217 to 1.515 ns, holdover at most 0.497% at every crossing (model on the crossing's own guard timing and leakage).
   * - C2
     - The vco_bias noise deck finds no operating point at ss, 0 C and 0.665 V, so vco_bias noise is not known at that crossing.
     - minor
     - The band bits are driven from sources (they had floated on a node named ``{vdd}``), and every node of the deck has a 1 Gohm shunt, so gmin stepping reaches the ring's DC point (T4).
     - ``make crossings --blocks vco_bias model`` on a89ab10: vco_bias 1.99 nV/rtHz at 1 MHz at ss and 0 C.
   * - C3
     - On the rvt pull-up stack and 3 us of slew a plate settled in 4.02 us at ss and 0 C, and rose in 0.95 us at ff, 105 C and 0.665 V.
     - serious
     - The sram pull-up stack and 5 us of slew (G3).
     - ``make crossings`` on 5690f56: the modulator works at every crossing (1.15 to 4.02 us to settle).
   * - C4
     - With the park clear the clock switch's block deck found no operating point at ss and 0 C.
     - minor
     - The deck runs on KLU.
     - ``make crossings`` on 5690f56.
   * - C5
     - At ss, 0 C and 0.665 V with passives +20% the jitter estimate is 4.40 ps against 4 ps, 3.49 ps of it from the pump, whose noise with up and dn both on is 107 pA/rtHz at 1 MHz there against 27 to 35 at the other crossings.
     - serious
     - None yet. Holdover and both supply steps hold at that crossing. Open on ``signoff/pending`` (crossing_jitter).
     - ``make crossings --blocks pfd model`` on 245ada7 (model estimate; 4.40 ps on a89ab10 too).

Findings on the corners, model, logic and glitch work
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The controller's fb domain was to be timed at 600 MHz, but the fastest band with the control node at the supply runs at 10.62 GHz at ff, so fb reaches 885 MHz at N = 12. A flow that created only the 250 MHz clock would leave the fb domain untimed while its slack rows pass.
     - serious
     - ``fb_clk`` is constrained at 1 GHz in ``flow/constraint.sdc``, asynchronous to ``ref_clk``, and every crossing lands in an instance named ``u_*_sync``. The routed flow found STATUS bits 1 and 2 read across the clocks, and they now pass ``u_status_sync`` on ``ref_clk``. The controller guide says 1 GHz.
     - Row logic_constrained and the other flow rows (bench flow: 0 unconstrained endpoints, 0 unsynchronised crossings of 36, ``signoff sim`` on 4f89628). Fault ``layout_fb_clock_misnamed``, which leaves the fb domain untimed: 49 unconstrained endpoints after routing (hand run on 4f89628) and after synthesis, where the bench now stops (hand run on d2ba7b8).
   * - T2
     - The spur row took the pump's DC mismatch (-105 to -117 dBc), while the ten transistor cycles, still correcting their preset error, gave -55 to -61 dBc from their 250 MHz ripple. Neither was a steady-lock figure.
     - serious (figure)
     - The block bench simulates PFD, armed guard, bias, pump, filter, merged modulator and vco_bias on transistors at the 4.0 GHz lock voltage, with fb at the offset where the net pump charge a cycle is within 0.012 fC (a secant of at most five runs, else the bench stops). reference_spur_dbc comes from the control node's 250 MHz ripple through K, with the net charge, the offset and the idle control-node current printed beside it. The mismatch estimate is a log line, and the ten cycles' figure is printed as cycles_spur_dbc.
     - ``tests/test_spur.py``. Stretch row reference_spur (bench blocks at every corner): -89.1 dBc at tt with 1.02 uV of ripple, -0.0018 fC a cycle, fb 0.41 ps ahead and -0.029 nA idle (``signoff sim`` at tt on 1caf3a9, schematic).
   * - T3
     - The model typed R, C1, C2, the modulator unit and the precharge divider apart from their netlists, so a netlist change would leave the model on the old loop.
     - minor
     - ``nowdroop.plant.passives`` and ``precharge_divider`` read the named devices from the cell netlist that signoff hands the bench, at the corner's res_scale and cap_scale. A value that is not a number or ``{number*scale}`` of its own kind, or a missing device, stops the bench.
     - ``tests/test_model_rows.py``: C1 cut to 14 pF in a copy of the netlist moves the model's bandwidth from 9.03 to 12.59 MHz, and a missing device, a wrong scale, an expression and a missing file each fail.
   * - T4
     - The crossings left the guard's timing with the passives against the transistors, and the vco_bias noise deck at ss and 0 C, open without an attempt.
     - minor
     - The guard's delay cells discharge their gate capacitance through a long always-on device (900 nm, one fin) in place of an ideal resistor, so no passive sets the delay. The vco_bias noise deck drives its band bits from sources (they had floated on a node named ``{vdd}``) and shunts every node with 1 Gohm, which lets it converge to the ring's DC point at ss and 0 C. The crossings gain a model block that runs holdover, both supply steps and jitter with the pump, guard, ring and noise figures of each crossing.
     - ``make crossings`` with ``--blocks pfd model`` on 245ada7 and ``--blocks vco_bias model`` on a89ab10 (``doc/crossings.rst``, schematic and model): t_guard 0.440 to 0.558 ns, t_late 1.217 to 1.515 ns, holdover at most 0.497% (1.008% with the resistor cell at ff with passives +20%), no hold over 0.14 reference periods and no slipped cycle in either supply step, vco_bias 1.99 nV/rtHz at 1 MHz at ss and 0 C. Jitter there is 4.40 ps (model estimate), open as ``crossing_jitter``. Fault ``guard_device_mistyped``.
   * - T5
     - The ring's S0 and K aims (0 to 0.4 %/%, 3.4 /V) stood apart from the rows they protected.
     - minor
     - The budget states what the two sensitivity rows need: S0 from -0.2 %/%, K from 3.3 /V, 1.87 %/% at worst at code 15 (R3).
     - Rows sensitivity_low and sensitivity_high (bench blocks at every corner), with S0 and K printed at the same lock points.
   * - T6
     - A replica of 16 to 31 stages cannot reach the edge of error at both N = 12 at ff and N = 18 at ss under noise, so cal_fail would rise at the ends of the range while 4.0 GHz passes.
     - serious
     - The path is 12 + 2 tap stages (12 to 42), the trim spans more than a tap step, and calibration runs at 3.0, 4.0 and 4.5 GHz at every corner.
     - Row calibration at every corner (bench spine, the clean-clone CI run on 39ed06c): code error 0, 1, 1 and 1 at tt, ss, ff and ss_wire2x, with calibration run at 3.0, 4.0 and 4.5 GHz and ending done at each. Reach by hand runs of the replica bench on the final cell (schematic): the shortest path with clock-to-q and setup is 194.0 ps at ss (210.7 ps at 0.95 of the supply) against 222 ps at 4.5 GHz, and the longest 384.9 ps at ff against 333 ps at 3.0 GHz. Trim: largest step 0.95 ps at ss, span 2.35 to 2.88 tap steps (same CI run). The sticky error rises on missed captures, holds, and clears at tt, ss and ff (``make replica-error``, hand runs on the cells of 39ed06c). The earlier cells that missed are in ``doc/failures.rst``.
   * - T7
     - The spine bench needs the ring's sensitivity per code, which only the block bench measures, and benches share no results.
     - serious (cost)
     - The spine bench measures codes 0 and 15 at its output frequencies and interpolates, since c(k) is exactly linear at constant total capacitance. A mid code is checked once outside CI.
     - The spine bench measures S in magnitude and phase at codes 0 and 15 at 3.0, 4.0 and 4.5 GHz at every corner and interpolates the complex value. ``make midcode`` checked code 7 at 4.0 GHz at tt once (hand run on 1a7a288, fifteen units apart): 1.3656 %/% at +18.40 degrees measured against 1.3673 %/% at +18.38 degrees interpolated, 0.13% apart.
   * - T8
     - The period that reaches the replica's flops was made by the ring a spine delay earlier. A model that takes the supply at the launch time overstates the gain by 10 to 17%.
     - minor
     - The calibration model takes the supply at the time the ring made the edge.
     - ``nowdroop.calibration`` steps the ring's edges with the period taken at the edge's own time, and adds the spine's delay at the supply halfway down it. ``tests/test_calibration.py`` (test_spine_lag_changes_the_gain_by_the_phase_of_s) shows that the sign of the change depends on the phase of S: with S in phase with the supply the lag lowers the gain, while with the 13 to 24 degree lead that the ring shows at code 15 on transistors (spine bench, CI run on 39ed06c) taking the period at launch would understate it (6.25% against 6.82% on the test figures). The overstatement of 10 to 17% in the finding holds only where the lead is smaller than the spine's lag.
   * - T9
     - The architecture's modulator row still said 2.8 us and a 3 us slew, while the design measures 1.5 to 3.8 us and holds slew 5 us.
     - minor
     - The architecture states the measured crossing and the 5 us slew. The design and its documents already hold slew 1,250 reference cycles (G3). The 3 us of slew appears only in records of the design before that fix.
     - Modulator steps of bench glitch at every corner (crossing time and the plate's share of its swing when slew falls).
   * - T10
     - The glitch bench's switch runs and modulator steps, and the block bench's clock switch deck, drove sel, force_pll, band, code, slew and rst from ideal PWL sources, and the switch runs held the control node with an ideal source.
     - minor
     - Every switching control input (sel0, sel1, force_pll, band0 to band2, the divider's reset, code and slew in bench glitch, and sel0, sel1, force_pll and rst in the block bench's switch deck) is driven through the kit's BUFx2_ASAP7_75t_R, the port buffer that the flow places on the controller's outputs. The switch runs hold vctrl with the filter subcircuit preset to the lock voltage, with no pump and the modulator off (the lighter node), so the band step's kick shows (at most 11 uV at tt).
     - ``tests/test_control_inputs.py`` (one BUFx2 driver on each such net, no ideal source on vctrl). Rows pulse_width and code_step (bench glitch at every corner): 45.32 and 44.75%, 0.177 and 0.188% at tt and ss (``signoff sim`` on d5295d1, schematic); the switch deck alone by hand at tt and ss gave its old figures.

Findings on the spine, replica, calibration and flow
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At ss and ss_wire2x no tap formed the case in which the replica never errs at 4.0 and 4.5 GHz, so two of the six cal_fail cases were not run, and the count of missed cases had no row.
     - serious
     - Where no tap forms a case, the calibration model forms it on the replica's path shortened below tap 0 or lengthened past tap 15, two stages a tap and at most six taps, with the delay extrapolated from the measured taps, and the log says so. A case that is still not formed counts as missed.
     - Row cal_fail at every corner (bench spine). By hand with ``signoff sim`` on the bench spine: no missed or unformed case at any corner, with the never-errs case at ss and ss_wire2x formed on a path one and two taps shorter than tap 0. ``tests/test_calibration.py`` (cases formed past the taps, and a case that cannot be formed counted as missed).
   * - U2
     - sens_cal raised cal_fail whenever its filter voted past code 0 or 15, even where that end code does not err, so a replica whose best code is an end code failed calibration.
     - serious
     - A vote past an end code keeps that code as done. A code that errs at trim 0 has no edge and loses every vote, and cal_fail rises when trim 63 never errs, or when neither code of a round has an edge. The rule is stated in the controller guide.
     - Logic bench cases ``calibration_best_at_code_0``, ``calibration_best_at_code_15``, ``calibration_best_above_code_15`` and ``calibration_best_below_code_0`` (each ends done on its end code), ``calibration_code_15_errs_at_trim_0`` and ``calibration_code_0_errs_at_trim_0`` (``make logic``: 41 cases, 0 failed checks; the former sens_cal fails four of them). ``tests/test_calibration.py``: a model case whose best code is an end code settles there.
   * - U3
     - No netlist joined the analog blocks, and the controller's pump hold reached no pump, so a loss of reference seen by the controller held nothing in the shipped circuit.
     - serious
     - ``spice/pll.sp`` joins every analog block in the subcircuit ``pll``, whose NOR gate and inverter OR the controller's ``hold`` with ``ref_guard``'s hold into the pump's one hold input. The ten reference cycles at every corner and the power run instantiate ``pll`` with every control input through ``BUFx2_ASAP7_75t_R``, the merged modulator standing for the fifteen units (said in the deck and the log).
     - Bench blocks in its holdover mode at ff and 105 C, clean-clone CI run on d11adf2: the pump held from ``hold`` alone with the guard disarmed leaks at most 0.086 nA into vctrl over 0.20 to 0.50 V, as when held at its own input, and the holdover row takes the larger of the two currents and the gate's delay. Fault ``pump_dn_unheld`` fails both held paths. Bench loop (ten cycles on ``pll``) and bench blocks (power on ``pll``) at every corner. ``tests/test_analog_top.py``.
   * - U4
     - At ss, 0 C, 0.665 V with passives +20% the jitter estimate was 4.40 ps against 4 ps, 3.49 ps of it from the pump, whose noise with up and dn both on was three times that of the other crossings.
     - serious
     - No pump device left saturation. The pump's noise deck tied each set bit of the current code to a node written ``{vdd}``, which ngspice reads as a new net that nothing drives, so the bits' gates floated and the figure depended on where they settled. The deck now ties them to the supply net. The pump netlist is unchanged.
     - ``make crossings --blocks pump model`` on 0ae762b (``doc/crossings.rst``): pump noise 13.0 to 15.8 pA/rtHz at 1 MHz at the four crossings, jitter at most 2.88 ps (model estimate), every case of the crossings working. ``tests/test_noise_pump_deck.py`` (every pin of the pump in its noise deck is driven). Row jitter at every corner (bench blocks).
   * - U5
     - CI printed 285 to 320 CPU-minutes against the aim of 200, with about 220 s a corner of measurements repeated across benches.
     - serious (cost)
     - The architecture's shape of one bench that also runs the glitch cases and the spine cannot carry the locked figure names, because signoff takes a figure BENCH.NAME only from the bench of that name (shown with a scratch configuration), so the four benches stay. Inside them the ring's runs stop at 2.5 ns, the lock fit's band centres run at the tuning grid's step, the sensitivity decks settle for 1 ns and fit 1.25 ripple cycles, the spur, PFD gain and reset pulse decks are paced at the clock edges, and the glitch bench's switch runs take a 3 ps step where the corner is not cold. Every bench prints its ngspice CPU by deck family at its end, and ``make test`` prints each bench command's total.
     - The clean-clone CI run on 6253afd took 40.4 minutes and 308.1 CPU-minutes, within the 45-minute limit, after the ngspice slots were granted in the order asked with the loop bench's runs first (design failure note "CI: the ten cycles started twenty minutes in"). The CPU aim stayed open as ``ci_cpu`` on ``signoff/pending`` until the runs of the warm restart's work printed 144 to 165 CPU-minutes, and the clean-clone run on 41e48e9 printed 147.8 (see the README, CI time).
   * - U6
     - Clock-to-q and setup were measured with the flops clocked from a kit buffer, not from the spine, whose last stage drives 250 fF and the flops' clock pins.
     - minor
     - Clocked from the kit buffer, setup was 0.89 to 1.69 ps longer than clocked from the spine, above 1 ps, so the setup decks now clock the flops from the spine. Clock-to-q was already measured behind the spine. The buffer-clocked decks remain a by-hand mode (``python3 benches/pllbench/replica.py setup_clock CORNER``).
     - Bench spine at every corner (setup from the spine). Hand runs of the buffer-clocked mode at tt, ss and ff, recorded in ``doc/failures.rst`` (Replica bench: setup on a kit buffer's clock).

Findings on the phase shift
---------------------------

The programmable phase shift alongside the sensitivity (a 2-bit phase code that lags the supply coupled by each modulator unit) was reviewed before it was built. It is now built. Each unit takes the supply of its pull-ups through 540 ohm in steps of 180 ohm (Rphase0 of one step and Rphase1 of two, each bypassed while its bit of the phase code is low) into 2 pF, and the last column of each row names the run or test that covers the finding. The rows phase_range and phase_calibration are met at every corner in the clean-clone CI run on bf9961a. The stretch row tracking_share is met there only at ff and stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With 300 ohm and 2 pF the largest phase code gives only 20 to 23 degrees of lag at ff (passives -20%), against the 25 degrees needed and the 23 degree lead to be removed there.
     - serious
     - Phase code 3 is sized at ff: about 400 ohm with 2 pF a unit, 26 to 29 degrees at ff, 37 to 41 at tt and 47 to 51 at ss.
     - Built with 540 ohm (steps of 180 ohm) and 2 pF a unit, since 450 ohm gave only 27.1 degrees at ff (design failure note "Phase filter: 450 ohm short of margin at ff"). Row phase_range (at least 25 degrees) from the spine bench's run at phase code 3 at every corner in the clean-clone CI run on bf9961a: 40.1, 48.5, 31.5 and 48.4 degrees at tt, ss, ff and ss_wire2x (schematic), the same figures as the hand sweeps (``spine.py CORNER --phase-sweep``).
   * - P2
     - The best pair often has the phase code at an end. With the end rule of the sensitivity code inherited, votes past phase code 3 or below 0 would raise cal_fail where calibration succeeded.
     - serious
     - A vote past either end of either code keeps the end code as done. cal_fail stays for the trim cases and for an end sensitivity code that still errs. The model also calibrates at 100 and 300 MHz.
     - Logic bench cases ``phase_calibration_best_phase_0``, ``_best_phase_3``, ``_best_code_0`` and ``_best_code_15``, each ending done at its pair (``make logic`` on 5d21081), and the sens_cal harness's unit tests. The calibration model now runs the phase mode, and row phase_calibration (at most 1) is met with a distance of 1 at tt, ss, ff and ss_wire2x in the clean-clone CI run on bf9961a (model with sens_cal in Verilator). In that run the logic bench ran 52 cases and 388 checks on the RTL of bf9961a, and row logic_bench printed 0 failed checks.
   * - P3
     - A walk that settles the sensitivity code afresh after each phase step can alternate between two codes, so the result depends on the parity of the round bound.
     - serious
     - After the first settle the centre is compared with both neighbours, for each code, and kept when it is best. The walk stops when both are kept, and a bound ends it as done with a status bit.
     - Logic bench cases ``phase_calibration_uneven_neighbours`` (done at (5, 3) before the bound) and ``phase_calibration_bound`` (done on the bound of 12 rounds with STATUS bit 9), ``make logic`` on 5d21081. Both pass among the logic bench's 52 cases in the clean-clone CI run on bf9961a, where row phase_calibration is 1 at every corner (model with sens_cal in Verilator).
   * - P4
     - The top level had no phase port and the controller no output for it, so the shipped pll would tie the phase code while only the model calibrated it.
     - serious
     - ``phase[1:0]`` on pll and ``mod_phase_o`` on the controller through the flow's output buffer, driven at phase code 0 in the ten-cycle and power decks.
     - Built. ``pll`` has the ports ``phase0`` and ``phase1`` (``spice/pll.sp``), the ten-cycle and power decks drive phase code 0 through port buffers as they drive every other control input, and ``mod_phase_o`` leaves the controller through the flow's output buffer as ``mod_code_o`` and ``mod_slew_o`` do. The datasheet's port tables list both. Bench loop (ten cycles on ``pll``) at every corner and bench blocks (power on ``pll``) at tt in the clean-clone CI run on bf9961a, which passed every row.
   * - P5
     - Measuring S at code 15 for every phase code at three frequencies adds 9 sensitivity runs a corner, about 23 CPU-minutes a CI run.
     - serious (cost)
     - One transistor run a corner at phase code 3 and 4.0 GHz. S(15, p) elsewhere comes from S(15, 0) and the local filter computed from the netlist, and the bench prints the computed figure's distance from the transistor run.
     - The spine bench prints the distance of the computed S(15, 3) at 4.0 GHz from the transistor run (phase3_model_distance_pct and phase3_model_distance_deg) at every corner. By hand on 88f57e7 (schematic, and model): -1.0% and -5.1 degrees at tt, -2.4% and -9.2 degrees at ss, +0.1% and -1.8 degrees at ff. In the clean-clone CI run on bf9961a the transistor run gave phase_range 40.1, 48.5, 31.5 and 48.4 degrees at tt, ss, ff and ss_wire2x (schematic), and the model on the computed S(15, p) gave phase_calibration 1 at each of them. Unit tests of the local filter's lag and coupling against first-order cases.
   * - P6
     - The merged modulator's generator refuses any resistor in the unit, so every merged deck would stop once the phase resistances are in the unit.
     - minor
     - The resistances, their switches and the capacitor stay inside the unit, and the merge divides resistances by 15.
     - Built: ``benches/pllbench/tied.py`` divides Rphase0 and Rphase1 by the unit count and refuses every other resistor, with unit tests in ``tests/test_tied.py``. The loop, glitch, block (spur, sensitivity, power) and spine benches ran at tt on the merged decks through ``signoff sim``.

Findings on the top level and CI's cost
---------------------------------------

The top level, the held-current run, the calibration cases, the pump's noise deck and the CPU work were rerun on a clean clone of 4cdc0f3 and read as netlists, logs and waveforms. V2 and V3 concern the architecture; the others were built as below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The divider bench stopped its search at 12 GHz, so divider_fmax was 12 at every ratio and corner, and divider_headroom (13% at ff) was that cap over ring_fmax, not the divider's limit.
     - minor
     - The search climbs rungs about 25% apart from 20 GHz with n = 13, whose first cell divides by 3 and fails first, until it fails, and the other ratios are tried at the highest rung that n = 13 divided. The bench prints where the divider failed, or says that the figure is a lower bound where every ratio divides at the top rung (32 GHz).
     - Unit tests of the search on a stand-in divider (``tests/test_bench_measures.py``: known limits climbing and falling, a stopped fb or a wrong count fails, a garbled log raises). Clean-clone CI run on 5d1e62b: every ratio divides at 20 GHz at tt, 16 at ss and ss_wire2x and 25 at ff, and n = 13 fails at the next rung, so divider_headroom is 114, 113 and 134% (schematic). Design failure note "Divider bench: a search cap reported as the divider's limit".
   * - V2
     - vco_bias drew 3.76 of the 4.14 mW at tt, and the ring and the filter resistor gave most of the jitter (3.09 ps at ss). The figure of merit was -226 dB.
     - serious (performance)
     - The second cut of jitter and power, J1 to J6 below.
     - See J1 to J6.
   * - V3
     - One script for every block, the glitch cases and the spine cannot carry the locked figure names, because signoff takes BENCH.NAME only from the bench named BENCH.
     - serious (architecture)
     - The four benches stay apart and their repeats are counted.
     - The CPU of each bench a corner and the attempts, in design failure note "CI: CPU over its aim of 200 CPU-minutes".
   * - V4
     - A parameter written where a node belongs (``{vdd}``) made a new floating net with no error, which is how the pump's noise deck lost a code bit.
     - minor
     - ``Context.simulate``, through which every bench writes its decks, refuses a brace expression in a node's place before ngspice runs, and names the line.
     - ``tests/test_deck_nodes.py``: the pump and ring lines with ``{vdd}`` and 16 other bad forms are refused, 18 legal forms and the real divider, switch and pump noise decks pass. Every deck of the CI runs on 582b19e and 5d1e62b passed the check.
   * - V5
     - Calibration ended one code from the best at ss and ss_wire2x (code_error 1), because the reversal rule ended on the current centre.
     - minor
     - A reversal ends on the longer edge of the two codes last stepped between, on a tie on the side that falls more slowly, and on the lower code when those tie too. The codes that still end one from the best are the replica's own ranking, which differs from the core path's (design failure note "Calibration: a reversal kept the code past the replica's peak").
     - Logic bench cases ``calibration_tie_even``, ``phase_calibration_tie_even``, ``calibration_tie_falling_faster_above`` and ``_below`` and the two ``_from_above`` cases (``make logic`` on 268f587, 58 cases, 0 failed), and the sens_cal harness's unit tests. Rows calibration and phase_calibration in the clean-clone CI run on 5d1e62b (model with sens_cal in Verilator): code_error 0, 1, 0 and 1 and phase_code_error 0, 1, 1 and 1 at tt, ss, ff and ss_wire2x, with the calibrated pair the best of the 64 at 4.0 GHz at tt, ss, ff and ss_wire2x.
   * - V6
     - ``benches/pllbench/common.py`` imported ``tied.py``, which imports ``analog_top.py``, which imports ``common.py``.
     - minor
     - ``tied.py`` registers its generated modulators with ``common.py``, which imports neither.
     - ``tests/test_tied.py`` reads ``common.py`` and fails on any import of ``tied``, ``analog_top`` or ``pllbench``.
   * - V7
     - The routed-logic picture predated the last RTL change.
     - minor
     - Redrawn from the flow run of the present RTL.
     - ``make flow`` on ed5f59c (361 um2 at 44% utilisation, no route violations, setup and hold slack 360.5 and 53.2 ps slow, 562.4 and 20.4 ps fast) and ``make flow-plot``.

Findings on the second cut of jitter and power
----------------------------------------------

The second cut scales the ring by M = 4, vco_bias by 1/D with D = 2, and the filter, pump and modulator to 1/a of their impedance level with a = 2. A review of the architecture worked its scalings by hand before it was built. The figures below are from the clean-clone CI run on 5d1e62b (schematic, and model estimates for jitter) unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - With the band loads kept, a ring at M = 4 crowds its bands up (band 7 near 4.2 GHz at tt and 5.0 GHz at ff), and 3.0 GHz at ff needs vctrl near the pump's 0.20 V floor.
     - serious
     - Every stage device, band capacitor and band switch is four times its former size, and each band bit with its fixed 0.15 fF wire load is 1.2, 2.4 and 4.8 fF, so the bands stay binary. Only the output buffer and the wire loads stay.
     - Block bench at every corner: range 1.93 to 8.67 GHz at tt, 1.56 to 6.85 at ss_wire2x and 2.32 to 10.11 at ff against 1.92 to 8.60, 1.52 to 6.75 and 2.29 to 10.03 before, band overlap 99.0 to 99.4%, K 3.43 to 4.71 /V, S0 -0.10 to +0.33 %/%, ring_fmax 9.33, 7.51 and 10.70 GHz. Tuning plots by ``make tuning-plot`` on 7b17fd0 (tt) and c8c737f (ss_wire2x).
   * - J2
     - With a only as a fallback, M = 4 and D = 2 give -229.1 dB at tt, short of -230 dB.
     - minor
     - a = 2 is part of the cut.
     - Block bench: jitter 1.68 ps at tt, 2.12 ps at ss_wire2x and 1.40 ps at ff (model estimates), 3.31 mW at tt, figure of merit -230.3 dB at tt (fom_db).
   * - J3
     - vco_bias's bandwidth falls M D times, adding lag to the coupled supply at 150 to 300 MHz.
     - minor
     - The calibration model's coupled part follows a pole at vco_bias's bandwidth at 100 and 300 MHz, measured by the spine bench's own ac run at the 4.0 GHz lock point.
     - vco_bias's bandwidth is 7.8 GHz at tt, 6.2 at ss_wire2x and 8.3 at ff, against 20.1 GHz at tt before, so it fell 2.6 times rather than 8, and it lags 150 MHz by about 1.1 degrees and 300 MHz by about 2.2. ``tests/test_phase_calibration.py`` (the pole's ratio at 100 and 300 MHz against a first-order answer, a missing bandwidth fails) and ``tests/test_phase_range.py``.
   * - J4
     - The block budgets still carried the first cut's figures and would fail a correct second cut.
     - minor
     - The crossings' budgets are restated: held pump leakage below 6 nA, precharge switch below 750 ohm with its leakage below 2 nA, vco_bias's input noise below 4.1 nV/rtHz, settled modulator driver below 100 ohm.
     - ``benches/crossings.py`` and ``tests/test_crossings.py``, and the crossings run on 5d1e62b and f7cee44 (``doc/crossings.rst``).
   * - J5
     - At a = 2 the pump's switches double, so the PFD's outputs, the hold gate and the ret driver see twice their load and the reset pulse lengthens.
     - minor
     - The PFD's output stage, the guard's ret NOR, pll's hold gate and the pump's switch drivers are doubled, and the guard bench loads the PFD and guard outputs with 1 fF for the doubled gates (f7cee44).
     - Reset pulse 56.5, 75.3, 45.8 and 75.3 ps at tt, ss, ff and ss_wire2x in the CI run on 5d1e62b (53.3, 71.0, 43.3 and 71.0 before), inside 40 to 80 ps. At ss, 0 C and 0.665 V the guard deck's operating point then failed (design failure note "Second cut: the guard deck's operating point at ss and 0 C").
   * - J6
     - The architecture took vco_bias's noise as flicker, while 4kT/gm at 2 mS alone gives about the whole measured part.
     - minor
     - Split at the 4.0 GHz lock point before choosing. The input's gm is 11.5 mS at tt, its white noise 4.06e-18 V^2/Hz referred to vctrl, and the flicker corner 426 kHz, below the loop's bandwidth of 8 to 12 MHz. The white part gives 0.807 of the 0.841 ps of vco_bias's jitter at tt and 0.664 of 0.677 ps at ff, so a longer input device, with less gm at the same current, would add noise. The input halved its width at the same length.
     - Block bench figures vco_bias_noise_white_v2hz, vco_bias_flicker_corner_hz and vco_bias_gm_ms at every corner; the split by the model with the flicker corner set to zero on the figures of the block bench by hand on 064f28f (estimate).

Findings on the warm restart
----------------------------

The warm restart (MODE bit 3), in which the controller keeps a band and a calibrated pair for each N and starts from them at a new N, was reviewed before it was built. Tracking in lock, in which the walk keeps running after calibration, and a glide of N in lock were weighed beside it and are not built. The logic bench figures below are from ``make logic`` on b1277b2 (RTL simulation on the behavioural plant at typical values).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A stored band that no longer locks held the loop in Acquire for 4,096 cycles before the search, 20.8 to 21.1 us on the bypass, and a stale band that still locked sat far from vmid.
     - serious
     - One Settle and Count on the stored band at vmid after the precharge. The band is loaded only if its count is one that the search would accept for it (at most 64 and at least 63, with band 0 kept at any higher count and band 7 at any lower one). Otherwise the entry is cleared and the search goes on from Settle without a second precharge.
     - Logic bench cases ``warm_stored_band_refused`` (band 2 refused at a count of 67, band 0 loaded, lock 3.72 us after the new N, no second precharge, entry cleared), ``warm_stored_band_accepted_after_drift``, ``warm_end_bands_accepted_beyond_a_step`` and ``warm_lock_within_3us_n12`` to ``n18`` (2.48 to 2.73 us). Block bench figures ``warm_start_us`` (2.66 to 2.92 us) and ``warm_refused_us`` (3.82 to 4.07 us) against a cold start of 3.43 to 3.69 us over the corners, the stored band accepted at every N and corner (clean-clone CI run on 41e48e9, model on the schematic's figures).
   * - F2
     - A calibration enabled again without a new N started from (0, 0) and walked the core through every pair below the stored one, and lowering N as a relief restarts the loop.
     - serious
     - A calibration that is enabled again walks to the current N's stored pair first and starts from it. The margin that the core must keep for the worst neighbour until ``cal_done`` is stated in the controller guide and the datasheet.
     - Logic bench cases ``warm_recalibration_from_stored_pair`` (from code 0 in force to the stored (2, 1), 7 pairs measured in 0.73 ms), ``warm_calibration_from_stored_code`` and ``warm_phase_calibration_from_stored_pair`` (no code below 1 measured, done within one code of the best). Spine bench figure ``warm_calibration_us``, 529.6 to 736.5 us from a new N to ``cal_done`` at every corner, ending on the stored pair after one round (clean-clone CI run on 41e48e9, model with sens_cal in Verilator).
   * - F3
     - A warm restart ignored a band, icode or sensitivity override in force, and an override band was written into the table.
     - minor
     - Overrides take precedence. A band override skips the trial and is never stored, an icode override replaces the table's current as on the cold path, and a sensitivity or phase override in force at lock cancels the walk to the stored pair. Only bands chosen by the Count trials and pairs of calibrations that ended done within their bound are stored.
     - Logic bench cases ``warm_band_override_loaded_not_stored``, ``warm_code_overrides_kept`` and ``phase_calibration_bound`` (the bound stores nothing). An icode override at a warm restart has no case of its own, because ``icode_o`` takes the override in every state.
   * - F4
     - With the phase mode cleared after storing, the walk restored p and the k calibration then stored a pair at a phase code that it never calibrates.
     - minor
     - With the phase mode off only k is restored and p is 0, and a k calibration stores p as 0.
     - Logic bench case ``warm_phase_mode_cleared_restores_k_only``.
   * - F5
     - The case against a glide of N in lock took 5 MHz for the natural frequency and claimed likely slips. The loop gives 2.6 MHz at a damping of 1.15, so the phase error peaks at 0.28 to 0.43 of a reference period, inside the detector's range.
     - minor
     - The reason was corrected. The glide is not built, because the 2/3 chain samples its ratio bits at different points of its cycle, so a ratio changed from the reference's domain can give one fb period far from both N, and the ratio must first be retimed in the divider's own cycle.
     - Not built, so no test.

Tracking in lock
~~~~~~~~~~~~~~~~

A review of tracking in lock, as in the 32 nm tracking PLL of the reference paper (A 32nm, 0.9V Supply-Noise Sensitivity Tracking PLL for Improved Clock Data Compensation Featuring a Deep Trench Capacitor Based Loop Filter, the tracking loop), gave the findings below. They led to the warm restart in its place, so none is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - Failing case
     - Severity
     - Outcome
   * - K1
     - A tracking round puts each neighbour pair on the plates for about 115 us. At ss a phase neighbour is 11 to 21 degrees off and costs 1.2 to 2.2% of fmax, so a core margin that covers it leaves less gain than k alone, and shares printed at the settled pair would hide it.
     - serious
     - Tracking in lock is not built. In the spine bench's 64-pair tables at tt and 4.0 GHz (clean-clone CI run on 41e48e9, model) the six neighbours that a round measures around the calibrated pair (phase 1, code 6) lose 0.6 to 1.0% of fmax for noise at 150 MHz, and up to 1.8% for noise at 300 MHz. A re-calibration costs the same margin, but only until ``cal_done``, which from a stored pair came after one round at every corner (``warm_calibration_us``, F2).
   * - K2
     - A DC sag of 2% moves the replica's edge past trim 0, no neighbour can show a longer edge, and ``cal_fail`` follows on an ordinary drift, because the tap never moves.
     - serious
     - Not built. Calibration never moves the tap, so by the rule of ``cal_fail`` (controller guide, Sensitivity calibration) a re-calibration after such a sag ends in ``cal_fail`` too. That clears only the pair of that N and keeps its band (``warm_cal_fail_clears_pair``).
   * - K3
     - CI's CPU on the developers' machines (274 to 321 CPU-minutes) cannot fit 120 minutes on 2 cores, and tracking would add ngspice runs to CI.
     - serious
     - The warm restart adds no ngspice run to CI. Its figures come from the model in the block bench, from the calibration model in the spine bench, and from the logic bench. The clean-clone CI run on 41e48e9, with the warm restart, took 19.6 minutes and 147.8 CPU-minutes on 8 cores with nothing else running.
   * - K4
     - With a margin of one trim step, an edge on a trim boundary moves the code one round in twenty.
     - minor
     - Not built.
   * - K5
     - Bypass in lock lets the replica never err, and tracking would end in ``cal_fail``.
     - minor
     - Not built.
   * - K6
     - A MOS capacitor at one bias cannot price Cu (off with its plate at one rail) or C1 and C2 (near threshold over the window).
     - minor
     - The area estimate (datasheet, Area) takes C1, C2 and Cmid at 0.0428 fF a fin, the lowest of pmos_slvt over 0.20 to 0.50 V, and Cf at 0.0675 fF a fin over the supply, and prices Cu as metal fingers at 11.49 fF/um2 (``make moscap`` on b361d1c at tt, ``make area``). The same sweep shows that a thin-oxide C1 would leak up to 5.7 uA at tt, so the MOS figures of C1 and C2 are an area estimate only (case A1 below).

Findings on the documents, the area and the spur
------------------------------------------------

The sixth review read the documents against the second cut and the warm restart, and found stale or unexplained figures, a README that had become a record of the work, no area figure, and a spur taken without mismatch. The cases A1 to C3 at the end of the table were found while those findings were mended, and C4 later.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The calibration model's log at 100 and 300 MHz said that the model has no pole of vco_bias and named the printed ratio (0.978 at +5.5 degrees) the filter's high-pass, while the model multiplies in the pole at the measured bandwidth.
     - minor
     - The log prints the filter's high-pass and vco_bias's pole, each as magnitude and phase over their values at 150 MHz, their product, and each phase code's local lag, from the same factors that the model applies (``Replica.droop_factors``).
     - ``tests/test_phase_calibration.py``: the printed factors multiply to the printed product and equal the model's response, a high-pass with its corner at 150 MHz gives 0.7845 at +11.31 degrees at 100 MHz and 1.2649 at -18.43 degrees at 300 MHz, a 1 GHz pole matches its formula, and the phase-mode run reads both droop lines.
   * - W2
     - The report of each row's margin with doubled wire loads was from a run before the phase shift and the second cut, and the README quoted two rows of a later run beside it.
     - minor
     - The page Doubled wire loads is regenerated by ``make margins`` from the final clean-clone CI run and names it. The README no longer quotes its rows.
     - ``make margins RUN="the clean-clone CI run on 41e48e9"`` in the clone of that run (``benches/margins.py``, schematic and model).
   * - W3
     - The datasheet's lag by phase code was of the first cut's filter, and the crossings of the divider and the clock switch ran against the first cut's ring.
     - minor
     - Both were rerun on the second cut. The lag at phase codes 1 to 3 is 17.9, 32.4 and 39.7 degrees at tt and 12.5, 24.7 and 31.2 degrees at ff, within 0.4 degrees of the first cut. The divider's headroom at the crossings is 95.5 to 136.3% against the second cut's ring, and the switch's shortest high or low time 48.2 to 48.9%.
     - ``benches/pllbench/spine.py CORNER --phase-sweep`` at tt, ss, ff and ss_wire2x by hand on b1277b2 (schematic, datasheet, Phase calibration). ``make crossings`` with ``--blocks divider clock_switch`` on 762153e (schematic, corner crossings page), and ``tests/test_crossings.py``, which checks that a watched run passes the divider bench's options on.
   * - W4
     - The pump's white noise was 3.2 times the first cut's where the scaling gives 2, and nothing said why.
     - minor
     - Broken down by device, the pass switches of the four-unit legs (Npass_n and Npass_p of xcode2) had kept 2 fins while the legs' gm doubled, so their noise power grew four times and gave all of the excess. The reset pulse, 1.06 times longer, gave the rest. Every pass switch now has 4 fins, and the pump's noise with up and dn on is twice the first cut's in every group (design failure note on the pump's noise in the second cut).
     - ``make pump-noise`` at tt on bebc4d5 (2-fin switches) and f7d6e2f (4-fin switches), per-device ``.noise`` contributions, schematic. ``tests/test_pump_noise.py``. The jitter rows of the final CI run.
   * - W5
     - The README read as a record of the work: its CI time section and parts of its results narrated failed runs, attempts and mends, and a row of ``signoff/pending`` ran to a paragraph. A user looks there for what the IP is, what it meets and how to run it.
     - minor
     - The README is a user guide: the IP, its diagram, its results with their runs, its modes, its commands, its folders and CI time as one table. The history of runs and mends is in the design failures, the bench tables and methods are in the datasheet (Modes, Calibration, Tuning, Lock), and each row of ``signoff/pending`` gives its figure, run and reason in a few sentences.
     - README of 141 lines against 285. Design failure notes "CI: CPU over its aim of 200 CPU-minutes", "CI: the ten cycles started twenty minutes in" and "Second cut: CI run on 5d1e62b, the settling run's pace and the logic bench's precharge".
   * - W6
     - No area figure existed, although 280 pF of C1 and 71 pF of phase filters and units dominate the PLL, and area was the reference paper's headline.
     - minor
     - Area by block from the cell netlists, with devices priced by fins and gates at the kit's pitches and an overhead of 2.0, C1, C2, Cmid and Cf as thin-oxide MOS capacitors at their lowest capacitance per fin, and Cu as metal fingers. ``pll`` comes to about 23,700 um2, 98.1% of it capacitors and 80% C1 alone (datasheet, Area).
     - ``make area`` (``benches/area.py``) with the kit figures of ``make moscap`` on b361d1c (``sizing/moscap.toml``, ngspice at tt). ``tests/test_area.py``: a small netlist with a known area, garbled or missing fin counts and capacitor values, a capacitor with no pricing rule, and a missing or garbled kit file.
   * - W7
     - The spur deck and the static phase offset ran with no device offsets, and 15 mV of threshold offset can unbalance the pump's up and dn currents.
     - minor
     - ``make spur-mismatch`` runs the spur deck at tt and ss with no offsets and with the glitch bench's seeds 1, 2 and 3 on every device of the PFD, guard, bias, pump, filter, merged modulator and vco_bias. The worst spur is -81.0 dBc and the worst static phase offset 29.2 ps with fb ahead of ref, both at ss with seed 3, against -93.0 dBc and 0.75 ps with no offsets (datasheet, Reference spur and static phase offset). At seed 3 the pump's up and dn currents differ by about 25% at tt, not the 10% that the review estimated.
     - ``make spur-mismatch`` by hand on 94ec2b8 and, with the pump's 4-fin pass switches, on f7d6e2f (``benches/spur_mismatch.py``, schematic, the spur an estimate through K). ``tests/test_spur_mismatch.py`` and ``tests/test_spur.py``.
   * - A1
     - The same sweep that prices the MOS capacitors gives their gate current. At tt a thin-oxide C1 would leak up to 5.7 uA over 0.20 to 0.50 V and C2 up to 8 nA, onto the node whose held leakage the holdover row allows below 6 nA, and 5.7 uA would also need a static phase offset of several percent of the reference period.
     - serious
     - C1 and C2 must be built as leakage-free capacitors. The kit has no thick-oxide device, so the datasheet prices them also as metal fingers (24,361 and 35 um2), which puts ``pll`` near 29,000 um2. The netlists keep ideal capacitors, so every simulated row holds for that build.
     - ``make moscap`` on b361d1c (gate current of the sweep, tt only) and the datasheet's Area section. No corner beyond tt was swept.
   * - M1
     - In the spur runs over mismatch, seed 2 gives the pump about 124 uA up and down at tt, 64% above the 75.8 uA with no offsets, from the bias's own offsets. The loop's bandwidth grows with the pump current, and the model on the typical plant at 4.0 GHz gives 17.9 MHz at 124 uA against 10.3 MHz at 75.8 uA, above the 16 MHz of bandwidth_high.
     - serious
     - Not mended. The bandwidth and phase margin rows run with no device offsets, as signoff's corners do. A mend needs the bias and pump mirrors at a higher overdrive or a trim of the pump current against its reference, and is open on ``signoff/pending`` (``pump_mismatch``). The specification's rows bandwidth_low_mismatch, bandwidth_high_mismatch, phase_margin_mismatch and holdover_mismatch now hold this case over 30 fixed seeds; they are not built yet and stand open on ``signoff/pending``.
     - Operating-point runs by hand at tt with seeds 2 and 3 of the glitch bench on 94ec2b8 (schematic), and the model's bandwidth by hand at 75.8 and 124 uA (estimate). The spec check's four rows over mismatch, which failed as not built (no figure printed) in the clean-clone CI run on f0e6501.
   * - C1
     - The clean-clone CI run on cc862dc, the first with the pump's 4-fin pass switches, ended SIGNOFF FAIL: the block bench's bias settling deck stopped at ff 14 ps into the enable edge with "timestep too small", so no block row was measured at ff.
     - serious
     - The enable edge is paced at 20 ps from 100 ps before it to 400 ps after (design failure note "CI run on cc862dc: the bias settling deck stopped at ff").
     - 80 runs by hand of the CI run's decks (paces of 20 and 50 ps, four windows, five corners, both switch widths), ``make blocks CORNER=ff`` on 640904b, and the clean-clone CI run on 41e48e9 (SIGNOFF PASS).
   * - C2
     - The crossings script's watched run dropped the divider bench's ``measures_may_fail``, so the rerun of the divider at the crossings stopped at its first deck.
     - minor
     - The wrapper passes every option on (design failure note "Crossings: the watched run dropped the divider bench's option").
     - ``tests/test_crossings.py`` and the crossings run on 762153e.
   * - C3
     - With the cuts scaling evenly, the pump noise breakdown divided each device's excess by a rounding residue and named devices as the excess, and an exact even scaling would have stopped it.
     - minor
     - An excess below 1% of the second cut's power counts as an even scaling and is reported as none.
     - ``tests/test_pump_noise.py`` and ``make pump-noise`` at tt on 06bbc82.
   * - C4
     - The datasheet's held pump leakage at ff and 105 C came from a run before later pump changes, half its present value.
     - minor
     - Restated from the block bench at that corner.
     - Clean-clone CI run on d11adf2.
