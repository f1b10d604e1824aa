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
     - Row code_step in the glitch bench (pending, glitch bench). Model case of a code step in lock (pending, model).
   * - R2
     - In lock the fb and reference edges coincide. With 5% supply noise at 125 MHz and code 6, fb moves 64 ps either way, so a one-bit reference toggle sampled on fb can look unchanged for four cycles and ref_monitor freezes a healthy loop.
     - fatal
     - Reference edges cross into the fb domain as a 3-bit Gray count, so an ambiguous sample hides at most one interval.
     - Logic bench case with fb alternating 100 ps either side of the reference for thousands of cycles (pending, logic).
   * - R3
     - With S0 = -0.3 %/% and K = 3.2 /V, the code-15 sensitivity is 1.62 to 1.77 %/%, under 1.8, and no coupling ratio rescues it.
     - serious
     - S0 is held between 0 and +0.4 %/% by the starving share, K at least 3.4 /V, C2 cut to 0.2 pF and the units sized so that c(15) is 0.964.
     - Rows sensitivity_low and sensitivity_high at every corner (bench blocks), with S0 and K printed at the same lock points.
   * - R4
     - A 5% supply step in lock at code 15 makes fb lead by 0.52 to 0.95 ns, beyond t_guard. A latching guard then declared a dead reference while the reference ran.
     - serious
     - The guard holds the pump only until the next reference edge. Only ref_monitor declares a loss.
     - Guard timing in bench blocks (pfd module). Model case of a 5% supply step at code 15 at each corner (pending, model).
   * - R5
     - Holdover error averaged over 100 ns hid 1.6 to 5% over the first reference period after a guard trip at ff and 105 C, and a reference lost inside a disarm window left 2.7 to 5% for good.
     - serious
     - The error is taken per reference period. After t_late the guard returns the pumped charge at a quarter of the pump current, matched within 10%. The guard stays armed in lock, and control-node leakage is held below 5 nA.
     - Row holdover (pending, model). Guard return ratio and pump leakage in bench blocks at every corner, and the held pump's leakage at ff and 105 C (0.043 nA, signoff run).
   * - R6
     - vco_bias sits after the filter, so its noise reaches the ring unfiltered. A 0.3 mS input device adds 3.7 ps and the total reaches 4.6 ps at ss.
     - serious
     - vco_bias input noise below 2.9 nV/rtHz (gm about 2 mS), with its own line in the jitter budget.
     - Row jitter with phase noise by source (pending, model).
   * - R7
     - With a fixed replica tap, one tap is worth five codes. At ff no code errs and calibration sits at code 0 with no flag, and one tap longer every code errs.
     - serious
     - sens_cal servoes a fine replica trim (at most 1 ps a step) to the edge of first error at each code, and moves the code through a filter counter. cal_fail covers the never-errs and always-errs cases.
     - Row calibration (pending, spine). Logic bench cases where the replica never errs and always errs (pending, logic).
   * - R8
     - A reference lost during band search at ff with N = 12 forced the output onto a free-running ring of up to 7.2 GHz.
     - serious
     - The switch is forced onto the ring only when the reference is lost from steady lock. Otherwise the output parks low and band search restarts after 256 reference cycles.
     - Logic bench with the reference stopped in each sequencer state, and a glitch bench case with a dead reference during search (both pending).
   * - R9
     - The precharge switch, sized for leakage, charged C1 through R with a 0.5 us time constant, so the first band count saw vctrl 0.14 V low and the search ended two to four bands fast.
     - serious
     - Precharge from reset, from the top of C1, with at most 1.5 kohm at ss, and 1 us of bias and precharge wait before the first count.
     - Switch resistance and leakage in bench blocks (pump module). Row cold_start and a band-search model case at N = 12 and 18 (pending, model).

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
     - Model case of a 0.665 to 0.735 V step in lock at code 15 (pending, model). The guard's stand-down needs a state the transistor guard does not yet have (pending, ref_guard).
   * - S2
     - After a long reference loss from steady lock, the held control node leaks until the ring or the divider stops. fb_clk then stops, ref_monitor cannot see the reference return, and hold and force_pll stay asserted until reset.
     - serious
     - The reference's return is detected on ref_clk. After 256 reference cycles hold and force_pll clear without needing fb, the output parks low, passes to bypass, and the sequencer precharges and restarts band search.
     - Logic bench case of a 10 ms loss with fb stopped (pending, logic).
   * - S3
     - The crossing of a modulator plate had a minimum time but no maximum. If slew ends before a slow plate arrives, the strong driver jumps it and the output frequency steps by about 4.5% outside the 100 ns that code_step measures.
     - serious
     - The modulator's crossing time has a stated maximum over corners, and slew is held for longer than that maximum before the strong driver is enabled. The glitch bench must also hold the period change within 1% through the handover.
     - Crossing time per corner in the modulator's bench, and the handover case in the glitch bench (pending, glitch bench).
   * - S4
     - A reference lost while a plate is crossing leaves the current-limited driver moving charge onto the held node, 0.87% of frequency at ff and 105 C, which with the budgeted leakage exceeds the 1% holdover limit.
     - serious
     - hold also stops the current-limited drivers, so a plate in transit stays where it is. The modulator has a hold input for this.
     - Model holdover run with the loss at the start of a crossing (pending, model).
