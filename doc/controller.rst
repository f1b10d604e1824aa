Controller logic
================

The controller ``pll_ctrl`` starts the loop, watches its lock and its reference, and calibrates the supply-sensitivity modulator's code and phase code against the critical-path replica. It is synthesisable SystemVerilog in ``rtl/``, one module a file. Everything runs on ``ref_clk`` (250 MHz) except the loss-of-reference detector, which runs on ``fb_clk`` from the divider, so that it keeps working when the reference stops. ``fb_clk`` is timed at 1 GHz. The fastest band with the control node at the supply runs at 10.70 GHz at ff (``make power-sweep`` by hand on 7b17fd0, schematic), which gives 891 MHz of fb at N = 12, so a clock of 1 GHz covers every band and ratio the ring can reach with some margin. The constants are kept once, in ``rtl/pll_ctrl_pkg.sv``, which the phase-domain model reads too. If you add a constant, write it as ``localparam int unsigned Name = N;`` or as a table ``localparam logic [2:0] Name [8] = '{...};`` and run ``make unit``, because the model's reader takes no other form.

.. list-table:: Modules
   :header-rows: 1

   * - module
     - clock
     - function
   * - ``sequencer``
     - ref_clk
     - precharge, band search, pump current from the band table, acquisition and lock
   * - ``lock_detect``
     - ref_clk
     - lock and loss of lock from fb counts over reference windows
   * - ``ref_monitor``
     - fb_clk, ref_clk
     - loss and return of the reference, pump and modulator hold, holdover or park
   * - ``sens_cal``
     - ref_clk
     - modulator code walk, phase code, trim servo on the replica, calibration of the code and the phase code
   * - ``regs``
     - ref_clk
     - register block
   * - ``warm_table``
     - ref_clk
     - band and calibrated pair of each N for the warm restart
   * - ``fb_window``
     - ref_clk
     - fb edges over a window of reference cycles
   * - ``fb_count_sync``
     - both
     - qualified handshake that brings an fb edge count to ref_clk
   * - ``gray_count``
     - ref_clk
     - 3-bit Gray count of reference edges
   * - ``sync_2ff``
     - either
     - two-flop synchroniser

Start-up
--------

While ``rst_ni`` is low, vctrl is precharged to vmid and the pump is held. The bias is enabled as soon as reset is released, so the ring and the divider run from then on. The sequencer then steps through the states below. The state can be read in the status register.

.. list-table:: Sequencer states
   :header-rows: 1

   * - state
     - code
     - precharge
     - pump
     - output
     - leaves when
   * - Precharge
     - 0
     - on
     - held
     - reference
     - 250 cycles (1 us) have passed
   * - Settle
     - 1
     - on
     - held
     - reference
     - 32 cycles have passed with the trial band
   * - Count
     - 2
     - on
     - held
     - reference
     - the fb count of a 64-cycle window has come back
   * - Load
     - 3
     - off
     - held
     - reference
     - after one cycle, with the pump current of the band
   * - Acquire
     - 4
     - off
     - running
     - reference
     - lock, or 4096 cycles without lock (search again)
   * - Locked
     - 5
     - off
     - running
     - vco
     - loss of lock (back to Acquire)
   * - Parked
     - 6
     - on
     - held
     - parked low
     - the reference has run 256 cycles after a loss

The band search is binary over three bits, starting from band 4. Each trial band settles for 32 cycles and then fb edges are counted over 64 reference cycles with vctrl held at vmid. The divider makes that count equal to the window length when the output runs at N times the reference, so a count above 64 means the band is too fast and its bit is cleared. The search ends on the fastest band whose count does not exceed 64, which is the fastest band that does not run above N x fref at vmid. The pump current code then comes from ``IcodeTable`` for that band.

A new N, or a new band override, restarts the sequence from Precharge with the output on the reference. With a band override the search is skipped and the override is loaded. An icode override replaces the table value at once and does not restart anything.

Lock detection
--------------

In Acquire and Locked, fb edges are counted over windows of 64 reference cycles. Lock is declared after 4 consecutive windows whose count is within 1 of 64, and lost as soon as one window is 2 or more away. Because fb and reference edges coincide in lock, each snapshot of the fb count can land one fb cycle early or late, so a locked loop reads 63 to 65, inside the tolerance.

Sensitivity calibration
-----------------------

The modulator code moves one unit at a time. ``mod_slew_o`` is asserted one reference cycle before ``mod_code_o`` moves and stays asserted for 1,250 cycles (5 us) after it, while the plate crosses through its current-limited driver, and the next step waits for it. The lead keeps every unit's latch closed when the new code arrives, because a unit whose latch is still open drives its plate over at once. Between the steps of a walk ``mod_slew_o`` stays asserted, so the strong drivers take over once the walk ends. An override of the code is walked the same way.

Calibration runs in Locked when it is enabled and no override is set. At a code, the replica trim is found by successive approximation: for each trim bit from the top, the sticky error is cleared and errors are counted over a window of 4096 cycles, and the bit is kept if the window saw none. The result is the longest trim that never errs at that code, its edge. An approximation that ends at trim 0 is followed by one more window at trim 0, which decides whether the code has an edge at all. Windows only start once the plate has crossed, so they never see a crossing.

Each round measures the two codes either side of the current one. At code 0 the round measures codes 0 and 1, and at code 15 codes 14 and 15. The filter counter moves one step toward the code with the longer edge, and a code without an edge loses to any code that has one. When the counter reaches 2 the code moves one unit. Calibration ends (``cal_done``) in three ways:

* the counter reaches 2 pointing back toward the code it came from, a reversal,
* two rounds in a row tie,
* the counter reaches 2 pointing past code 0 or code 15, which keeps that end code.

A round never measures its own code, so on a peak the walk normally steps one code past the best before the votes turn back. A reversal therefore ends on the longer edge of the two codes that the walk last stepped between. Both have been measured, because the walk keeps the edge of the code it moves to, and the edge of the code beyond the one it leaves. Near the peak, neighbouring codes often differ by less than a trim step (0.95 ps at ss), so the two codes can tie. On a tie the walk ends on the side that falls more slowly, judged by the next code out on each side, because a smooth peak through those four codes lies on that side. When the outer codes tie as well, the lower code is kept, which couples less of the supply into the ring.

.. list-table:: Ends of a reversal, from the calibration model with sens_cal of ed5f59c on the figures of the CI run on 582b19e
   :header-rows: 1

   * - point
     - codes
     - edges (trim steps)
     - calibrated code
   * - ss, 4.0 GHz
     - 7 to 10
     - 30, 31, 31, 30
     - 8
   * - ff, 4.0 GHz
     - 4 to 7
     - 13, 14, 14, 11
     - 5
   * - ff, 4.5 GHz
     - 4 to 7
     - 16, 18, 18, 17
     - 6

An end code still errs when its own window at trim 0 sees an error, which is where the trim's servo ends in the always-errs case. Such a code has no edge, so it never wins a vote and calibration never ends on it. The walk turns away from it when the other code of the round has an edge, and ``cal_fail`` rises when that code has none either.

``cal_fail`` is raised and the code is held when one of these occurs:

* the longest trim never errs at a measured code (trim 63 passes its window),
* neither code of a round has an edge, which is the case of the shortest trim always erring and of an end code that still errs beside a code that errs too.

Clear the calibration enable to reset ``cal_done`` and ``cal_fail``.

The walk ends on the code with the replica's longest edge, not necessarily on the code of highest fmax for the core path. The replica's path at its tap differs in shape from the core path, and where the two rank the codes differently, the calibrated code stays one from the best. The spine bench's log gives the replica's edges at every code and names the case, which occurs at ss and 4.5 GHz (code 10 against 9) and at tt and 4.0 GHz (code 5 against 6) in the calibration model with sens_cal of ed5f59c on the figures of the CI run on 582b19e.

Phase mode
----------

Each modulator unit takes its pull-up supply through a local low-pass whose resistance is set by the phase code p (``mod_phase_o``, 0 to 3), so p sets how far the coupled supply lags. A step of p moves no plate, so it is taken at once, but only while ``mod_slew_o`` is low. sens_cal never changes p while a plate crosses, and it holds any code step for one cycle after p changes, because ``mod_phase_o`` is registered beside ``mod_code_o`` and follows a cycle late. With the phase mode off, p is the phase override, or 0 without one.

With the phase mode on (MODE bit 2), calibration first settles k at p = 0 exactly as the walk above does. It then walks the pair (k, p) from there, in rounds of three steps:

#. The edges of (k - 1, p) and (k + 1, p) are measured, and k moves to the neighbour with the longer edge if that edge is longer than the centre's.
#. The edges of (k, p - 1) and (k, p + 1) at the (possibly new) centre are measured, and p moves in the same way.
#. The edges of the diagonal neighbours (k - 1, p - 1) and (k + 1, p + 1) are measured, and the pair moves in the same way, both codes together.

The third step follows the ridge of the (k, p) plane. A lag lowers the coupled part of S by about cos(lag), so the code that matches the path rises with p and the longest tolerated paths lie along a diagonal. A centre on that ridge can tolerate more than its four axis neighbours while the next pair along the ridge tolerates more still, and a walk along the axes alone stops there. In the calibration model at ff and 4.0 GHz (spine bench by hand on 88f57e7, schematic figures, model with sens_cal) it stopped at (5, 1), 19 trim steps, beside (6, 2), 21 steps. The other diagonal, (k + 1, p - 1) and (k - 1, p + 1), runs across the ridge and is not measured.

A neighbour beyond an end code is passed over, and a diagonal neighbour is passed over when either of its codes is beyond an end, so an end code is kept unless a neighbour tolerates more. When both neighbours tie, the lower one is taken. The centre's edge is measured once, when the walk leaves the settled code, and is carried over from the neighbour that the walk moves to. As long as a pair's edge repeats from one measurement to the next, each move lengthens the tolerated path, so the walk never returns to a pair that it has left. Calibration ends done when a round keeps the centre in all three steps, that is, against all six measured neighbours. Edges that drift between measurements could keep the walk moving, so a bound of 12 rounds that moved (``PhaseRoundLimit``) ends it as done with STATUS bit 9 set. The code and the phase code then walk back to the last centre and hold it.

``cal_fail`` rises as in the k walk (the longest trim never errs, or both codes of a settling round have no edge), and also when the walk ends on a centre without an edge, which is an end code of k that still errs.

The phase mode is taken when calibration starts. A new value written to MODE bit 2 during a calibration acts at the next start. With the mode on and calibration disabled, the pair stays where the last calibration left it. A round measures six neighbours, so a walk from (0, 0) that ends inside its bound takes 1.7 to 7.7 ms in the logic bench, and about 8.0 ms on the bound.

Warm restart
------------

A processor changes N for its voltage and frequency states, and each change restarts the loop on the reference. With MODE bit 3 set, the controller keeps what it has learnt at each N in a table of seven entries, one for each N from 12 to 18, so that a change costs about one band trial instead of a search, and the core returns to its calibrated pair within tens of microseconds instead of calibrating from the pair in force.

Each entry holds a band with its valid bit and a pair (k, p) with its valid bit:

* The band is written at every Load that follows the Count trials at that N, that is, at the end of a search or of an accepted trial. A band override is never written.
* The pair is written when a calibration at that N ends done within its round bound (``cal_done`` without STATUS bit 9). A calibration runs only with no sensitivity or phase override in force, so no override is ever written. In the k mode p is written as 0.

The table is written whether or not the warm mode is on, so setting the mode later uses what the loop has already learnt. It is read through registers 8 to 14 (see Registers).

When a new N is written with the warm mode on, the sequence restarts from Precharge as on the cold path, with the output on the reference and vctrl precharged to vmid for 1 us. If the entry of the new N holds a valid band and no band override is set, that band goes through one Settle and one Count with vctrl still at vmid. It is loaded only if the count is what the search would accept for it:

* it is at most 64, so the band does not run above N x fref at vmid (band 0 is accepted at any higher count, because the search keeps band 0 whenever band 1 runs fast), and
* it is at least 63 (``BandCountCycles - BandTrialSlack``), so the band runs within one band step of N x fref (band 7 is accepted at any lower count, because nothing runs faster).

Adjacent bands of the second cut sit 1.2 to 2.1% apart at vmid (ring runs by hand at tt on the ring netlist of 507d586, unchanged since, schematic), about one count of 64, which is why one count of slack is enough. An accepted band is loaded with its table current, and the loop acquires and locks from vmid. A refused band clears the whole entry of that N, and the search carries on from Settle with band 4, without a second precharge, so a stale band costs one trial (0.38 us) and never a timeout of Acquire. The trial is made once after each new N. A loss of the reference before the trial's count ends, or a timeout of Acquire, sends the sequencer back to Precharge, where the trial is made again if it was not yet decided, and otherwise a full search runs.

Once Locked after a new N, a valid pair of that N is walked to as an override is walked: k one unit a crossing, with ``mod_slew_o`` asserted, and p once no plate crosses. With the phase mode off only k is restored and p goes to 0. If calibration is enabled, it then starts from the stored pair. In the phase mode it goes straight to the pair walk (see Phase mode) from the stored pair, because k was settled when the pair was stored, so a calibration whose best pair has not moved ends after one round. In the k mode it settles k from the stored code. A calibration that is enabled again without a new N also walks to the current N's stored pair first when that entry is valid, and otherwise starts from the pair in force, as it does with the warm mode off. A new N in the warm mode ends the calibration of the last N, so ``cal_done`` and ``cal_fail`` fall until the new N's calibration ends. With the warm mode off a finished calibration is kept across a new N, as before.

Note that a re-calibration puts each neighbour pair on the plates for about 100 us, so until ``cal_done`` the core must keep a margin for the worst neighbour of the stored pair. In the spine bench's 64-pair tables at tt and 4.0 GHz (the clean-clone CI run on 41e48e9, model on the schematic's figures) the worst of the six neighbours that a round measures around the calibrated pair (phase 1, code 6) loses 1.0% of fmax for supply noise at 150 MHz, and 1.8% for noise at 300 MHz.

Overrides in force take precedence over the table:

* a band override skips the trial and the search and loads the override, which is never stored, and an icode override replaces the table's current at once, as on the cold path;
* a sensitivity or phase override in force when the loop locks cancels the walk to the stored pair, and the override's codes are kept.

The table is cleared by reset and by writing MODE with bit 4 set. Clearing it during the walk to a stored pair stops the walk at the pair reached. An entry's band and pair are both cleared when the trial at that N refuses its band, and its pair alone when a calibration at that N raises ``cal_fail``. A calibration that ends on its round bound leaves the entry as it was. A loss of the reference keeps the table, and so does a new N written during the walk to a stored pair, which ends that walk and walks to the new N's own pair once locked. The warm mode changes no analog block.

Loss of the reference
---------------------

``ref_monitor`` samples the Gray count of reference edges on ``fb_clk`` through a two-flop synchroniser. After 4 fb cycles with no change it declares a loss. The pump and the modulator plates are held at once, from ``fb_clk`` flops, and every code stops because the reference-side logic has no clock. A sample taken as a reference edge arrives can only see the old or the new count, so fb jitter around the reference edge hides at most one edge.

If the sequencer was in Locked when the reference stopped, ``force_pll_o`` forces the clock switch onto the vco and the loop runs in holdover. From any other state the output is parked low (``clk_sel_o`` = 0) and is never forced onto the ring. When the reference comes back it is counted on ``ref_clk``. After 256 reference cycles the hold, ``force_pll_o`` and the park are released, even if fb has stopped during a long loss. A parked loop then searches again from Precharge, and a loop in holdover carries on in Locked. ``ref_guard`` is armed from ``fb_clk`` whenever the sequencer is in Locked.

Crossings
---------

Every crossing is one instance, so that the flow's constraints can name it.

.. list-table:: Clock-domain crossings
   :header-rows: 1

   * - signal
     - from
     - to
     - scheme
     - instance
   * - reference edge count
     - ref_clk
     - fb_clk
     - 3-bit Gray count, two flops
     - ``u_gray_count``, ``u_ref_monitor.u_gray_sync``
   * - steady lock, return seen
     - ref_clk
     - fb_clk
     - two flops
     - ``u_ref_monitor.u_lock_sync``
   * - loss, park, loss epoch
     - fb_clk
     - ref_clk
     - two flops
     - ``u_ref_monitor.u_lost_sync``
   * - fb edge count
     - fb_clk
     - ref_clk
     - request and acknowledge toggles through two flops, data read after the acknowledge
     - ``u_fb_window.u_fb_count_sync``
   * - replica error
     - replica
     - ref_clk
     - two flops
     - ``u_replica_sync``
   * - fb_clk reset release
     - rst_ni
     - fb_clk
     - two flops
     - ``u_fb_reset_sync``
   * - reference lost, holdover (STATUS bits 1 and 2)
     - fb_clk
     - ref_clk
     - two flops
     - ``u_status_sync``

``pump_hold_o``, ``mod_hold_o``, ``force_pll_o`` and ``clk_sel_o`` combine flops of both clocks. Each term changes only in the direction that keeps the output monotonic, so they cannot glitch.

Ports
-----

.. list-table:: Ports of pll_ctrl
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``ref_clk_i``
     - in
     - 1
     - reference clock, 250 MHz
   * - ``fb_clk_i``
     - in
     - 1
     - divider output
   * - ``rst_ni``
     - in
     - 1
     - asynchronous reset, active low, released synchronously to ``ref_clk``
   * - ``reg_we_i``, ``reg_addr_i``, ``reg_wdata_i``
     - in
     - 1, 4, 16
     - register write, taken on a ``ref_clk`` rising edge
   * - ``reg_rdata_o``
     - out
     - 16
     - register read data for ``reg_addr_i``, combinational
   * - ``replica_err_i``
     - in
     - 1
     - sticky error of the replica, asynchronous
   * - ``replica_trim_o``, ``replica_clear_o``
     - out
     - 6, 1
     - replica trim and error clear
   * - ``bias_en_o``, ``precharge_o``
     - out
     - 1, 1
     - bias enable, vctrl precharge to vmid
   * - ``pump_hold_o``, ``guard_arm_o``
     - out
     - 1, 1
     - pump hold, ref_guard arm
   * - ``icode_o``, ``band_o``, ``ratio_o``
     - out
     - 3, 3, 5
     - pump current code, ring band, division ratio
   * - ``mod_code_o``, ``mod_slew_o``, ``mod_hold_o``
     - out
     - 15, 1, 1
     - modulator thermometer code, current-limited crossing, plate hold
   * - ``mod_phase_o``
     - out
     - 2
     - phase code of the modulator's local supply filters, changed only while ``mod_slew_o`` is low
   * - ``clk_sel_o``, ``force_pll_o``
     - out
     - 2, 1
     - clock switch selection (0 parked low, 1 reference, 2 vco) and holdover force
   * - ``lock_o``, ``ref_lost_o``, ``cal_fail_o``
     - out
     - 1, 1, 1
     - lock in Locked, reference lost and held, calibration failed

Registers
---------

STATUS bits 1 and 2 are made on ``fb_clk`` and pass ``u_status_sync``, so they follow ``ref_lost_o`` and ``force_pll_o`` by two reference cycles. A write is accepted only as a whole. A bad write leaves the register at its last good value and sets its bit in ERROR, which you clear by writing ones to it. STATUS bit 5 is set while any ERROR bit is.

.. list-table:: Registers
   :header-rows: 1

   * - address
     - name
     - fields
     - reset
     - a write is refused when
   * - 0
     - RATIO
     - [4:0] N
     - 16
     - N is outside 12 to 18 (ERROR bit 0)
   * - 1
     - MODE
     - [0] bypass, [1] calibration enable, [2] phase mode, [3] warm restart, [4] table clear (reads 0)
     - 0
     - calibration is enabled while an override is set, the phase override included (bit 4), and then the table is not cleared either
   * - 2
     - BAND
     - [2:0] band, [4] override
     - 0
     - [3:0] is above 7 or bits [15:5] are set (bit 1), or an override is set while calibration is enabled (bit 4)
   * - 3
     - ICODE
     - [2:0] icode, [4] override
     - 4, off
     - [3:0] is above 7 or bits [15:5] are set (bit 2), or an override is set while calibration is enabled (bit 4)
   * - 4
     - SENS
     - [3:0] code, [5] override, [7:6] phase code, [8] phase override
     - 0, off, 0, off
     - [4:0] is above 15 or bits [15:9] are set (bit 3), or either override is set while calibration is enabled (bit 4)
   * - 5
     - STATUS (read only)
     - [0] lock, [1] reference lost, [2] holdover, [3] calibration done, [4] calibration failed, [5] error, [8:6] sequencer state, [9] phase walk ended on its bound, [11:10] live phase code
     - 0
     - written at all (bit 5)
   * - 6
     - CODES (read only)
     - [2:0] band, [5:3] icode, [9:6] modulator code, [15:10] trim
     - 
     - written at all (bit 5)
   * - 7
     - ERROR
     - [0] ratio, [1] band, [2] icode, [3] sensitivity, [4] override during calibration, [5] read-only register
     - 0
     - never (write ones to clear)
   * - 8 to 14
     - TABLE (read only), N = 12 to 18
     - [2:0] band, [3] band valid, [7:4] code k, [9:8] phase code p, [10] pair valid
     - 0
     - written at all (bit 5)
   * - 15
     - (reads 0)
     -
     - 0
     - written at all (bit 5)

Logic bench
-----------

The logic bench builds the controller with Verilator and closes its loops around a behavioural PLL in C++ (``benches/logic/bench.cpp``). The plant is stepped once a reference period. The PFD's pulses pump ``(icode + 1) x icp_unit_a`` into R, C1 and C2 plus the modulator's 5.4 pF, and an armed guard books a down pulse only up to 0.5 ns and returns it when no reference edge comes by 1.5 ns. The oscillator runs at ``band_centre_hz[band] x exp(gain_per_v x (vctrl - vmid_v))``, the divider gives the fb edges, and a modulator step moves its charge over the crossing. The replica errs when the trim exceeds a tolerated length that peaks at one code, and at random while a plate crosses. The plant's parameters come from ``parameters()`` in ``benches/logic/plant.py`` and are written to ``parameters.json`` in the run folder. The harness takes the controller's constants from the package through the model's reader, so they are never copied.

The same command then runs the reset test in Icarus, which reads every register address in turn and fails on any output that is x or z after reset is asserted, and synthesises ``pll_ctrl`` with Yosys to the ASAP7 RVT TT cells. Icarus 13 takes no unpacked array parameter, so its copy of the package holds the band table as a package variable with the same values. ABC maps with a plain ``map`` script, because the stock flow's ABC scripts abort on these libraries during their sizing steps.

Run it by hand with ``make logic`` (run folder ``build/logic``), or through sign-off with ``signoff sim signoff/pll.toml logic``. It takes about a CPU-minute, most of it in the Verilator cases. The last two lines are the figures:

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - meaning
   * - ``failures``
     - failed checks of the Verilator bench, plus latches and multiply driven nets in the synthesised netlist
   * - ``reset_unknowns``
     - outputs that were x or z after reset in the Icarus run

.. list-table:: Cases of the Verilator bench
   :header-rows: 1

   * - case
     - what must hold
   * - ``cold_start_n12`` to ``n18``
     - first band count at least 1 us after reset with vctrl within 5 mV of vmid, precharge, pump hold and bypass during the search, lock within 10 us of reset, output within 1% of N x fref, vctrl within 0.2 to 0.5 V, guard armed, pump current code from the band table
   * - ``reference_lost_in_STATE``
     - for every state: loss declared, pump and plates held, codes frozen, holdover from Locked and park from the others, never forced onto the ring outside lock, release 256 cycles after the return, lock again
   * - ``reference_lost_again_on_return``
     - a second loss just as the first one clears is held through, and released 256 cycles after its own return
   * - ``long_loss_fb_stopped``
     - after 10 ms without reference and with fb stopped, hold and force released by the returning reference alone, then lock once fb runs
   * - ``fb_alternating_100ps``
     - fb 100 ps either side of the reference for 5000 cycles never declares a loss nor drops lock
   * - ``ratio_rewritten_in_lock``, ``band_override_restarts``
     - restart on the reference from Precharge, lock at the new ratio, override loaded
   * - ``override_walk_0_to_15``
     - 15 steps of one unit, each at least 1,250 cycles apart with slew asserted, thermometer code, lock kept
   * - ``calibration_converges``
     - code within one of the replica's best code, then held
   * - ``calibration_never_errs``, ``calibration_always_errs``
     - ``cal_fail`` raised and the code held
   * - ``calibration_best_below_code_0``, ``calibration_best_at_code_0``, ``calibration_best_at_code_15``, ``calibration_best_above_code_15``
     - done at the end code (0, 0, 15 and 15), no ``cal_fail``, then held
   * - ``calibration_code_15_errs_at_trim_0``, ``calibration_code_0_errs_at_trim_0``
     - with one end code erring at every trim, done at the best of the other codes (14 against a best of 18, 5 against a best of 5), no ``cal_fail``
   * - ``calibration_interrupted_by_unlock``
     - no code step or replica clear while out of lock, then calibration ends within one of the best code once locked again
   * - ``phase_calibration_best_phase_0``, ``phase_calibration_best_phase_3``, ``phase_calibration_best_code_0``, ``phase_calibration_best_code_15``
     - with the phase mode on and a peak at (5, 0), (5, 3), (0, 2) and (15, 1), done at that pair without the bound bit, the pair then held, the live phase code read back, the phase code never changed with slew asserted, lock kept. ``phase_calibration_best_phase_3`` runs in the warm mode and also checks that (5, 3) is stored.
   * - ``phase_calibration_uneven_neighbours``
     - at phase code 3 the codes 3 to 6 tolerate 15, 18, 20 and 17 trim steps, on which a walk that settles k afresh at each phase would alternate between codes 4 and 5; done at (5, 3) before the bound
   * - ``phase_calibration_diagonal_ridge``
     - the best code rises with the phase code (peaks of 17, 19, 21 and 20 trim steps at codes 5, 5, 6 and 7 for phase codes 0 to 3, falling by 3 a code), so (5, 1) tolerates more than its four axis neighbours and only the diagonal neighbour (6, 2) more still; done at (6, 2) before the bound
   * - ``phase_calibration_bound``
     - a tolerated path that lengthens with every code at phase code 1 ends done on the bound of 12 rounds at (11, 1), with STATUS bit 9 set, and in the warm mode stores no pair
   * - ``calibration_uneven_peak``, ``phase_calibration_uneven_peak``
     - on a peak at code 5 with codes 4 and 6 at 37 and 39 trim steps, done at code 5 with the phase mode off and at (5, 0) with it on
   * - ``calibration_tie_even``, ``phase_calibration_tie_even``
     - with the edges of ss at 4.0 GHz, where codes 8 and 9 tie at 31 trim steps and codes 7 and 10 at 30, done at code 8 with the phase mode off and at (8, 0) with it on
   * - ``calibration_tie_falling_faster_above``, ``calibration_tie_falling_faster_below``
     - with the edges of ff at 4.0 and 4.5 GHz, where codes 5 and 6 tie, done at code 5 when code 7 falls further than code 4, and at code 6 when code 4 falls further
   * - ``calibration_tie_even_from_above``, ``calibration_tie_falling_faster_below_from_above``
     - a first calibration ends at code 12 on a peak there, and a second one walks down from code 12 on the edges of ``calibration_tie_even`` and ``calibration_tie_falling_faster_below``, done at code 8 and code 6
   * - ``phase_calibration_reference_lost``
     - a loss of the reference while the walk measures at phase code 3 holds pump and plates and freezes the code, the phase code and the trim, and the walk ends at (5, 3) after the return
   * - ``phase_override``
     - with the mode off the phase override drives ``mod_phase_o`` only once a code override's walk has crossed, and 0 without it; calibration refused over a phase override; SENS bit 9 refused; the phase override refused while calibrating, with the phase code unmoved and calibration then ending at (5, 3)
   * - ``dead_reference_in_search``
     - a dead reference during the count of band 4 at N = 12 parks the output low and never forces it onto the ring
   * - ``reset_in_STATE``
     - reset values at once in every state, registers reset, lock again
   * - ``bypass_in_lock``
     - bypass selects the reference and back without a loss of lock
   * - ``bad_register_writes``
     - each bad write keeps the last good value and raises its own ERROR bit and the status bit
   * - ``unlock_at_difference_2``
     - lock kept at fb counts of 64 and 65, lost at 66
   * - ``warm_off_full_search_stores_bands``
     - with the warm mode off a new N searches in full and still writes the table, and once the mode is set a new N makes one trial of the band learnt with it off
   * - ``warm_new_ratio_without_entry_searches``, ``warm_new_ratio_with_entry_one_trial``
     - in the warm mode a new N without an entry searches in full and writes its band, and one with an entry makes one trial after at least 250 cycles of precharge and loads the stored band with its table current, leaving the entry as it was
   * - ``warm_stored_band_refused``
     - with every band 4.7% fast, the stored band counts 67 and is refused, the entry of that N is cleared, and the search goes on from Settle without a second precharge and stores the band it finds
   * - ``warm_stored_band_accepted_after_drift``, ``warm_end_bands_accepted_beyond_a_step``
     - a stored band that counts 63.5 is accepted, band 7 at N = 18 with every band 5% slow and band 0 at N = 12 with every band 5% fast are each accepted after one trial
   * - ``warm_lock_within_3us_n12`` to ``n18``
     - at each N, a warm restart on the band learnt at that N makes one trial and locks within 750 reference cycles (3 us) of the new N, output within 1% of N x fref
   * - ``warm_calibration_from_stored_code``, ``warm_phase_calibration_from_stored_pair``
     - with (2, 0) or (2, 1) stored and the best code then moved to 3, calibration after the warm restart starts from the stored pair (no code below 1 measured), ends done within one code of the best, and stores its pair
   * - ``warm_recalibration_from_stored_pair``
     - calibration enabled again at the same N with code 0 in force walks to the stored (2, 1) and ends there after one round, at most 7 pairs measured
   * - ``warm_phase_mode_cleared_restores_k_only``
     - with (2, 1) stored and the phase mode then cleared, only k is restored, p stays 0, and the k calibration that follows stores (2, 0)
   * - ``warm_band_override_loaded_not_stored``
     - a band override at a warm restart loads the override with no trial and is never written into the table
   * - ``warm_code_overrides_kept``
     - a code and phase override in force at a warm restart keep their codes, and so does a phase override alone, and releasing the override starts no walk
   * - ``warm_table_clear_stops_walk``
     - MODE bit 4 written during the walk to a stored pair stops the walk at the code reached and clears every entry, MODE keeping its other bits
   * - ``warm_new_ratio_ends_walk``
     - a new N written during the walk to a stored pair ends that walk, and the new N's own pair is walked to once locked
   * - ``warm_reference_lost_in_trial``
     - a loss of the reference during the trial's count parks the output and keeps the table, and after the return the trial is made again and the stored band loaded
   * - ``warm_table_read_back``, ``warm_table_cleared_by_reset``
     - entries 8 to 14 read back each band and pair stored, address 15 reads 0, writes to 8 to 15 set ERROR bit 5 and change nothing, a refused MODE write clears nothing, and reset clears the table
   * - ``warm_cal_fail_clears_pair``
     - ``cal_fail`` at an N clears the pair of that N and keeps its band

A case that fails for a known fault of the design stays in the bench and is listed in ``LISTED_MISSES`` in ``benches/logic/results.py`` with its reason. Its failed checks are printed and set apart from ``failures``, and a listed case that passes counts as a failure until it is taken off the list.

No case is listed at present.

The planted fault ``tests/faults/unlock_off_by_one.patch`` makes the loss-of-lock comparison need a difference of 3, and ``unlock_at_difference_2`` catches it. In a hand run of the logic bench on a patched copy of ded076c it gave ``failures = 3``, from ``unlock_at_difference_2`` and ``calibration_interrupted_by_unlock``.

.. list-table:: Results (``make logic`` on b1277b2, RTL simulation and Yosys synthesis, plant at typical values with the second cut's bands)
   :header-rows: 1

   * - item
     - result
   * - Verilator cases
     - 83 cases, 656 checks, 0 failed, no listed miss
   * - cold start to lock, N = 12 to 18
     - 3.30 to 3.55 us
   * - warm restart to lock with the stored band accepted, N = 12 to 18
     - 2.48 to 2.73 us after the new N
   * - warm restart with no entry, and with the stored band refused
     - 3.55 us (N = 13), 3.72 us (N = 16, band 2 refused, band 0 loaded)
   * - calibration after a warm restart, best code one above the stored pair
     - k mode: ends at (3, 0) 0.86 ms after the new N, 4 pairs measured; phase mode: ends at (3, 1) after 1.36 ms, 8 pairs measured
   * - calibration enabled again at the same N
     - ends at the stored (2, 1) after 0.73 ms, 7 pairs measured
   * - calibration with the best code at 5
     - ends at code 5 after 2.55 ms
   * - calibration with the best code at 15, walked from code 0
     - ends at code 15 after 6.82 ms
   * - phase mode with the best pair at (5, 3), walked from (0, 0)
     - ends at (5, 3) after 4.76 ms
   * - phase mode on the diagonal ridge, best pair (6, 2), walked from (0, 0)
     - ends at (6, 2) after 3.81 ms
   * - phase mode on the bound of rounds
     - ends at (11, 1) after 7.95 ms, STATUS bit 9 set
   * - tie of codes 8 and 9 at ss and 4.0 GHz, walked from code 0
     - ends at code 8 after 4.27 ms
   * - Icarus reset test
     - 0 outputs unknown, 0 of 936 table reads not zero
   * - Yosys on ASAP7 RVT TT
     - 0 latches, 0 multiply driven nets, 412.7 um2 of cells before placement

The whole bench took 41 s of CPU on a machine shared with a flow run. The calibration times of the table are from the bench's plant, whose replica peaks at one code. The calibration model's figure on the spine bench's transistor figures is ``warm_calibration_us`` (datasheet, Frequency changes).

With this plant a middle band that the search ends on reads 64.08 (N = 16, band 2) and 64.24 (N = 17, band 6) at vmid, so a trial with the count window at a random phase against fb reads 65 and refuses it in about 8% and 24% of warm restarts at those N (an estimate from the counts; the bench is deterministic and reads 64 at both). The search itself keeps or drops such a band in the same way, and a refusal costs one trial, about 0.4 us.

Limits of the bench
-------------------

A simulated flop samples every bit of a bus at the same instant, so the bench cannot tell the Gray count from a binary one. What it does show is that a single toggle in place of the count declares a false loss in ``fb_alternating_100ps``. The plant has no leakage and no noise, and its holdover frequency is not the holdover row's figure, which comes from the phase-domain model.

Physical flow
-------------

The flow script in ``flow/`` takes ``pll_ctrl`` from its SystemVerilog through the stock OpenROAD flow for the asap7 platform: synthesis in Yosys with read_slang, floorplan, placement, clock tree, routing and extraction. ``flow/config.mk`` holds the flow's settings and ``flow/constraint.sdc`` the constraints, in ps and fF as the platform expects. Every work folder of the flow lies under the run folder, never in the source tree.

.. list-table:: Flow settings
   :header-rows: 1

   * - setting
     - value
   * - synthesis library
     - slow corner (``CORNER = WC``)
   * - repair corners
     - slow (SS libraries) and fast (FF libraries), ``CORNERS = slow fast``
   * - core utilisation, placement density
     - 40%, 0.60
   * - hold margin
     - 20 ps
   * - timing repair
     - after the clock tree, with the SDC read again on the built tree (``SKIP_CTS_REPAIR_TIMING = 1``, ``flow/post_cts.tcl``)

``ref_clk`` is constrained at 250 MHz and ``fb_clk`` at 1 GHz, in two asynchronous clock groups, so no path between them is timed. Every crossing is left to its synchroniser in the Crossings table. A 5% derate applies early and late. The register port and the reset have a quarter of the ``ref_clk`` period outside the block, and so does every output. The outputs that ``fb_clk`` registers drive also have a quarter of the ``fb_clk`` period. ``replica_err_i`` is bounded by one ``ref_clk`` period to ``u_replica_sync`` and has no hold check. Note that the flow reads ``fb_clk``'s period as the target for ABC, because it comes first in the SDC. The flow writes each stage's SDC without the derate, so only the repair after the clock tree and the bench's own timing see it.

Run the flow with ``make flow`` (run folder ``build/flow/bench``), or through sign-off with ``signoff sim signoff/pll.toml flow``. The bench runs the flow from source with four threads, then OpenSTA on the routed netlist (``6_final.v``) with the flow's extracted parasitics (``6_final.spef``) and the committed SDC, once with the slow libraries alone and once with the fast ones. A flow that fails, a missing report or a line the bench cannot read stops it with a non-zero exit. Before placement the bench times the synthesised netlist (``1_2_yosys.v``) against the same SDC at the slow corner. If any endpoint is untimed there, it prints their names and their count as ``unconstrained_endpoints`` and stops, so no routing or slack figure is printed and those rows fail, because a layout repaired against such constraints is of no use. To time a finished run again, for example after a change to the SDC, add ``--reuse`` to the bench's command line (``python3 benches/flow_bench.py --folder build/flow/bench --reuse``). ``make flow-plot`` draws the routing layers of the flow's GDS.

.. list-table:: Figures of the flow bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``route_violations``
     - violations in the detailed router's DRC report, which must agree with the router's own last count
   * - ``setup_slack_slow_ps``, ``hold_slack_slow_ps``
     - worst setup and hold slack at the slow corner, with the derate
   * - ``setup_slack_fast_ps``, ``hold_slack_fast_ps``
     - the same at the fast corner
   * - ``unconstrained_endpoints``
     - endpoints that ``check_setup -unconstrained_endpoints`` lists, at the worse corner
   * - ``unsynchronised_crossings``
     - endpoints of paths between the two clocks, timed with the clock groups lifted, that lie outside every instance named ``u_*_sync``, counting the register read port but not the analog controls, which combine registers of both clocks by design

.. list-table:: Results (``make flow`` on b1277b2 with four threads, routed layout with extracted parasitics)
   :header-rows: 1

   * - item
     - result
   * - cells, area
     - 470 um2 of cells at 44% utilisation, die 37.0 um square (435.3 um2 after synthesis), against 361 um2 on a die 32.8 um square before the warm restart's table (ed5f59c)
   * - detailed router
     - 0 violations
   * - slow corner
     - setup slack 325.9 ps, hold slack 54.5 ps
   * - fast corner
     - setup slack 546.9 ps, hold slack 25.0 ps
   * - unconstrained endpoints
     - 0 at both corners
   * - crossings
     - 36 endpoints between the clocks, none outside a named synchroniser
   * - run time
     - 338 s of wall time and 843 s of CPU on four threads, on a machine shared with a unit test run

``mod_phase_o`` needs no line of its own in the SDC, because every output takes the ``ref_clk`` budget through ``all_outputs``, as ``mod_code_o`` and ``mod_slew_o`` do.

.. figure:: plots/routed_logic.png

   Routing layers M1 to M7 of the routed controller, drawn by ``make flow-plot`` from the GDS of the flow run above on b1277b2, with the warm restart's table.

The flow's ``make lvs`` fails as installed, so the routed block has no LVS. Neither does it get a DRC run beyond the detailed router's own checks, nor a gate-level simulation.

The planted fault ``tests/faults/fb_clock_port_misnamed.patch`` creates ``fb_clk`` on a port name without its suffix. OpenSTA then makes ``fb_clk`` a virtual clock with only a warning, every ``fb_clk`` register goes untimed, and ``unconstrained_endpoints`` catches it. The bench now stops after synthesis on this fault, with 49 endpoints untimed in the synthesised netlist (a hand run on d2ba7b8's bench with the patch applied), in about a minute in place of a whole flow. In a hand run of the flow on a patched copy of 9dfc2e1, timed again with the bench of 4f89628 (``--reuse``), 49 endpoints were unconstrained while every slack row still passed, with 1,576.8 ps of setup slack at the slow corner.
