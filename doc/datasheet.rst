nowdroop-tracking-pll datasheet
===============================

nowdroop-tracking-pll is the core clock generator of a many-core processor on ASAP7 at 0.7 V. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12 to 18, giving 3.0 to 4.5 GHz. Its output period follows first-droop supply resonance (100 to 300 MHz) by a programmable amount, so that the clock period stretches together with the datapath when the supply droops. A modulator of 15 unit capacitors couples a chosen share of the supply onto the control node, above the loop bandwidth, and a calibration loop on a critical-path replica at the end of the clock spine picks the share that works best.

The analog blocks are hand-written SPICE subcircuits on the kit's predictive 0.7 V FinFET models, and no analog block has a layout yet. The controller ``pll_ctrl`` is SystemVerilog, placed and routed through the stock OpenROAD flow.

::

                +-----+   up/dn   +------+ icp  +--------+  vctrl  +----------+  vbn,vbp  +------+  vco
     ref_in --->| pfd |---------->| pump |----->| filter |-------->| vco_bias |---------->| ring |--+---> clock_switch ---> spine ---> replica
                +-----+           +------+      +--------+         +----------+           +------+  |        ^ ref_in       (6 stages) (tap, trim, err)
                 ^  |  ref_guard ---^ hold           | modulator (15 units, k to vdd, 15-k to vss)    |
                 |  +-> ref_guard                    |                                                  |
                 +-------------------- fb ---------- divider (12..18) <---------------------------------+
                             pll_ctrl (ref_clk, fb_clk): sequencer, lock_detect, ref_monitor, sens_cal, regs

.. list-table:: Operating conditions
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 0.7 V within 5% either way
   * - temperature
     - 0 to 105 C
   * - reference
     - 250 MHz
   * - division ratio N
     - 12 to 18
   * - output
     - 3.0 to 4.5 GHz
   * - loop bandwidth
     - 4 to 16 MHz, phase margin at least 50 degrees
   * - modulator code
     - 0 to 15 units to the supply
   * - period sensitivity at 150 MHz, before calibration
     - at most 0.5 %/% at code 0, at least 1.8 %/% at code 15
   * - corners of sign-off
     - tt (0.70 V, 25 C), ss (0.665 V, 105 C, passives +20%), ff (0.735 V, 0 C, passives -20%), ss_wire2x (ss with the ring's and modulator's wire loads doubled)

Ports
-----

The analog blocks are joined in one subcircuit, ``pll`` in ``spice/pll.sp``, whose ports are listed below in their order, with buses as flat bit names (``icode0`` to ``icode2``, ``code0`` to ``code14``). The spine and the replica are separate subcircuits placed at the core, so ``out`` leaves ``pll`` for the spine's first stage. Every control input is driven from a controller output through the buffer that the flow places on it (``BUFx2_ASAP7_75t_R``).

The pump has one hold input, which ``pll`` drives from a NOR gate and an inverter of its own, so that ``hold`` holds the pump while ``ref_guard`` is idle. At ff and 105 C, with vctrl swept from 0.20 to 0.50 V in each of the three up/dn states, the pump held from ``hold`` alone with the guard disarmed leaks at most 0.086 nA into vctrl, as it does when held at its own input. The gate adds 9.2 ps to the guard's hold there, which the holdover row includes (bench blocks at ff and 105 C in the clean-clone CI run on d11adf2, schematic).

.. list-table:: Analog top (``pll``)
   :header-rows: 1

   * - name
     - direction
     - width
     - domain
     - function
   * - ``ref_in``
     - in
     - 1
     - reference
     - 250 MHz reference, into ``ref_buffer``
   * - ``out``
     - out
     - 1
     - output clock
     - clock switch output, the input of the spine
   * - ``fb``
     - out
     - 1
     - fb
     - divider output, to the PFD and to ``fb_clk_i`` of ``pll_ctrl``
   * - ``en``
     - in
     - 1
     - static after reset
     - bias enable (``bias_en_o``)
   * - ``precharge``
     - in
     - 1
     - ref_clk
     - connects the top of C1 to vmid (``precharge_o``)
   * - ``hold``
     - in
     - 1
     - ref_clk and fb_clk
     - pump hold (``pump_hold_o``). ``pll`` ORs it with ``ref_guard``'s hold in a gate of its own, so it holds the pump while the guard is idle.
   * - ``arm``
     - in
     - 1
     - fb_clk
     - arms ``ref_guard`` in steady lock (``guard_arm_o``)
   * - ``icode[2:0]``
     - in
     - 3
     - ref_clk
     - pump current, (icode + 1) x 15 uA (``icode_o``)
   * - ``band[2:0]``
     - in
     - 3
     - ref_clk
     - ring capacitor band (``band_o``)
   * - ``n[4:0]``
     - in
     - 5
     - ref_clk
     - division ratio (``ratio_o``)
   * - ``rst``
     - in
     - 1
     - asynchronous
     - resets the divider and the clock switch, active high
   * - ``code[14:0]``
     - in
     - 15
     - ref_clk
     - modulator thermometer code, one bit a unit (``mod_code_o``)
   * - ``phase[1:0]``
     - in
     - 2
     - ref_clk
     - phase code of every unit's local supply filter, 0 bypasses it (``mod_phase_o``)
   * - ``slew``
     - in
     - 1
     - ref_clk
     - moving plates cross through their current-limited drivers (``mod_slew_o``)
   * - ``mod_hold``
     - in
     - 1
     - fb_clk
     - stops a moving plate where it is (``mod_hold_o``)
   * - ``sel[1:0]``
     - in
     - 2
     - ref_clk and fb_clk
     - clock switch selection, 0 parked low, 1 reference, 2 vco (``clk_sel_o``)
   * - ``force_pll``
     - in
     - 1
     - fb_clk
     - holds the switch on the vco in holdover (``force_pll_o``)
   * - ``vdd``, ``vss``
     - supply
     - 1, 1
     -
     - 0.7 V supply and ground

The spine and the replica follow the clock switch. The spine (``spice/spine.sp``) is six inverters tapered by three, from 2 to 480 fins at 40 nm, which drive the replica's flops and a lumped 250 fF that stands for about 1.2 mm of the core's clock wiring. The replica (``spice/replica.sp``) is a launch flop that toggles every cycle, 12 fixed NAND2 stages at fan-out one, 30 tapped stages at fan-out three, one tristate driver a tap onto a shared node, a capture flop and a sticky error flop. Its trim is a 6-bit binary set of three-fin slvt gate loads on stages 3 to 10. The same flop serves launch, capture and error.

.. list-table:: Spine and replica
   :header-rows: 1

   * - name
     - direction
     - width
     - domain
     - function
   * - spine ``in``, ``out``
     - in, out
     - 1, 1
     - output clock
     - six buffer stages from ``out`` of the clock switch to the replica's flops and the core's clock load
   * - replica ``clk``
     - in
     - 1
     - output clock
     - the spine's output, clocking the launch, capture and error flops
   * - replica ``tap[3:0]``
     - in
     - 4
     - static
     - path length, 12 + 2 x tap stages (12 to 42), set at integration (see Calibration)
   * - replica ``trim[5:0]``
     - in
     - 6
     - ref_clk
     - fine trim of 64 steps of at most 1 ps (``replica_trim_o``)
   * - replica ``clear``
     - in
     - 1
     - ref_clk
     - clears the sticky error (``replica_clear_o``)
   * - replica ``err``
     - out
     - 1
     - output clock
     - sticky error, set on the first late capture (``replica_err_i``)

.. list-table:: Controller pll_ctrl
   :header-rows: 1

   * - name
     - direction
     - width
     - domain
     - function
   * - ``ref_clk_i``
     - in
     - 1
     - ref_clk
     - reference clock, 250 MHz
   * - ``fb_clk_i``
     - in
     - 1
     - fb_clk
     - divider output, timed at 1 GHz
   * - ``rst_ni``
     - in
     - 1
     - asynchronous
     - asynchronous reset, active low, released synchronously to ``ref_clk_i``
   * - ``reg_we_i``, ``reg_addr_i``, ``reg_wdata_i``
     - in
     - 1, 4, 16
     - ref_clk
     - register write, taken on a rising edge of ``ref_clk_i``
   * - ``reg_rdata_o``
     - out
     - 16
     - ref_clk
     - read data of the register at ``reg_addr_i``, combinational
   * - ``replica_err_i``
     - in
     - 1
     - asynchronous
     - replica's sticky error, through a two-flop synchroniser
   * - ``replica_trim_o``, ``replica_clear_o``
     - out
     - 6, 1
     - ref_clk
     - replica trim and error clear
   * - ``bias_en_o``
     - out
     - 1
     - asynchronous
     - bias enable, high from the release of reset
   * - ``precharge_o``
     - out
     - 1
     - ref_clk
     - vctrl precharge to vmid
   * - ``pump_hold_o``
     - out
     - 1
     - ref_clk and fb_clk
     - pump hold, from the sequencer or a loss of the reference
   * - ``guard_arm_o``
     - out
     - 1
     - fb_clk
     - ``ref_guard`` arm
   * - ``icode_o``, ``band_o``, ``ratio_o``
     - out
     - 3, 3, 5
     - ref_clk
     - pump current code, ring band, division ratio
   * - ``mod_code_o``, ``mod_slew_o``
     - out
     - 15, 1
     - ref_clk
     - modulator thermometer code and current-limited crossing
   * - ``mod_phase_o``
     - out
     - 2
     - ref_clk
     - modulator phase code, changed only while ``mod_slew_o`` is low
   * - ``mod_hold_o``
     - out
     - 1
     - fb_clk
     - modulator plate hold
   * - ``clk_sel_o``
     - out
     - 2
     - ref_clk and fb_clk
     - clock switch selection
   * - ``force_pll_o``
     - out
     - 1
     - fb_clk
     - holdover force
   * - ``lock_o``, ``cal_fail_o``
     - out
     - 1, 1
     - ref_clk
     - lock in the Locked state, calibration failed
   * - ``ref_lost_o``
     - out
     - 1
     - fb_clk
     - reference lost, pump and plates held

Outputs marked with both clocks combine flops of both domains. Each term changes only in the direction that keeps the output monotonic, so they cannot glitch.

Registers
---------

Registers are 16 bits wide and are written and read on ``ref_clk``. A write is accepted only as a whole. A refused write leaves the register at its last good value and sets its bit in ERROR. Unlisted bits read as 0 and must be written as 0.

.. list-table:: Registers
   :header-rows: 1

   * - address
     - name
     - field
     - bits
     - reset
     - access
     - function
   * - 0
     - RATIO
     - N
     - [4:0]
     - 16
     - read and write
     - division ratio. A value outside 12 to 18 is refused (ERROR bit 0). A new N restarts the start-up sequence.
   * - 1
     - MODE
     - bypass
     - [0]
     - 0
     - read and write
     - selects the reference at the output while the loop keeps running
   * - 1
     - MODE
     - calibration enable
     - [1]
     - 0
     - read and write
     - runs calibration in lock. Refused while any override is set, the phase override included (ERROR bit 4).
   * - 1
     - MODE
     - phase mode
     - [2]
     - 0
     - read and write
     - calibration walks the phase code with the modulator code. Taken when calibration starts.
   * - 1
     - MODE
     - warm restart
     - [3]
     - 0
     - read and write
     - a new N tries the band stored for it before any search, and walks to the pair stored for it once locked (see Frequency changes)
   * - 1
     - MODE
     - table clear
     - [4]
     - 0
     - write only, reads 0
     - writing 1 clears every entry of the table. Refused with the rest of a refused MODE write.
   * - 2
     - BAND
     - band
     - [2:0]
     - 0
     - read and write
     - ring band used when the override is set
   * - 2
     - BAND
     - override
     - [4]
     - 0
     - read and write
     - skips band search. A change restarts the start-up sequence. Refused with a value above 7, bits [15:5] set (ERROR bit 1) or calibration enabled (ERROR bit 4).
   * - 3
     - ICODE
     - icode
     - [2:0]
     - 4
     - read and write
     - pump current code used when the override is set
   * - 3
     - ICODE
     - override
     - [4]
     - 0
     - read and write
     - replaces the band table's code at once, with no restart. Refused as BAND is (ERROR bits 2 and 4).
   * - 4
     - SENS
     - code
     - [3:0]
     - 0
     - read and write
     - modulator code used when the override is set
   * - 4
     - SENS
     - override
     - [5]
     - 0
     - read and write
     - walks the modulator to the code one unit at a time. Refused with bit 4 or bits [15:9] set (ERROR bit 3) or calibration enabled (ERROR bit 4).
   * - 4
     - SENS
     - phase code
     - [7:6]
     - 0
     - read and write
     - modulator phase code used when the phase override is set
   * - 4
     - SENS
     - phase override
     - [8]
     - 0
     - read and write
     - drives the phase code with the mode off, taken only while no plate crosses. Refused as the code override is.
   * - 5
     - STATUS
     - lock
     - [0]
     - 0
     - read only
     - lock in the Locked state
   * - 5
     - STATUS
     - reference lost
     - [1]
     - 0
     - read only
     - pump and plates held after a loss of the reference, two ``ref_clk`` cycles after ``ref_lost_o``
   * - 5
     - STATUS
     - holdover
     - [2]
     - 0
     - read only
     - output forced onto the vco, two ``ref_clk`` cycles after ``force_pll_o``
   * - 5
     - STATUS
     - calibration done, calibration failed
     - [3], [4]
     - 0
     - read only
     - end of calibration. Both clear when the calibration enable is cleared.
   * - 5
     - STATUS
     - error
     - [5]
     - 0
     - read only
     - set while any ERROR bit is set
   * - 5
     - STATUS
     - state
     - [8:6]
     - 0
     - read only
     - sequencer state (see Start-up)
   * - 5
     - STATUS
     - bound
     - [9]
     - 0
     - read only
     - the phase walk ended done on its bound of 12 rounds
   * - 5
     - STATUS
     - phase code
     - [11:10]
     - 0
     - read only
     - the live phase code (``mod_phase_o``)
   * - 6
     - CODES
     - band, icode, modulator code, trim
     - [2:0], [5:3], [9:6], [15:10]
     - live
     - read only
     - the codes in use
   * - 7
     - ERROR
     - ratio, band, icode, sensitivity, override during calibration, read-only register written
     - [0] to [5]
     - 0
     - write ones to clear
     - refused writes. A write to STATUS, CODES or the table sets bit 5.
   * - 8 to 14
     - TABLE
     - band, band valid, code k, phase code p, pair valid
     - [2:0], [3], [7:4], [9:8], [10]
     - 0
     - read only
     - entry of N = 12 (address 8) to N = 18 (address 14): the band of the last Count trials at that N and the pair of its last calibration that ended done within its bound
   * - 15
     - (none)
     -
     -
     - 0
     - read only
     - reads 0

Modes
-----

.. list-table:: Modes
   :header-rows: 1

   * - mode
     - entered when
     - output
     - loop
     - left when
   * - PLL
     - lock is declared after start-up
     - vco
     - pump running, codes from the band table and the modulator code
     - lock is lost (back to acquisition on the reference), or the reference is lost
   * - bypass
     - MODE bit 0 is set
     - reference
     - keeps running and keeps its lock
     - MODE bit 0 is cleared
   * - holdover
     - the reference stops in the Locked state (4 fb cycles without a reference edge)
     - vco, forced
     - pump and plates held, every code frozen, output within 1% for 10 us at ff and 105 C
     - the reference has run 256 cycles, then the loop carries on in Locked
   * - park
     - the reference stops in any other state
     - low
     - pump and plates held, vctrl precharged
     - the reference has run 256 cycles, then start-up begins again from Precharge
   * - calibration
     - MODE bit 1 is set, no override is set and the loop is in Locked
     - vco
     - the modulator code walks and the replica trim is servoed
     - done, failed, or MODE bit 1 is cleared
   * - phase calibration
     - MODE bits 1 and 2 are set, no override is set and the loop is in Locked
     - vco
     - the modulator code settles as in calibration, then the pair of modulator code and phase code walks and the replica trim is servoed
     - done (STATUS bit 9 set if it ended on its bound), failed, or MODE bit 1 is cleared
   * - overrides
     - bit 4 of BAND or ICODE, or bit 5 or 8 of SENS is set
     - as in PLL
     - the band skips band search, the icode replaces the table's at once, the modulator code is walked one unit at a time
     - the override bit is cleared
   * - warm restart
     - MODE bit 3 is set and a new N is written
     - reference, then vco
     - one Count trial of the stored band at vmid after the precharge, the search only if the trial refuses it, then the stored pair walked to once locked and calibration, if enabled, from there
     - lock at the new N and the stored pair reached

The output changes its source, and the modulator code steps, without a short pulse or a jump of the period. The glitch bench (``make glitch CORNER=...``) checks both at every corner. Three switch runs, one for each mismatch seed (a threshold offset of 15 mV sigma on every transistor, seeds 1, 2 and 3), simulate the ring, vco_bias, the divider at N = 16, the reference receiver and the clock switch on transistors for 23 ns, with every control input behind the controller's port buffer. Each run goes through:

* the switch to the ring, a band step to the neighbouring band that flips the most bits and back, and the switch back to the reference,
* the reference stopped high as in band search, then park, which must take the output low at once and hold it there,
* the reference's return and the way out of park,
* the reference stopped low, then ``force_pll`` onto the ring.

The shortest whole high or low time at the switch output over the three runs, as a share of the shorter of the two periods, is the row pulse_width. It is set to 0 when the output fails to show the selected clock where it must, or rises while parked. Two modulator runs step one unit up from code 0 and one down from code 1 into the filter and vco_bias with the pump held, with ``slew`` rising a reference cycle before the code and falling 1,250 cycles after it. The largest change of the period over the 100 ns after the code moves, or after ``slew`` falls, is the row code_step. It is taken from vctrl through the ring's K, which reads high, because the same up step with the ring on transistors (``make glitch-direct`` at tt, by hand, schematic) gave 0.106% from the ring's own periods against 0.134% through K.

.. list-table:: Glitch bench, clean-clone CI run on 5d1e62b (schematic, the period change through the ring's K)
   :header-rows: 1

   * - corner
     - shortest pulse, seeds 1, 2, 3 (%)
     - ring in the switch runs (GHz)
     - period change after the code, up and down (%)
     - period change after ``slew`` falls, up and down (%)
     - plate crossing, up and down (us)
     - plate at the fall of ``slew`` (% of swing)
   * - tt
     - 45.4, 47.6, 47.0
     - 4.04 to 4.24
     - 0.151, 0.183
     - 0.128, 0.080
     - 2.40, 2.53
     - 99.9
   * - ss
     - 44.8, 48.1, 46.4
     - 4.10 to 4.29
     - 0.122, 0.143
     - 0.109, 0.189
     - 3.17, 3.80
     - 98.9
   * - ff
     - 45.0, 46.8, 46.7
     - 4.01 to 4.22
     - 0.169, 0.212
     - 0.154, 0.097
     - 1.52, 1.60
     - 100.0
   * - ss_wire2x
     - 44.7, 48.1, 46.4
     - 4.10 to 4.29
     - 0.119, 0.142
     - 0.108, 0.189
     - 3.17, 3.80
     - 98.9

The shortest pulse is a high time of the ring's clock through the switch's gating, about 45% of the period against the ring's own duty of 49%. The ring is set near its nominal 4.5 GHz lock point, and the offsets move it to the frequencies above. The band step moved vctrl by at most 8.9 to 16.7 uV over the corners. The crossing is the 10 to 90% time stretched to the whole swing.

Start-up
--------

Release ``rst_ni`` with the reference running, N in RATIO and no override set, and wait for STATUS bit 0. While reset is asserted, vctrl is precharged to vmid and the pump is held. The bias is enabled with the release of reset, so the ring and the divider run from then on and the reference monitor can see a missing reference. The output stays on the reference until lock. The sequencer then steps through these states, with the timing set by the constants of the controller's package.

.. list-table:: Sequencer states
   :header-rows: 1

   * - state (STATUS [8:6])
     - precharge
     - pump
     - output
     - duration
   * - Precharge (0)
     - on
     - held
     - reference
     - 250 reference cycles (1.0 us) for bias and precharge
   * - Settle (1)
     - on
     - held
     - reference
     - 32 cycles with the trial band
   * - Count (2)
     - on
     - held
     - reference
     - fb edges counted over 64 cycles
   * - Load (3)
     - off
     - held
     - reference
     - one cycle, loads the pump current of the band
   * - Acquire (4)
     - off
     - running
     - reference
     - until lock, or 4096 cycles (16.4 us), after which the search starts again
   * - Locked (5)
     - off
     - running
     - vco
     - until lock is lost
   * - Parked (6)
     - on
     - held
     - low
     - until the reference has run 256 cycles after a loss

Band search is binary over the three band bits, starting from band 4. Each of its three steps takes 32 cycles of settling and a 64-cycle count with vctrl held at vmid, so the search takes 288 cycles (1.15 us) and the few cycles that each count needs to cross from ``fb_clk``. A count above 64 means that the band runs fast, so its bit is cleared. The search ends on the fastest band that does not run above N x 250 MHz at vmid. Lock is declared after 4 consecutive windows of 64 reference cycles whose fb count is within 1 of 64, and lost at a difference of 2 or more. The phase-domain model, which reads the same constants, gives 3.43 us from reset to lock at tt and 3.69 us at ss (the clean-clone CI run on 5d1e62b, model). The specification's limit is 10 us.

A new N or a change of the band override restarts the sequence from Precharge with the output on the reference. The output is on the reference for the few microseconds that this takes.

Frequency changes
-----------------

A new N costs a cold start, band search included, unless you set MODE bit 3, the warm restart. The controller then keeps a table of seven entries, one for each N from 12 to 18, each with the band that the last Count trials at that N chose and the pair (k, p) on which the last calibration at that N ended done within its bound, each with a valid bit. You can read every entry at addresses 8 to 14. At a new N with a valid band, the sequencer precharges vctrl to vmid as usual and then makes one Settle and Count on the stored band. It loads the band only if the count is one that the search would accept for it (at most 64, and at least 63, with band 0 accepted at any higher count and band 7 at any lower one). Otherwise it clears the entry and carries on with the search, without a second precharge. Once locked, the stored pair is walked to (only k, with p at 0, when the phase mode is off), and calibration, if enabled, starts from it. A calibration that you enable again without a new N also starts from the stored pair of the current N.

Overrides in force take precedence. A band override skips the trial, and a sensitivity or phase override in force at lock keeps its codes and cancels the walk. Reset clears the table, and so does a MODE write with bit 4 set. A refused trial clears the entry of its N, and ``cal_fail`` clears the pair of its N. A loss of the reference keeps the table. The controller guide gives the whole rule.

Until ``cal_done``, a re-calibration puts neighbour pairs on the plates for about 100 us each, so keep a margin for the worst neighbour of the stored pair until then. At tt and 4.0 GHz the worst neighbour that a round measures around the calibrated pair (phase 1, code 6) loses 1.0% of fmax for supply noise at 150 MHz, and 1.8% for noise at 300 MHz (the spine bench's 64-pair tables in the clean-clone CI run on 41e48e9, model on the schematic's figures).

.. list-table:: Warm restart (clean-clone CI run on 41e48e9: block bench, model on the schematic's figures, worst over N = 12 to 18; spine bench, calibration model with sens_cal in Verilator)
   :header-rows: 1

   * - corner
     - cold start to lock (us)
     - warm restart to lock, band accepted (us)
     - warm restart to lock, band refused (us)
     - new N to the stored pair at 4.0 GHz (us)
     - new N to ``cal_done`` at 4.0 GHz (us)
   * - tt
     - 3.43
     - 2.66
     - 3.82
     - 12.4 (after 3.0 GHz), 2.4 (after 4.5 GHz)
     - 736.5
   * - ss
     - 3.69
     - 2.92
     - 4.07
     - 2.4 (after 3.0 GHz), 12.4 (after 4.5 GHz)
     - 529.6
   * - ff
     - 3.43
     - 2.66
     - 3.82
     - 7.4 (after either)
     - 731.5
   * - ss_wire2x
     - 3.69
     - 2.92
     - 4.07
     - 2.4 (after 3.0 GHz), 12.4 (after 4.5 GHz)
     - 529.6

The model restarts each N from the lowest and the highest lock voltage of the other N, precharges to vmid for 1 us, and takes the worst of four divider phases at release, as for the cold start (``lock_time_us``). The stored band is the one that the search picks at that N and corner, and the trial accepted it at every N and corner. The refused case stores the nearest band that the trial refuses, which costs one trial and the search of three. The figures are ``warm_start_us`` and ``warm_refused_us`` of the block bench. The spine bench's ``warm_calibration_us`` is the last column, the worse of a new N at 4.0 GHz after 3.0 GHz and after 4.5 GHz, with sens_cal standing on the pair that calibration settled on at the earlier frequency and the 4.0 GHz pair stored. There the relock is taken as the sequence's fixed 603 cycles (2.41 us), so acquisition is left out. Every case ended done on the stored pair, which is the best of the 64 pairs at 4.0 GHz at every corner, after one round of the walk (about 517 us at ss and 724 us at tt and ff). A calibration from (0, 0) takes 1.7 to 7.7 ms in the logic bench.

Calibration
-----------

Calibration finds the modulator code at which the replica of the core's critical path tolerates the longest path under supply noise. At each code it servoes the replica trim to the edge of first error. For each trim bit from the top it clears the sticky error, counts errors over a window of 4096 reference cycles (16.4 us), and keeps the bit if the window saw none. Windows start only after a plate has crossed. It measures the trim at the codes either side (codes 0 and 1 at code 0, codes 14 and 15 at code 15), and a filter counter moves one step toward the side that tolerates the longer path. When the counter reaches 2, the code moves one unit, with ``slew`` asserted a cycle before the code moves and held for 1,250 cycles (5 us) after it. Calibration ends when the counter turns back toward the code it came from, after two ties in a row, or when the counter reaches 2 pointing past code 0 or code 15, which keeps that end code.

To calibrate:

1. Wait for lock (STATUS bit 0), with no override set.
2. Set MODE bit 1.
3. Wait for STATUS bit 3 (done) or bit 4 (failed). The code is in CODES [9:6] and the trim in CODES [15:10].
4. Clear MODE bit 1 before you run calibration again. This clears both status bits.

A code errs at the shortest path when its window at trim 0 sees an error. Such a code has no edge and loses the vote against any code that has one, so an end code that still errs in this sense is never kept. Calibration fails, and holds the code, when trim 63 never errs at a measured code (the longest path never errs), or when neither code of a round has an edge (the shortest path always errs, or an end code still errs beside a code that errs too). In the controller's logic bench (``make logic``, RTL, plant at typical values), calibration ended at code 5 after 2.55 ms with a behavioural replica whose best code is 5, and at code 0 and code 15, without ``cal_fail``, with best codes of -3, 0, 15 and 18.

The replica's ``tap[3:0]`` is a static input, not driven by ``pll_ctrl``. Set it at integration so that, at code 0, the replica's error edge lies low in the trim range. The trim then has room to follow the edge as the code raises the sensitivity, and calibration servoes the trim and walks the code from there.

In the clean-clone CI run on 5d1e62b (bench spine, the calibration model with sens_cal built by Verilator, on transistor figures of the spine, replica and ring at each corner, with the setup decks clocked from the spine), calibration from code 0 settled within one code of the best code of a 16-code sweep at every corner and at 3.0, 4.0 and 4.5 GHz, and ``cal_fail`` rose in all six cases that must raise it at every corner:

.. list-table:: Calibration on the replica, clean-clone CI run on 5d1e62b (model with sens_cal on schematic figures)
   :header-rows: 1

   * - corner
     - tap at 3.0, 4.0, 4.5 GHz
     - best / calibrated code at 3.0, 4.0, 4.5 GHz
     - code error
     - fmax gain at 4.0 GHz
     - cal_fail cases missed, formed past the taps
   * - tt
     - 9, 5, 3
     - 4/4, 5/5, 6/6
     - 0
     - 4.34%
     - 0, 0
   * - ss
     - 5, 1, 0
     - 7/7, 8/8, 9/10
     - 1
     - 5.77%
     - 0, 2
   * - ff
     - 13, 8, 6
     - 4/4, 5/5, 6/6
     - 0
     - 3.66%
     - 0, 0
   * - ss_wire2x
     - 5, 1, 0
     - 7/7, 8/8, 9/10
     - 1
     - 5.76%
     - 0, 2

The gain is the replica's fmax at the calibrated code over its fmax at code 0 with 5% of supply noise at 150 MHz (model). It stays below the specification's stretch of 10%, because the NAND2 path slows by only 1.0 to 1.35% per 1% of supply, which bounds what following the supply can win at about 5% of noise times that. The taps above are the model's choice, the largest at which trim 0 passes at code 0. At each frequency the model also runs sens_cal on a tap at which trim 0 always errs, and on one at which trim 63 never errs, and ``cal_fail`` must rise in both. Where no tap forms a case, the model forms it on the replica's path shortened below tap 0 or lengthened past tap 15, two stages a tap and at most six taps, with its delay extrapolated from the taps measured. A case that even this cannot form counts as missed in the cal_fail row. At ss and ss_wire2x even tap 0 with trim 63 errs at 4.0 and 4.5 GHz, so the never-errs case is formed there on a path of 10 and 8 stages (one and two taps below tap 0).

The figures differ from the CI run on 39ed06c because the setup time of flops clocked from the spine changes less with the supply. The calibration model on the figures of that run's tt, ss and ff corners, with the setup times of the kit buffer's clock, gives its codes and gains (4.40%, 5.37% and 3.38%).

The spine's delay is 63.6, 86.4 and 52.4 ps at tt, ss and ff, changing by 0.8 to 1.1% per 1% of supply. The replica's path runs from 113.4 ps (tap 0, trim 0) to 425.9 ps (tap 15, trim 63) at tt, its trim steps by at most 0.95 ps and spans 2.35 to 2.88 tap steps, and its flops take 22.5 ps from clock to q at tt (clean-clone CI run on 5d1e62b, schematic). Clock-to-q is timed on the replica's own flops behind the spine. The setup search clocks its flop copies from the spine's output too, as the replica's flops are clocked, and gives 9.70 ps at tt, 12.89 ps at ss and 7.60 ps at ff (same run). Clocked from the kit's BUFx4, as the search was before, the setup time was 0.89 to 1.69 ps longer at 0.95, 1.00 and 1.05 of the supply at tt, ss and ff (``python3 benches/pllbench/replica.py setup_clock CORNER`` on e54aeef for tt and ss and on b893307 for ff, schematic). The sticky error was checked once by hand at tt, ss and ff (``make replica-error`` on the cells of 39ed06c, schematic): at tap 15 it stays low through 600 ps cycles, is set by 300 ps cycles that the path misses, holds through later 600 ps cycles, and is reset by ``clear``.

The spine bench (``make spine CORNER=...``) measures on transistors, at 0.95, 1.00 and 1.05 of the corner's supply, the spine's delay, the flops' clock-to-q and setup with the flops clocked from the spine, and the replica's path at taps 0, 7 and 15 and trims 0, 32 and 63. The trim's largest step is taken over its first step and its five carry steps, because the other steps of a binary trim repeat the first. The bench also measures the ring's period sensitivity S at 150 MHz, in magnitude and phase, at codes 0 and 15 at the lock points of 3.0, 4.0 and 4.5 GHz, with vco_bias, ring, filter, merged modulator and a held pump on transistors. Codes between are interpolated as complex values, because the coupling is linear in k at constant total capacitance. Code 7 at 4.0 GHz with its fifteen units apart (``make midcode`` at tt on 1a7a288, by hand, schematic) gave 1.3656 %/% at +18.40 degrees against 1.3673 %/% at +18.38 degrees interpolated.

.. list-table:: Spine and replica by corner, clean-clone CI run on 5d1e62b (schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_wire2x
   * - spine delay at the corner's supply (ps)
     - 63.6
     - 86.4
     - 52.4
     - 86.4
   * - clock-to-q and setup, clocked from the spine (ps)
     - 22.5, 9.7
     - 31.6, 12.9
     - 17.4, 7.6
     - 31.6, 12.9
   * - path at tap 0 and trim 0, and at tap 15 and trim 63 (ps)
     - 113.4, 425.9
     - 148.4, 552.9
     - 88.6, 358.8
     - 148.4, 552.9
   * - largest trim step, trim span, tap step (ps)
     - 0.82, 42.5, 18.1
     - 0.95, 55.5, 23.4
     - 0.78, 43.8, 15.2
     - 0.95, 55.5, 23.4
   * - S at code 15 and 4.0 GHz (%/%, phase at the ring edge)
     - 2.91, +15.4 deg
     - 2.43, +11.3 deg
     - 3.01, +21.7 deg
     - 2.42, +11.3 deg

The calibration model runs on these figures at the bench's corner, with the supply at VDD (1 + 0.05 sin 2 pi 150 MHz t). The ring makes edge n at t_n with the period T0 (1 - 0.05 m sin(w t_n + phi)), where m and phi are the magnitude and phase of S(k), the loop holding the mean frequency. Each edge reaches the flops a spine delay later, taken at the supply halfway down the spine. A cycle fails when clock-to-q, the path and setup at the supply of its launch exceed the period at the flops, and fmax of a code is the highest frequency at which no cycle fails over eight noise periods. At each of 3.0, 4.0 and 4.5 GHz the core path is the replica's path at tap 7 and trim 32, scaled so that its fmax at code 0 is that frequency, and the best code is the one of highest fmax for it. sens_cal, built by Verilator, then runs from code 0 on the replica's sticky error through a two-flop synchroniser. A window errs when any cycle of one 20 ns repeat of the reference and the noise (5 reference cycles, 3 noise periods) errs at the window's code, tap and trim, and a cycle in which a plate crosses errs when either code errs. In the run on 5d1e62b the calibrated codes come within 0.30% of the best code's gain.

The replica reaches the edge of error at both ends of the output range. Its shortest path with clock-to-q and setup is 194.0 ps at ss (210.7 ps at 0.95 of the supply), inside the 222 ps of 4.5 GHz under the noise, and its longest is 384.9 ps at ff, beyond the 333 ps of 3.0 GHz (hand runs of the replica bench on 19623b0, whose spine and replica are unchanged since, schematic).

Phase calibration
~~~~~~~~~~~~~~~~~

Each modulator unit takes the supply of its pull-ups through a local low-pass, so that the supply it couples onto vctrl can be made to lag. Rphase0 (90 ohm) and Rphase1 (180 ohm) lie in series from the supply to the unit's local node, which Cf (4 pF) holds to ground, and each is bypassed by a pmos of 3200 fins while its bit of ``phase[1:0]`` is low. Phase code p therefore places 90 p ohm before the node (times the corner's resistor scale). The second cut halved both resistors and doubled Cf, Cu and the bypasses together with the loop filter's impedance level, which keeps every time constant of the local filter. The calibration model reads the filter from the netlist, and at tt its local node lags the supply at 150 MHz by 18.8, 33.9 and 45.0 degrees at phase codes 1 to 3 (spine bench log of the clean-clone CI run on 5d1e62b, model). At phase code 0 the lead of S at code 15 is 15.4 degrees at tt and 11.3 degrees at ss (table below), against 16.0 and 12.2 degrees on the first cut's filter (180 and 360 ohm, 2 pF, bypasses of 1600 fins), whose bypasses had lowered it by 1.1 and 1.8 degrees from its value without the filter (design failure note "Phase filter: bypass switches moved calibration at tt"). The phase code moves no plate, and the controller changes it only while no plate crosses.

To calibrate the pair of modulator code and phase code, set MODE bit 2 together with bit 1. The modulator code first settles at phase code 0 as described above. The walk then goes on from that pair in rounds, and in each round it compares the pair at the centre with both neighbours along the modulator code, then along the phase code, then along the diagonal where both codes rise or fall together. The centre moves only to a neighbour that tolerates a strictly longer path, and a neighbour beyond an end code is passed over, so an end code is kept as done. Calibration ends done after a round that keeps the centre on every axis. After 12 rounds that moved the centre it ends done with STATUS bit 9 set. It fails as before when the centre has no edge, which happens only at an end modulator code that still errs at trim 0. The phase code is in STATUS [11:10].

The spine bench measures S at code 15 and phase code 3 at 4.0 GHz on transistors at every corner, and the calibration model computes S(k, p) at every other pair from the measured S at phase code 0 and the local filter read from the netlist.

.. list-table:: Lag of S at code 15 against phase code 0, at 150 MHz and 4.0 GHz (``.venv/bin/python3 benches/pllbench/spine.py CORNER --phase-sweep`` by hand on b1277b2, schematic)
   :header-rows: 1

   * - corner
     - lead of S at phase code 0 (degrees)
     - lag at phase code 1 (degrees)
     - lag at phase code 2 (degrees)
     - lag at phase code 3 (degrees)
   * - tt
     - +15.4
     - 17.9
     - 32.4
     - 39.7
   * - ss
     - +11.3
     - 24.0
     - 39.8
     - 48.1
   * - ff
     - +21.7
     - 12.5
     - 24.7
     - 31.2
   * - ss_wire2x
     - +11.3
     - 24.0
     - 39.8
     - 48.1

The lag at phase code 3 is the row phase_range (at least 25 degrees). The spine bench of the clean-clone CI run on 5d1e62b gives the same 39.7, 48.1, 31.2 and 48.1 degrees at tt, ss, ff and ss_wire2x (schematic), against 40.1, 48.5, 31.5 and 48.4 degrees on the first cut's filter in the run on 582b19e. Each lag at phase codes 1 and 2 lies within 0.4 degrees of the first cut's. It is smallest at ff, where the passives are 20% low and the lead to be removed is largest, so the filter was sized there.

.. list-table:: Phase calibration, clean-clone CI run on 5d1e62b (model with sens_cal in Verilator, on schematic figures)
   :header-rows: 1

   * - corner
     - phase_code_error
     - fmax gain at 4.0 GHz, code alone
     - fmax gain at 4.0 GHz, calibrated pair
     - tracking_share
   * - tt
     - 0
     - 4.34%
     - 5.26%
     - 85.7%
   * - ss
     - 1
     - 5.77%
     - 5.77%
     - 87.8%
   * - ff
     - 1
     - 3.66%
     - 5.38%
     - 96.2%
   * - ss_wire2x
     - 1
     - 5.76%
     - 5.76%
     - 87.7%

phase_code_error is the distance of the calibrated pair from the best of the 64 pairs, taken as the larger of the two codes' distances and the worst of 3.0, 4.0 and 4.5 GHz, and it must be at most 1. A walk that fails or ends on its bound counts as 16. The gains are over the pair (0, 0) with 5% of supply noise at 150 MHz. The code alone is the row fmax_gain of the same run, calibrated with MODE bit 2 clear. tracking_share is the pair's gain over that of a clock whose period follows the core path exactly. Its stretch limit of 90% is met only at ff, and it remains an open item.

.. figure:: plots/phase_pairs_tt.png

   fmax gain over the pair (0, 0) of every pair of modulator code and phase code at 4.0 GHz at tt, with the best pair and the calibrated one. Drawn by ``make phase-pairs-plot`` (``benches/plot_phase_pairs.py``) from the spine bench's log of the clean-clone CI run on 5d1e62b, model on schematic figures.

Tuning
------

The ring has eight capacitor bands. The pump's compliance window is the range of vctrl over which its up and dn currents stay within 5% of each other and within 10% of their value at 0.35 V, and it bounds the usable range of vctrl. Together the bands cover 3.0 to 4.5 GHz inside the window at each corner of sign-off, and adjacent bands overlap by far more than the specification's 10%. In the second cut each band bit with its wire load is four times the first cut's (1.2, 2.4 and 4.8 fF), as the stage's devices are.

.. list-table:: Tuning (``make tuning-plot``, by hand on 7b17fd0 at tt and on c8c737f at ss_wire2x, the same circuit as 5d1e62b, schematic)
   :header-rows: 1

   * - corner
     - pump window (V)
     - band 0 at the window's bottom (GHz)
     - band 7 at the window's top (GHz)
     - vctrl at 3.0 GHz, band 7 to band 0 (V)
     - vctrl at 4.5 GHz, band 7 to band 0 (V)
   * - tt
     - 0.145 to 0.620
     - 1.93
     - 8.69
     - 0.266 to 0.294
     - 0.357 to 0.385
   * - ss_wire2x
     - 0.155 to 0.580
     - 1.56
     - 6.86
     - 0.301 to 0.331
     - 0.399 to 0.440

The vctrl columns are read from the plotted curves by linear interpolation between their points. Each curve takes 12 or 13 points, at most 50 mV apart over the window and 30 mV beyond each end, and each corner costs about 15 minutes of ngspice CPU (864 s at tt, 822 s at ss_wire2x).

.. figure:: plots/tuning_tt.png

   Ring frequency against vctrl by band at tt, with the pump's compliance window shaded. Generated by ``make tuning-plot CORNER=tt`` (``benches/plot_tuning.py``) by hand on 7b17fd0, schematic.

.. figure:: plots/tuning_ss_wire2x.png

   The same at ss_wire2x. Generated by ``make tuning-plot CORNER=ss_wire2x`` by hand on c8c737f, whose circuit is that of 5d1e62b, schematic.

The rows bandwidth_low, bandwidth_high and phase_margin take every band that can lock each N from 12 to 18 inside the pump's window, with K from the ring bench's five-point tuning curve at each lock point, so they hold whichever of those bands the search picks. vco_bias's diodes run at a low current density, so its input stays saturated to near the top of the window, and the ring's inverters carry most of each stage's load, so every band reaches 4.5 GHz below 0.45 V at ss_wire2x, where K is still near 3 /V. On the bands that band search picks, the phase margin is at least 60.4 degrees at every corner.

.. list-table:: Ring gain, loop bandwidth on the searched bands and the divider's limit, clean-clone CI run on 5d1e62b (block bench, schematic, and model on its figures)
   :header-rows: 1

   * - corner
     - K at the 3.0, 4.0 and 4.5 GHz lock points (/V)
     - bandwidth on the bands that band search picks (MHz)
     - highest input at which every ratio divides (GHz)
   * - tt
     - 4.03 to 4.71
     - 10.6 to 12.0
     - 20
   * - ss
     - 3.43 to 4.45
     - 7.5 to 10.7
     - 16
   * - ff
     - 3.77 to 4.52
     - 7.3 to 12.1
     - 25
   * - ss_wire2x
     - 3.43 to 4.45
     - 7.5 to 10.7
     - 16

The ring's own supply sensitivity S0, from a 1% DC step, is -0.10 to +0.33 %/% at those lock points, slightly negative at every lock point at ss and ss_wire2x. The sensitivity budget allows S0 from -0.2 %/% and K from 3.3 /V, which gives at worst 1.87 %/% at code 15, so both sensitivity rows hold with these figures. The divider bench raises the input frequency in steps of about 25% until a ratio fails to divide, and divider_headroom is how far the highest frequency at which every ratio divides lies above the ring's highest frequency.

Lock
----

The closed loop settles from a phase error of more than 200 ps to a mean error below 25 ps in its last 20 reference cycles at every corner. The settling run keeps the reference receiver, PFD, guard, bias, pump, filter and modulator on transistors, with vco_bias, ring and divider replaced by a stand-in fitted at the same corner. A second run of ten reference cycles with every block on transistors, started at the lock voltage, shows the right count and a correction of the right sign.

These are the two runs that the specification allows in place of a whole closed loop on transistors, which for the PLL's 1,000 or so devices and the 300 ns of settling would take well over an hour a corner. The loop bench (``make loop CORNER=...``) makes both at every corner, and both must pass.

* The settling run drives the reference receiver from a kit inverter with 20 ps edges. The bias, pump, filter, guard and modulator start from their own operating point at the lock voltage, the divider's reset is released at 5 ns, and the reference leads the first fb edge by about 230 ps. The run lasts 72 reference cycles. Its time step is held short around each reference and fb edge by a pacing burst of 8 ps (6 ps at ff) on a node connected to nothing in the PLL, and may grow to 20 ps between. The model error is the largest difference between the settling run and the phase-domain model, as a share of the start error.
* The ten cycles run the analog top level ``pll`` from the lock voltage with fb lagging by about 60 ps, and must show 16 vco cycles in every fb period and vctrl moving the way that cuts the error. Every control input comes through its own port buffer on a bench supply, and the reference through a kit inverter on the same supply, so the supply current is that of ``pll`` alone. The divider's reset is released at 2 ns. The deck holds vctrl at its preset through 1 ohm for the first nanosecond, a bench element that takes the kick of the first time step under uic. A run that ngspice stops is repeated with its own sparse solver in place of KLU, and at ff the ten cycles start on the sparse solver.

Every modulator unit holds code 0 in both runs, so the decks use a merged modulator, one unit with fifteen times the fins of every device and fifteen times every capacitor, generated from the cell netlist by ``benches/pllbench/tied.py``. It is the same circuit as fifteen units on one code net at about a third of their CPU. The ten cycles and the power run use ``pll_tied``, the same top level with the merged unit, whose code net is driven by one port buffer of fifteen times the fins.

.. list-table:: Loop bench, clean-clone CI run on 5d1e62b (schematic, and the model error against the phase-domain model)
   :header-rows: 1

   * - corner
     - stand-in: band, lock voltage, K
     - settling run: start, settled (ps)
     - model error (%)
     - ten cycles: count errors
     - ten cycles: start, end (ps)
     - ten cycles: vctrl step (mV)
   * - tt
     - 2, 0.3498 V, 4.44 /V
     - 235.9, 13.4
     - 2.4
     - 0
     - +85.0, +1.1
     - +0.173
   * - ss
     - 7, 0.3670 V, 3.96 /V
     - 232.3, 16.1
     - 2.0
     - 0
     - +82.9, +6.7
     - +0.217
   * - ff
     - 0, 0.3253 V, 4.55 /V
     - 238.2, 9.0
     - 2.7
     - 0
     - +86.0, +2.4
     - +0.221
   * - ss_wire2x
     - 7, 0.3674 V, 3.95 /V
     - 232.3, 16.1
     - 2.0
     - 0
     - +85.7, +7.1
     - +0.226

The phase-domain model in ``nowdroop/`` gives the rows bandwidth, phase margin, jitter, holdover and cold start. It reads R, C1, C2, the modulator's unit capacitor and unit count, and the precharge divider from the cell netlist that signoff hands the bench, at the corner's res_scale and cap_scale, so it always runs on the loop that was simulated. A value that is not a number or ``{number*scale}`` of its own kind, or a missing device, stops the bench. The model is built from the loop's transfer functions (PFD and pump, filter impedance, oscillator, divider and the PFD's half-period sampling delay) in python-control, a cycle-by-cycle sampled loop with the guard's hold, returned charge and stand-down, and the noise of each source through its own transfer function (see Noise). The block bench runs it on the figures it has just measured at the corner, with the sequencer's timing read from the controller's constants package.

The block bench also prints the model's own cases. In the clean-clone CI run on 5d1e62b one modulator unit crossing in lock moves the period by 0.084% at tt, and a 5% supply step at code 15 holds the pump for no longer than 0.07 reference periods and slips no cycle. With the guard's stand-down, the step from 0.665 to 0.735 V at code 15 slips no cycle at any corner. Without it the model slips 2 cycles at ss and ss_wire2x, where the first cut (582b19e) slipped none, so the stand-down is what keeps the second cut in lock through that step.

.. figure:: plots/lock_transient_tt.png

   Settling run at tt, drawn by ``make loop-plot`` from the loop bench by hand on f569678, schematic.

.. figure:: plots/lock_transient_ss.png

   Settling run at ss, by hand on 84980e8, schematic.

.. figure:: plots/lock_transient_ff.png

   Settling run at ff, by hand on 84980e8, schematic.

.. figure:: plots/lock_transient_ss_wire2x.png

   Settling run at ss_wire2x, by hand on 88809fa, schematic.

These commits predate the guard's long-device delay cell, which moved no figure of the settling runs in the clean-clone CI run on e0aa821. They also predate the second cut of jitter and power. In the clean-clone CI run on 5d1e62b the settling runs start from 232.3 to 238.2 ps and settle to 13.4, 16.1, 9.0 and 16.1 ps at tt, ss, ff and ss_wire2x (loop bench logs, schematic). At tt and ff ngspice stopped the settling run at its first pace and the bench repeated it at a finer one, so signoff recorded no lock row from that run.

Reference spur and static phase offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In steady lock the block bench's spur deck places fb at the offset behind ref where the pump's net charge a cycle is within 0.012 fC, and that offset is the static phase offset. The reference spur is the control node's 250 MHz ripple through the ring's K, an estimate. ``make spur-mismatch`` (``benches/spur_mismatch.py``) runs the same deck at tt and ss with no offsets and with each of the glitch bench's three seeds, which give every device of the PFD, guard, bias, pump, filter, merged modulator and vco_bias its own threshold offset of 15 mV sigma. The merged modulator takes one draw a device for its fifteen units, so the units carry the same offsets. The lock point and K at 4.0 GHz come from the ring's lock fit with no offsets (band 2, 0.350 V and 4.44 /V at tt, band 7, 0.367 V and 3.96 /V at ss).

.. list-table:: Reference spur and static phase offset at 4.0 GHz over mismatch (``make spur-mismatch`` by hand on f7d6e2f, schematic, the spur through K)
   :header-rows: 1

   * - corner
     - seed
     - reference spur (dBc)
     - static phase offset, fb behind ref (ps)
   * - tt
     - none
     - -95.2
     - +0.43
   * - tt
     - 1, 2, 3
     - -98.6, -89.7, -81.5
     - +9.29, +8.38, -28.10
   * - ss
     - none
     - -93.0
     - +0.75
   * - ss
     - 1, 2, 3
     - -105.9, -111.0, -81.0
     - +11.23, +11.51, -29.15

The worst spur is -81.0 dBc and the worst static phase offset is 29.2 ps with fb ahead of ref, both at ss with seed 3. The spur stays 46 dB inside the stretch row reference_spur (at most -35 dBc), and the specification sets no limit on the static phase offset. At seed 3 the offsets unbalance the pump, 79.9 uA up against 60.2 uA down at tt where both are 75.8 uA with no offsets, which sets the offset. At seed 2 the bias's own offsets raise both currents to about 124 uA, which the loop's bandwidth follows (design review case M1, on the open items). These operating points are from op runs by hand at tt on 94ec2b8, before the pump's pass switches went to 4 fins, which carry no current. With no offsets the deck comes within 0.3 dB of the block bench's spur at tt (-95.50 dBc in ``make blocks CORNER=tt`` on f7d6e2f). The run takes 891 s of ngspice CPU, with at most eight ngspice runs at once.

Noise
-----

Random jitter and phase noise are estimates. ngspice has no periodic noise analysis, so the phase-domain model combines the ring's impulse sensitivity, the device noise from .noise at the ring's bias points, the input noise of vco_bias, the output noise of the pump and the filter resistor's thermal noise, each through its own transfer function. The block bench prints the jitter of each source from 10 kHz to 100 MHz at the 4.0 GHz lock point (jitter_ring_ps, jitter_vco_bias_ps, jitter_pump_ps and jitter_resistor_ps) and their sum in quadrature (jitter_rms_ps, the row jitter).

The second cut of jitter and power (see Power) aims at a jitter of at most 2.5 ps at every corner, a figure of merit of -230 dB or better at tt, and no more power at tt than the first cut's 4.14 mW. The table sets the first cut, the clean-clone CI run on 582b19e, beside the second, the clean-clone CI run on 5d1e62b. Every jitter figure is a model estimate on schematic figures, and every power figure is from the schematic.

.. list-table:: Jitter by source at 4.0 GHz, 10 kHz to 100 MHz (model estimate), power and figure of merit, clean-clone CI runs on 582b19e and 5d1e62b
   :header-rows: 1

   * - corner
     - cut
     - ring (ps)
     - vco_bias (ps)
     - pump (ps)
     - filter resistor (ps)
     - total (ps)
     - power (mW)
     - figure of merit (dB)
   * - tt
     - first (582b19e)
     - 1.715
     - 0.594
     - 0.621
     - 1.438
     - 2.398
     - 4.14 (pll)
     - -226.2
   * - tt
     - second (5d1e62b)
     - 0.871
     - 0.841
     - 0.554
     - 1.020
     - 1.677
     - 3.31 (pll)
     - -230.3
   * - ss
     - first (582b19e)
     - 2.333
     - 0.776
     - 0.729
     - 1.727
     - 3.092
     - 3.36 (sum)
     - -224.9
   * - ss
     - second (5d1e62b)
     - 1.148
     - 1.101
     - 0.645
     - 1.227
     - 2.110
     - 2.57 (sum)
     - -229.4
   * - ff
     - first (582b19e)
     - 1.454
     - 0.478
     - 0.527
     - 1.232
     - 2.034
     - 4.48 (sum)
     - -227.3
   * - ff
     - second (5d1e62b)
     - 0.720
     - 0.677
     - 0.467
     - 0.872
     - 1.399
     - 3.80 (sum)
     - -231.3
   * - ss_wire2x
     - first (582b19e)
     - 2.318
     - 0.775
     - 0.727
     - 1.721
     - 3.076
     - 3.40 (sum)
     - -224.9
   * - ss_wire2x
     - second (5d1e62b)
     - 1.164
     - 1.100
     - 0.645
     - 1.226
     - 2.118
     - 2.58 (sum)
     - -229.4

The figure of merit is 10 log((jitter / 1 s)^2 (power / 1 mW)). At tt the power is power_mw, the whole ``pll`` on transistors in lock. At the other corners the block bench does not run ``pll`` in lock, so the figure takes power_sum_mw, the sum of the block supplies. The block bench of the second cut prints fom_db at every corner and says in its log which power it used. The first cut's bench did not print it, so its figures above are computed in the same way from that run's jitter_rms_ps and power.

The second cut meets all three aims. Its largest jitter is 2.12 ps (at ss_wire2x), its figure of merit at tt is -230.3 dB, and it draws 3.31 mW at tt. At tt the ring's part fell from 1.715 to 0.871 ps, because each stage carries four times the current into four times the load, and the filter resistor's part fell from 1.438 to 1.020 ps with half the resistance. The pump's part moved from 0.621 to 0.554 ps, and vco_bias's rose from 0.594 to 0.841 ps.

The pump's part in the table fell less than an even scaling of its current would give, because the pass switches that connect the four-unit legs to their bias kept 2 fins while the legs doubled. Their thermal noise voltage reaches the leg's gate whole, so twice the gm gave four times their noise power. The pass switches now have 4 fins, twice the first cut's. With up and dn on at tt and 1 MHz the pump gives 20.15 pA/rtHz, of which the code switches give 13.93 and the replica unit 13.28 (in quadrature), against 14.25, 9.85 and 9.39 in the first cut, exactly twice the power in every group. The white noise averaged over the reference period is 5.57e-24 A^2/Hz, 2.12 times the first cut's, the rest being the reset pulse of 56.5 ps against 53.3 ps. With 2-fin switches it was 8.31e-24 A^2/Hz, the figure of the CI run on 5d1e62b in the table. These figures are from ``make pump-noise`` at tt on f7d6e2f (per-device ``.noise`` contributions at each cut's 4.0 GHz lock point, the first cut's netlist from 582b19e, schematic). In the clean-clone CI run on 41e48e9, with the 4-fin switches, the pump's part of the jitter at tt is 0.453 ps against 0.554 ps, the jitter 1.647, 2.078, 1.373 and 2.087 ps at tt, ss, ff and ss_wire2x, and the figure of merit at tt -230.5 dB (block bench, model estimate on schematic figures).

vco_bias's share grew because it runs at half its current. At the 4.0 GHz lock point its input noise is white at 4.06e-18 V^2/Hz (2.01 nV/rtHz) with a flicker corner of 426 kHz at tt, and its input gm is 11.5 mS. At ff the white level is 2.91e-18 V^2/Hz with a corner of 245 kHz and a gm of 14.0 mS (block bench of the clean-clone CI run on 5d1e62b, schematic). Over the corners its input noise is 1.90 to 3.15 nV/rtHz at 1 MHz and 1.73 to 2.67 nV/rtHz at 10 MHz, against the budget of 4.1 nV/rtHz at half the current. The model on the block bench's schematic figures, by hand on 064f28f, gives vco_bias's part of the jitter as 0.841 ps at tt with its flicker noise and 0.807 ps from the white part alone, so flicker adds 8% of its power, and 0.677 and 0.664 ps at ff (4%). The loop's bandwidth of 8 to 12 MHz high-passes this noise, so flicker, with its corner near 0.4 MHz, adds little. A longer input device at half the current would have less gm and more of the white noise that dominates, so the input device kept its length and was halved in width (144 fins).

vco_bias's own bandwidth, from vctrl to the ring's bias, is 6.2 to 8.3 GHz over the corners in the same run (vco_bias_bandwidth_ghz, schematic), against 15.9 to 20.9 GHz in the first cut. This is still far above the loop's bandwidth. The calibration model's coupled part of the supply sensitivity follows this pole at 100 and 300 MHz, from the spine bench's own ac run of vco_bias at 4.0 GHz.

.. figure:: plots/phase_noise_tt.png

   Phase noise by source at tt and 4.0 GHz, from the block bench of the clean-clone CI run on 5d1e62b (model estimate on schematic figures).

.. figure:: plots/phase_noise_ss_wire2x.png

   Phase noise by source at ss_wire2x, the corner of the largest jitter (2.118 ps), from the same run (model estimate on schematic figures).

The phase resistors add thermal noise. It reaches vctrl through each unit's capacitor, where the loop takes it as it takes the pump's noise current, and the jitter it causes adds in quadrature to the jitter row. The spine bench estimates it in the model at the 4.0 GHz lock point, from 10 kHz to 100 MHz. The estimate grows with both codes, so it is largest at code 15 and phase code 3. At ss and ss_wire2x the calibrated pair has phase code 0, where both resistors are bypassed.

.. list-table:: Jitter of the phase resistors' noise (spine bench in the clean-clone CI run on 5d1e62b, model estimate on schematic lock figures)
   :header-rows: 1

   * - corner
     - calibrated pair (phase code, code)
     - at the calibrated pair (ps)
     - at code 15 and phase code 3 (ps)
   * - tt
     - 1, 6
     - 0.030
     - 0.080
   * - ss
     - 0, 8
     - 0
     - 0.107
   * - ff
     - 2, 6
     - 0.028
     - 0.054
   * - ss_wire2x
     - 0, 8
     - 0
     - 0.107

Power
-----

The analog top level ``pll`` draws 3.31 mW at tt in lock at 4.0 GHz with every block on transistors, its control inputs driven by port buffers on a supply of their own and the spine excluded (clean-clone CI run on 5d1e62b, schematic). The specification allows 20 mW, and the first cut drew 4.14 mW (clean-clone CI run on 582b19e).

The second cut moved current from vco_bias into the ring and lowered the impedance level of the loop filter:

* Every stage device and band load of the ring is four times the first cut's (inverters of 600 and 480 fins, heads of 900 and feet of 448 fins, fixed-share devices of 28 fins, Rhead and Rfoot of 1.15 kohm, band switches of 8, 8 and 16 fins, and band capacitors of 1.05, 2.25 and 4.65 fF, so that with its 0.15 fF of wire each bit is 1.2, 2.4 and 4.8 fF). The output buffer and the wire loads are unchanged.
* vco_bias runs at half its current at the same current densities (input of 144 fins, diodes of 1536, 1536 and 576 fins).
* The filter, pump and modulator are at half their impedance level. R is 500 ohm, C1 280 pF and C2 0.4 pF, and the precharge divider is 300 + 300 ohm with a Cmid of 4 pF. The pump unit is 15 uA and the bias 15 uA (Rset 11.35 kohm), with every leg, switch and driver of both doubled. The modulator's Cu is 0.72 pF with Cf of 4 pF and phase resistors of 90 and 180 ohm, and its bypasses, drivers and enables are doubled, as are the PFD's output stage, the guard's ret NOR and the hold gate of ``pll``.

The block bench measures each block's supply power on its own at every corner. The table sets both cuts side by side (mW, schematic).

.. list-table:: Supply power by block at 4.0 GHz, clean-clone CI runs on 582b19e (first cut) and 5d1e62b (second cut), schematic
   :header-rows: 1

   * - corner
     - cut
     - ring
     - vco_bias
     - pump and bias
     - pfd
     - divider
     - clock switch
     - sum of the blocks
     - pll in lock
   * - tt
     - first (582b19e)
     - 0.310
     - 3.762
     - 0.111
     - 0.002
     - 0.011
     - 0.008
     - 4.20
     - 4.14
   * - tt
     - second (5d1e62b)
     - 1.215
     - 1.846
     - 0.222
     - 0.002
     - 0.011
     - 0.008
     - 3.30
     - 3.31
   * - ss
     - first (582b19e)
     - 0.234
     - 3.021
     - 0.084
     - 0.002
     - 0.009
     - 0.007
     - 3.36
     - 
   * - ss
     - second (5d1e62b)
     - 0.910
     - 1.476
     - 0.167
     - 0.002
     - 0.009
     - 0.007
     - 2.57
     - 
   * - ff
     - first (582b19e)
     - 0.403
     - 3.902
     - 0.154
     - 0.003
     - 0.013
     - 0.009
     - 4.48
     - 
   * - ff
     - second (5d1e62b)
     - 1.574
     - 1.896
     - 0.309
     - 0.003
     - 0.013
     - 0.009
     - 3.80
     - 
   * - ss_wire2x
     - first (582b19e)
     - 0.236
     - 3.063
     - 0.084
     - 0.002
     - 0.009
     - 0.007
     - 3.40
     - 
   * - ss_wire2x
     - second (5d1e62b)
     - 0.912
     - 1.480
     - 0.167
     - 0.002
     - 0.009
     - 0.007
     - 2.58
     - 

The pump and bias column is the pump's supply with its bias. The sum of the blocks is power_sum_mw, and the whole ``pll`` in lock is run at tt only.

.. figure:: plots/power_by_block.png

   Supply power by block at 4.0 GHz at tt, with their sum and the whole PLL in lock. Generated by ``make datasheet-rows`` (``benches/datasheet_rows.py``) from the block bench's figures of the clean-clone CI run on 41e48e9, schematic.

The ring and vco_bias draw far more when vctrl is high, and nothing in the analog loop keeps vctrl below the supply. ``make power-sweep`` sweeps vctrl from 0 V to the supply at ff on the fastest band (7) and the slowest (0), and prints the largest supply power of ring and vco_bias together. In the run by hand on 7b17fd0 (schematic, 15 points a band, 253 s of ngspice CPU) the largest is 13.58 mW, with vctrl at the supply (0.735 V) on band 7 at 10.70 GHz, of which vco_bias draws 9.89 mW and the ring 3.69 mW. Band 0 gives the same 13.58 mW at 9.86 GHz, because vco_bias's current does not depend on the band. Plan the supply for about 14 mW of ring and vco_bias at ff, beside the other blocks. The first cut drew 20.71 mW there, 19.77 mW of it in vco_bias (by hand on de3aa1b). Note that the specification's power limit of 20 mW applies at tt and 4.0 GHz in lock only.

.. list-table:: Ring and vco_bias at ff, band 7 (``make power-sweep``, by hand on 7b17fd0, schematic)
   :header-rows: 1

   * - vctrl (V)
     - frequency (GHz)
     - ring (mW)
     - vco_bias (mW)
     - sum (mW)
   * - 0
     - 2.49
     - 0.92
     - 0.00
     - 0.92
   * - 0.315
     - 4.19
     - 1.50
     - 1.64
     - 3.14
   * - 0.420
     - 6.41
     - 2.26
     - 4.06
     - 6.33
   * - 0.525
     - 8.45
     - 2.94
     - 6.60
     - 9.54
   * - 0.630
     - 9.87
     - 3.42
     - 8.60
     - 12.02
   * - 0.735
     - 10.70
     - 3.69
     - 9.89
     - 13.58

The ring is starved lightly, so it keeps running with vctrl at 0 V, at 2.26 GHz on band 0 and 2.49 GHz on band 7, where it draws 0.92 mW.

Area
----

No analog block is drawn yet, so every analog figure in this section is an estimate from the schematic netlists. ``make area`` (``benches/area.py``) reads the subcircuits in ``spice/``, counts each transistor by its fins and gates as the instance line writes them, with subcircuit parameters such as ``fins`` and ``units`` evaluated, and prices each capacitor at a density of its kind. The figures below are from ``make area`` on f7d6e2f, with the kit figures that ``make moscap`` wrote on b361d1c (``sizing/moscap.toml``, ngspice at tt).

.. list-table:: Area by block, ``make area`` on f7d6e2f (estimate from the schematic netlists)
   :header-rows: 1

   * - block
     - devices (um2)
     - capacitors (pF)
     - capacitors (um2)
     - total (um2)
   * - bias
     - 1.5
     - 0.30
     - 26.1
     - 27.6
   * - pfd
     - 0.4
     - 0
     - 0
     - 0.4
   * - ref_buffer
     - 0.1
     - 0
     - 0
     - 0.1
   * - ref_guard
     - 3.2
     - 0
     - 0
     - 3.2
   * - pump
     - 7.6
     - 4.00
     - 348.0
     - 355.6
   * - filter
     - 0.7
     - 284.40
     - 19354.7
     - 19355.4
   * - modulator
     - 336.5
     - 70.80
     - 3532.7
     - 3869.2
   * - vco_bias
     - 22.1
     - 0
     - 0
     - 22.1
   * - ring
     - 74.3
     - 0.04
     - 3.5
     - 77.7
   * - divider
     - 0.7
     - 0
     - 0
     - 0.7
   * - clock_switch
     - 0.5
     - 0
     - 0
     - 0.5
   * - hold gate of ``pll``
     - 0.1
     - 0
     - 0
     - 0.1
   * - **pll in all**
     - **447.8**
     - **359.54**
     - **23264.9**
     - **23712.7**
   * - spine (at the core)
     - 8.4
     - 0
     - 0
     - 8.4
   * - replica (at the core)
     - 3.7
     - 0
     - 0
     - 3.7

The blocks above ``pll in all`` are the ones that ``pll`` instantiates in ``spice/pll.sp``, with the NOR gate and inverter that hold the pump. The spine and the replica are separate subcircuits placed at the core, which ``pll`` drives through ``out``, so they are not part of its total. The analog top level comes to about 23,700 um2 (0.024 mm2), and its capacitors are 98.1% of it. C1 alone takes 19,055 um2, 80% of ``pll``, and the filter and the modulator together 98%. Most of the modulator's devices are its phase bypasses, two of 3200 fins in each unit (280 um2).

The controller ``pll_ctrl`` is the one block with a layout. The routed block holds 470 um2 of cells on a die 37.0 um square, 1,369 um2 (``make flow`` on b1277b2, layout of the logic). With it the IP comes to about 25,100 um2.

The estimate rests on these figures and rules:

* A fin under one gate takes the fin pitch times the gate pitch, 27 nm by 54 nm (rules FIN.S.1 and GATE.S.1 of the ASAP7 design rule manual), times an overhead of 2.0 for contacts, spacing and wells, which gives 2,916 nm2. The kit library's inverters and buffers of 78 to 216 fins come to 1.76 to 2.19 times their fins and pitches (cell sizes of the platform's LEF), without well taps or guard rings.
* The kit draws a gate 20 nm wide (rule GATE.W.1), so a longer channel is counted as that many gates in series, rounded up: two for 30 and 40 nm, five for 100 nm and eight for 160 nm. ``nf`` and ``m`` multiply as written. No instance uses either today.
* C1, C2, Cmid and Cf are MOS capacitors of the kit's thin-oxide devices, each priced at its lowest capacitance per fin over the voltages it sees: 0.20 to 0.50 V for C1 and C2, the supply of every corner (0.665 to 0.735 V) for Cf, and for Cmid the window of C1. Cmid sits on vmid, which the precharge divider holds at half the supply, but it is tied to the top of C1 whenever the precharge switch closes.
* ``make moscap`` sweeps the gate of every nmos and pmos flavour (10 fins, 20 nm) from -0.8 to 0.8 V at tt, with source, drain and body tied, and takes the capacitance from a 1 MHz ac run at each point. An nmos can serve only with its source and drain on vss, because its body is the substrate. The best device for every MOS capacitor is pmos_slvt with its gate on the lower plate and its source, drain and n-well on the upper plate: 0.0428 fF a fin at 0.20 V (14.7 fF/um2) and 0.0675 fF a fin at 0.665 V (23.1 fF/um2). An orientation that leaves the device off gives only the overlap capacitance, 0.020 to 0.023 fF a fin.
* Cu must keep its value with its plate at either rail, where a MOS capacitor would be off, so it is a metal finger capacitor. So are the ring's band capacitors, whose node swings from rail to rail, and the small capacitors of the bias and the pump (Creference, Ccomp, Cvbp and Cdump, 4.3 pF in all). The finger density is 11.49 fF/um2, the lateral coupling at minimum spacing of M2 to M7 from the extraction rules of the OpenROAD flow's asap7 platform (``rcx_patterns.rules``), each layer between filled layers, over the line pitch of the platform's technology LEF. Fringe and diagonal coupling are left out, and no area is added for the bus bars.
* The wire loads (the ``Cw_`` capacitors of 0.15 fF and the like, and the spine's Ccore of 250 fF, which stands for the core's clock wiring) are not devices and take no area.
* The 49 resistors are ideal in the netlists, because the kit has no resistor device, and they are not in the figures.
* Every area is added to the rest, with no capacitor drawn over devices.

The same sweep gives the gate current, which makes the MOS figures for C1 and C2 an area estimate only. At tt a thin-oxide C1 would leak up to 5.7 uA over 0.20 to 0.50 V and C2 up to 8 nA, against a held pump leakage below 6 nA on the same node. C1 and C2 must therefore be metal capacitors. As metal fingers they take 24,361 and 35 um2, which puts ``pll`` near 29,000 um2 (design review case A1).

The reference paper, A 32nm, 0.9V Supply-Noise Sensitivity Tracking PLL for Improved Clock Data Compensation Featuring a Deep Trench Capacitor Based Loop Filter, reports a 92.1% smaller area from deep trench capacitors in its loop filter's integrating capacitor (abstract, and section Deep Trench Capacitor Based Loop Filter). The same capacitor here, C1, is 80% of the estimate, so a denser capacitor would act on most of the area, but ASAP7 offers none, and these figures are not compared with the area of the paper's chip.

Specification rows
------------------

The table below is generated by ``make datasheet-rows RUN="..."`` (``benches/datasheet_rows.py``) from a finished signoff run in ``build/signoff/pll``. It was last generated from the clean-clone CI run on 41e48e9, which ended SIGNOFF PASS with every binding row met at every corner. The history of earlier runs, the failed ones among them, is in the design failures.

.. include:: datasheet_rows.rst

Routed logic
------------

.. figure:: plots/routed_logic.png

   Routing layers M1 to M7 of the routed controller, drawn by ``flow/plot_layout.py`` from the GDS of the flow bench run by hand on b1277b2 (``make flow``, layout of the logic), the present RTL with the warm restart's table. The block holds 470 um2 of cells at 44% utilisation on a die 37.0 um square, from 435.3 um2 after synthesis.

The routed controller has no LVS, because the flow's ``make lvs`` fails as installed, and no DRC beyond the detailed router's own checks.

Open items
----------

* No analog block has a layout, so every analog figure is from the schematic with estimated wire loads. The corner ss_wire2x doubles the wire loads of the ring and the modulator to show the margin that remains. Each wire load is 0.15 fF, small beside the device capacitance of a ring stage whose inverters have 1,080 fins, so doubling them moves little. In the clean-clone CI run on 41e48e9 bandwidth_low is 6.53 MHz at ss and 6.48 MHz at ss_wire2x, and jitter 2.078 and 2.087 ps. The page Doubled wire loads gives every row's margin at ss and ss_wire2x from that run.
* The stretch row tracking_share (at least 90%) is met only at ff (see Phase calibration).
* The stretch row fmax_gain (at least 10%) is missed at every corner, with 3.7 to 5.8% in the CI runs on 99791f3 and 41e48e9 (model). A clock that follows the core path exactly would gain 5.6 to 6.6% at 5% of supply noise, so the row is out of reach of tracking at that noise.
* With the glitch bench's seed 2 of 15 mV threshold offsets, the bias raises the pump current by 64% at tt, and the model then puts the bandwidth above the 16 MHz of bandwidth_high (see Reference spur and static phase offset). The loop rows run with no offsets, and no mend is built yet.
* C1 and C2 must be built as metal capacitors, because a thin-oxide MOS capacitor would leak microamperes onto the control node (see Area).
