Design failures
===============

Each entry says what failed, the cause, the fix and the run that showed it.

Loop bench: an fb edge left unanswered at start
-----------------------------------------------

The first loop closed on behavioural blocks settled with a slow tail and missed 25 ps after 60 cycles. The divider's first fb edge came one vco cycle after the reset release, and the reference train had been placed to lead the second fb edge, so the PFD held dn for almost 4 ns and pulled vctrl 25 mV low. The loop then spent 35 cycles removing that charge through the filter zero. The bench now places the first reference edge ahead of the first fb edge after the reset, found in a short probe run of the same deck. Shown by ``make behavioural`` at tt.

Sizing tables: delay measures outside the run
---------------------------------------------

A shortened inverter-delay transient (520 ps) ended before the slowest chains (rvt, 40 nm, FO4) had switched a second time, so their measures failed. The tables now time the first shaped edge and run for 650 ps. Shown by ``make tables``.

Sizing tables: flat gm/ID columns
---------------------------------

Device quantities written with ``wrdata`` after a DC sweep came out constant at their last value because they had not been saved by name. Every device quantity is now saved before the sweep. Shown by ``make tables``.

Bias: amplifier output out of range
-----------------------------------

In the first bias an nmos follower sat above the amplifier's reachable output, so the set node reached only 0.13 V and iref was 4.1 uA against 7.5 uA. A pmos pass device, an lvt input pair and a reference of vdd/4 fixed it. Shown by the pump bench (``benches/pllbench/pump.py``) at tt.

Bias: offset at high temperature
--------------------------------

With 80 nm pass and mirror devices the set node sat 19 mV high at ff and 105 C (iref 9% high), because the output-side input device had only 70 mV across it. 160 nm rvt pass and mirror devices and an 80 nm pair bring the offset to 5 mV or less. Shown by the pump bench at ff, 105 C.

Pump: dump buffer saturated
---------------------------

With a two-unit tail the unity-gain buffer could not carry Icp while up or dn was held, and the dump node fell to 10 mV. The tail is now ten units. Shown by the pump bench at tt.

Pump: replica mismatch at the top of the window
-----------------------------------------------

Up and down currents differed by 4.9% at ss and 0.50 V because the replica switch ran at a higher current density than the up switch and the amplifier load sat away from vbp. Matching both densities brings the mismatch to 0.2%. Shown by the pump bench at ss.

Pump: off legs leaking
----------------------

Off pmos_slvt legs leaked about 0.4 uA at 105 C, so icode 0 reached 6.5% mismatch and the compliance window was empty. The legs are now pmos_lvt with twice the fins. Shown by the pump bench at ff, 105 C.

Filter: precharge switch leakage
--------------------------------

An slvt precharge switch leaked 0.77 nA at ss because its p side has only 0.165 V of off drive at vctrl 0.5 V and vdd 0.665 V. lvt devices with more fins keep the leakage below 1 nA. Shown by the pump bench at ss.

Filter: ringing at vmid
-----------------------

Trapezoidal integration rang by 13 mV from point to point on vmid, which carried only its wire load. vmid now has 2 pF. Shown by the pump bench's precharge run at tt.

Filter: operating point with 703 A of gate current
--------------------------------------------------

At ff and 0 C the filter's operating point with precharge low converged to a state with 703 A in the precharge inverter's gate. The bench now gives a nodeset and checks every deck's supply current, and the final sizes no longer reproduce it. Shown by the pump bench at ff.

PFD: spurious reset with a stopped reference
--------------------------------------------

With bare dynamic nodes in the TSPC flops and the reference stopped high at ff and 105 C, leakage pulled the reference flop's evaluate node low enough to fire the reset path. dn dropped 27 ns after hold rose, which would have released hold during holdover. Weak keepers for both levels on both dynamic nodes of each flop fixed it (keepers for one level alone broke the operating point at ff). Shown by the guard run of the pfd bench (``benches/pllbench/pfd.py``) at ff, 105 C.

Guard: t_guard spread over corners
----------------------------------

The first guard delay cell charged an ideal capacitor from a starved pmos, and t_guard ran from 0.27 ns at ff to 0.91 ns at ss, where both the current and cap_scale slow it. The cell now discharges a MOS gate capacitance through an ideal resistor, whose spread runs against that of the gate, and t_guard stays within 0.50 to 0.55 ns. Shown by the pfd bench at ss and ff.

Guard: returned charge short
----------------------------

With equal delay cells the ret window was 3.58 times t_guard, because t_guard also carries about 50 ps of gate delay from fb to dn. Ten long inverters in the ret path track that delay, and the ratio is now 3.93 to 4.15 over corners and crossings. Shown by the pfd bench at every corner.

PFD: up/dn offset from the reset gate
-------------------------------------

The reset NOR's series pull-up in one order gave a 0.3 ps offset at zero phase and up to 4.6% gain error at 20 ps. Splitting the pull-up into two halves in opposite order removed it. Shown by the pfd bench's gain run at tt.

Divider: TSPC charge sharing
----------------------------

The first 2/3 cells divided by 1, because the clock device sat away from the dynamic node in two stages and the inner stack nodes shared charge onto it while the outputs moved. Moving the clock devices next to the dynamic nodes fixed it. Shown by the divider bench (``benches/pllbench/divider.py``) at tt.

Clock switch: operating point with kit flops
--------------------------------------------

The first switch used the kit's DFFASRHQNx1, whose operating point failed at ff (and alone at tt and ff with clear asserted). The switch now uses its own static transmission-gate flops and gates. Its deck at ff still needs more Newton iterations than the default (``itl1=2000 itl6=500``). Shown by the divider bench's switch run at ff.

Ring: time steps too small at ff
--------------------------------

At ff and 0 C, with a 2 ps maximum step, ngspice stopped at random times with "timestep too small" on a ring node. Shunt resistance and tolerance options did not cure it. Every ring point now runs at 1 ps, and a check at tt shows the frequency moves by 0.03% between 1 and 2 ps. Shown by the ring bench (``benches/pllbench/ring.py``) at ff.

Ring: no starving share met both K and S0
-----------------------------------------

With a fixed path of transistors alone, S0 was 0.8 to 1.0 %/% at K below 3 /V, and a fully starved ring gave S0 of -0.1 to -0.7 %/% at K of 7 to 13 /V. A resistor in the fixed path centred S0 at tt but left K at ss at 0.71 of K at ff. An rvt device beside the resistor, which weakens at slow and hot, raised that ratio to about 0.8. Shown by the ring bench at tt, ss and ff.

vco_bias: weak pmos diode
-------------------------

The first vco_bias used an rvt pmos diode, which pulled vbp to 0.18 V at vctrl 0.4 V, so the input device left saturation and K collapsed at ss. A larger lvt diode replaced it. Shown by the ring bench at ss.

Ring bench: duty reported as the low share
------------------------------------------

The ring bench subtracted the high time from one period, so a 30% duty clock read 70%. Synthetic clocks of 30% and 70% duty in the bench tests showed it, and the duty is now the high time times the frequency. Shown by ``tests/test_bench_measures.py``.

Pump bench: mismatch missed the window end
------------------------------------------

The worst up/dn mismatch came from an ngspice measure over 0.2 to 0.5 V that left out the 0.5 V point, where the mismatch is largest at ss (-1.44% against -1.30% reported). The window and mismatch are now found in Python with both ends included. Shown by ``tests/test_bench_measures.py`` and the pump bench at ss.

Modulator: enable leakage under hold
------------------------------------

The first strong driver used lvt enables of 160 fins, which leak about 0.5 uA at ss and 105 C, five times the 0.1 uA crossing current. Under hold, idle plates drifted 40 to 55 mV/us and moved vctrl by 4.3 mV in 1.9 us. Series rvt devices, both off while a plate moves, and a latch in each unit that keeps idle units strongly driven while slew is high, bring the drift to 0.7 mV at ff. Shown by the modulator run of ``benches/pllbench/sensitivity.py`` at ff.

Modulator: charge dump at the end of slew
-----------------------------------------

With enable and data devices in series, the floating node between them dumped charge onto every plate when slew fell, a 2.8 mV step on vctrl (about 1% of frequency) at tt. The latch in each unit stops idle units from toggling. The glitch bench's modulator steps now measure what is left: in the 100 ns after slew falls the period moves 0.08 to 0.19% (CI run on 2f351b2, through the ring's K), within code_step.

Loop: several hours on the default solver
-----------------------------------------

The whole loop on transistors (about 1,000 devices) needed 6.6 Newton iterations a time point, and ngspice's default sparse solver did not finish 5 ns in four minutes. KLU (``.option klu``) ran the same 5 ns in 65 to 87 s, but that is still about 13 s of CPU a nanosecond, so the 290 ns of a settling run would take over an hour a corner. The loop bench therefore uses the two runs that the specification allows: the settling run with the oscillator and divider behavioural and fitted to the ring bench at the same corner, and ten reference cycles with every block on transistors. Shown by hand runs of the loop deck at tt.

Loop: no DC operating point
---------------------------

The loop deck's operating point failed ("timestep too small" after gmin and source stepping) as soon as the transistor PFD was in, because its keepers and those of the divider, switch and modulator give the DC problem more than one answer. The loop now starts from ``uic`` with vctrl, the top of C1 and the ring's nodes preset, and releases the divider's reset at 30 ns, once the bias and pump have settled. Shown by the swap runs at tt.

Loop: extracted kit cells stalled the solver
--------------------------------------------

With the reference buffer made of kit inverters, the loop deck stopped with "timestep too small" at a kit inverter's inner node at the first fb edge after the reset, with KLU and with the default solver, under trap and under gear. The kit's extracted netlists carry 0.03 ohm resistors on femtofarad nodes. ref_buffer is now two inverters of the project's own devices, sized as the kit's INVx1 and INVx2, and the benches take any kit cell they use as a source or load from the kit's schematic netlist. Shown by the probe runs of the loop deck at tt.

Loop: stand-in oscillator stalled the solver
--------------------------------------------

Three versions of the oscillator stand-in stopped the settling run. XSPICE bridges with KLU stopped at power-up. A phase integrator of 1 F on vss put 5e11 S into the supply's row of the matrix, and a clamp of the phase released in 20 ps stalled at the reset release. A maximum step of 20 ps let fb move 0.35 V in one step at its first edge, and Newton did not recover. The stand-in is now a 1 pF integrator to ground that stands still in reset, fb idles low and comes through 1 kohm, and the settling run's maximum step is 5 ps. Shown by the probe runs of the loop deck at tt.

Loop: vco at mid-rail in reset
------------------------------

The first stand-in held its phase at zero in reset, which put vco at mid-rail for 30 ns. The clock switch's flops sat metastable on it, and ngspice stopped at the reset release. The settling run now has no vco edge at all and leaves the clock switch and spine out, because they sit outside the loop. Shown by the probe run of the loop deck at tt.

Loop: reference edges between time steps
----------------------------------------

The first settling runs at tt and ff stopped with "timestep too small" at the first reference edge, at ref_buffer's inner node, because the reference pulse's corners fell between the simulator's steps. The pulse now has 20 ps edges and starts on a 10 ps grid, and it reaches ref_buffer through a kit inverter, so the receiver sees a real edge and a real source impedance. Shown by the CI-style run of ``signoff run`` on a fresh clone at tt and ff.

Loop: settling run stopped at the twelfth reference edge
--------------------------------------------------------

The settling run at tt stopped with "timestep too small" (6e-24 s) at node ref_source, the output of the kit inverter that drives ref_buffer, 120 ps after the twelfth reference edge. The same run went through with a wire load of 0.15 fF on ref_pulse and ref_source, which every other local net already had, and with the default sparse solver in place of KLU. With a maximum step of 20 or 50 ps the deck stopped at the first reference edge whatever the integration method, iteration limit, tolerances or gmin; a deck of the reference path and one PFD flop alone showed it, and changing the length of a single keeper in the flop moved the stop without a pattern (20 and 60 nm ran, 30, 40, 80 and 100 nm stopped). It is a property of the time step on these models, not of one device: a step of more than a few picoseconds that lands on a switching gate leaves ngspice unable to converge at any smaller step. With a 5 ps maximum step the settling run still stopped at random edges (at 63 ns with a start error of 230 ps in place of 250). The reference nets now carry their wire load, and the settling run is paced: an isolated source and capacitor, connected to nothing in the PLL, carry a 12 ps sine burst from 50 ps before each reference edge, rising and falling, to 530 ps after it, which holds ngspice's step near 1.6 ps wherever a gate switches, and lets it grow to 20 ps between the windows. The paced run went through 73 reference cycles in 1,562 s of CPU, and twice more (a start error of 240 ps, and the bench run); a 20 ps burst, with steps near 2.6 ps, stopped at 75 ns, so a run that stops is repeated once with an 8 ps burst. Shown by hand runs of the settling deck and of the reduced deck at tt.

CI: power read as a unit error, and a corner that simulated nothing
-------------------------------------------------------------------

A ``signoff run`` failed on the power row: 0.632 mW against at most 20 mW looked to signoff like a figure missing its unit's prefix. The figure is right, because the PLL's blocks are a few fins each, and the block bench now lists power_mw as printed. In the same run the block bench at ff and 105 C, which exists for the holdover row, simulated nothing and so never read the netlist; it now measures the held pump's leakage there (0.043 nA), which the holdover model will use. Shown by the CI run of the previous submission and by ``signoff sim`` at ff and 105 C.

Loop bench: no analysis time in the log
---------------------------------------

The loop decks asked ngspice for ``rusage totaltime``, which ngspice 45 does not print, so the first swap run simulated to the end and then stopped the bench with "printed 0 analysis times". The decks now ask for ``rusage time``, whose "Total analysis time" line the bench reads; a unit test holds the parser to one value. Shown by the swap run of step 0 at tt.

Loop: first up pulses carried no current
----------------------------------------

The settling run's error grew from 227 ps to 251 ps over four reference cycles before it turned, and the swap sequence showed the same from step 2 on (pump and bias on transistors). The pump's replica amplifier charges Cvbp (1 pF, to the supply) from its 7.5 uA tail. From the ``uic`` start the supply ramp lifted vbp to the supply, and vbp then slewed at about 7 mV/ns, so it reached its operating point (0.44 V at tt) about 22 ns after the divider's reset release. Until then the up pulses carried almost no current while the dn reset pulses carried the full current, and vctrl fell by 0.3 mV. On the chip the sequencer allows 1 us for bias and precharge, so the pump is unchanged. The loop decks now start the bias and pump from their own operating point at the corner, and the run follows a linear loop of the measured gain, pump current and filter from the first cycle (start 235.9 ps, 216.4 ps after one cycle at tt). Shown by swap step 2 and the settling runs at every corner, and by ``loop.model_error_pct``.

Guard: no operating point with the stand-down flop
--------------------------------------------------

With the stand-down flop armed from t = 0, the guard deck of the PFD bench found no operating point at ss and 0 C ("timestep too small" after gmin and source stepping), because an armed flop holds either state. The run now starts disarmed and arms at 0.5 ns, as the guard does on the chip. Shown by the PFD bench at ss and 0 C.

vco_bias: input noise over its budget
-------------------------------------

The first vco_bias gave 7.7 nV/rtHz at 1 MHz at tt and 9.6 at ss_wire2x (across vbn and vbp, at the 4.0 GHz lock point). Its input device carried 0.4 mA, and the pmos diode and the half-current vbn mirror added almost as much noise as the input. Every device was scaled by 12 at the same current density, and the mirror now carries the full input current. The input noise is at most 2.47 nV/rtHz at every corner and the ring's tuning is unchanged, for 3.0 to 6.6 mW. Shown by the noise step of the block bench at every corner.

Noise bench: input current read as 1.2 nA
-----------------------------------------

With the ring at its DC point in the same deck, the operating point is only good to about 1 nA at vctrl, and a second vco_bias in that deck read 1.0 nA as well. The input current is now taken from vco_bias alone (36 pA at ss). Shown by the noise step at ss.

Noise bench: spectra not found after .noise
-------------------------------------------

ngspice answered "no such vector inoise_spectrum", because after ``.noise`` the current plot is the integrated-noise plot. The spectra are now written by plot name. Shown by the noise step at tt.

Noise bench: kicks bunched in phase
-----------------------------------

Kick phases stepped by a fixed share of the nominal cycle fell into three groups when the ring ran away from 4.0 GHz, so the impulse sensitivity function was sampled at three phases. Golden-ratio phase steps spread them over the cycle. Shown by the noise step at tt.

Model: loop step response overflowed
------------------------------------

Closing the loop on the Pade delay's polynomials in seconds spans about 60 decades, and python-control's step response overflowed. The response is now taken with time in nanoseconds, and it matches the sampled loop within 5% of a 20 ps step at mid-period. Shown by ``tests/test_model.py``.

Model: three points do not follow the tuning curve
--------------------------------------------------

A quadratic in ln f through the window's bottom, middle and top gave K 18 to 21% under the gain measured directly at the lock points at tt, because the ring's tuning is S-shaped over the pump's window. The ring bench now prints every point of its five-point grid, and the model takes a monotone cubic through them (K 5 to 18% off the directly measured gain at the three lock points over the corners). Shown by ``model_gain_curve_error_pct`` of the block bench.

Loop: bandwidth and margin collapse at the top of the pump window
-----------------------------------------------------------------

The ring's tuning flattens above about 0.5 V: K is about 3.3 /V at 0.15 V, 4.5 to 5.5 /V near 0.3 V and below 1 /V near 0.58 V. A band that locks its N near the window's top (band 0 at N = 16 and 0.585 V at tt) gives a closed-loop bandwidth of 1.9 MHz and 45 degrees of margin, and 1.1 MHz and 40 degrees at ss_wire2x. The bands that band search picks stay at 6.5 to 13.2 MHz and at least 61 degrees. Shown by the model step of the block bench at every corner.

A DC sweep of vco_bias shows the cause. The input's drain is vbp, which drops below the input's saturation voltage at 0.47 V at tt and 0.45 V at ss_wire2x, and the pmos mirror into vbn follows about 50 mV later, so the bias gain dvbn/dvctrl falls from 0.94 to 0.24 over the top of the window. The ring's starving head and foot devices run in triode (20 to 55 mV across them) and act as resistors set by vbp and vbn. A first attempt (slvt pmos diodes at a sixteenth of the input's current density, a wider nmos diode, narrower heads and feet, and a high-threshold device beside the input) kept every bias device saturated to 0.65 V and gave 6.0 MHz and 63 degrees at tt and 5.1 MHz and 62 degrees at ss_wire2x in the model. It was not taken, because at ff the bias drew 45 mA with vctrl at the rail, the ring reached 11.95 GHz against the divider's 12 GHz, and S0 turned negative (-0.04 %/%). The rows bandwidth_low and phase_margin stay open. Shown by DC sweeps and ring bench hand runs at tt, ss_wire2x and ff.

Four more attempts followed. The bias diodes at a quarter of their current density with heads and feet four times wider (attempt 2a) lifted K at 0.53 V at ss_wire2x from about 0.95 to 1.9 /V, but the ring reached 14.2 GHz at ff, above the divider's 12 GHz. Smaller bands with a fixed capacitor on each stage (attempt 2b, six variants at ff and ss_wire2x) left ff at 10.8 to 12.5 GHz and the highest lock points at ss_wire2x near 0.50 V with K about 2.1 /V, because an ideal capacitor follows cap_scale (+20% at ss, -20% at ff) against the ring's drive and widens the spread between the corners. An lvt input with doubled inverters (attempt 3a) flattened the tuning at the bottom of the window at tt, where the model's monotone curve then had no slope. Doubled inverters with a fixed share 1.25 times the first cut's (attempt 3b) gave 6.7 MHz and 58.6 degrees at ss_wire2x, but S0 fell to -0.19 to -0.25 %/% there.

The design taken (attempt 3c) keeps the diodes at a quarter of their density, so vbp is 0.34 V with vctrl at 0.6 V at tt (0.22 V before) and the input stays saturated further up the window. The ring's inverters are twice the first cut and carry most of the stage's load, so the load follows the corner with the ring's drive; the bands are about a tenth of the first cut, binary weighted together with their wire loads; the heads are 225 fins and the fixed share 1.74 times the first cut's. Every band reaches 4.5 GHz below 0.45 V at ss_wire2x, where K is near 3 /V, the ring stays below 10.7 GHz at ff, and the model gives at least 6.24 MHz and 59.3 degrees at every corner. S0 is -0.01 to -0.08 %/% at ss and ss_wire2x in the hand runs, below the architecture's aim of 0 to 0.4 %/% but within its row; in the CI run the ring's S0 is -0.11 to +0.30 %/% over the corners, negative at every lock point at ss and ss_wire2x and at 4.5 GHz at tt and ff. A fixed share 2.5 times the first cut's put band 0 at ff above 3.0 GHz at the bottom of the window. Shown by hand runs of the pump, ring, noise and sensitivity steps and the model at every corner (schematic), and by the CI run named in the README.

Controller: loss of reference at reset went unseen
--------------------------------------------------

Bias was enabled by a ref_clk flop, so a reference missing from the moment reset was released left the ring stopped. With no fb edges, ref_monitor could never declare the loss, and the output was never parked. Bias now follows the release of rst_ni, so fb runs and the monitor works before the first reference edge. Shown by ``reference_lost_in_precharge`` in the logic bench.

Controller: spurious loss of lock after holdover
------------------------------------------------

The fb window kept its snapshot from before a loss. The first window after the reference returned counted every fb edge of the loss, and lock dropped after each holdover. Windows now restart after a loss, and snapshots from the old window are ignored. Shown by ``reference_lost_in_locked`` in the logic bench.

Controller: a second loss at the moment of return held the pump
---------------------------------------------------------------

When the reference stopped again just as the first loss cleared, the reference-side return flag stayed set. It masked the loss and stopped the new return count, so hold never cleared, and the fb side could also clear the new loss from the old verdict. Each loss now carries an epoch bit: a return clears and masks only its own epoch, and a newer epoch restarts the count. Shown by ``reference_lost_again_on_return`` in the logic bench.

Loop: settling run at ff stopped at the 12 ps pace
--------------------------------------------------

At ff (0.735 V, 0 C) the settling run stopped with "timestep too small" at the 12 ps pace in three runs out of three, each at a different reference edge and each inside a paced window: 38 ps after the 12th reference edge at the stand-in's phase node, 14 ps after the 36th at the fb pace window's node, and 3 ps after the 28th at ref_source with the earlier 580 ps windows and no fb window. The window's width is therefore not the cause. At the 8 ps pace the run went through (238.2 ps to 9.3 ps, 1,491 s of CPU), so at ff the settling run starts at 8 ps and CI does not pay for a stopped run first. Shown by the loop bench at ff and three hand runs.

Loop bench: analysis time read as CPU
-------------------------------------

The loop figures of CPU were ngspice's "Total analysis time", which is elapsed time: 1,638 s printed against 1,018 s of process CPU at tt on a busy machine. Every run's CPU now comes from the ngspice process's own resource usage. Shown by the loop bench at tt.

Modulator: leaner unit held back by leakage
-------------------------------------------

A unit of 16 devices was tried, with the latch and the code gating the strong stacks directly in place of the NAND and NOR. At ss and 105 C its plate rose in 2.15 us but fell in 4.05 us, beyond the 3 us of slew, and a held plate drifted 98 mV in 1.9 us, because during a crossing one device of the opposing stack is always on, and a single off device (about 23 nA of pmos) holds back a crossing current under 0.1 uA. A variant of 14 devices has the same fault. The unit was kept as it was. Shown by the modulator's crossing deck at ss.

Loop: ten cycles started fast
-----------------------------

With vco_bias scaled twelve times, the ten transistor cycles failed their sign check at every corner in a ``signoff run`` (vctrl fell 0.05 to 0.09 mV after a start error of +52 ps). The ring's nodes start from uic at power-up, and their first swing kicks vctrl by about 45 mV through the large input device of vco_bias. The charge spreads into C1 through R with a time constant of about 5.6 ns, so vctrl was still 0.3 to 0.4 mV high at the first reference edge, 3.6 ns after a reset released at 5 ns. The ring ran 0.22% fast (fb periods of 3,991 ps), the error crossed zero within the ten cycles, and the loop correctly pumped down, against the sign that the start error asks for. vco_bias is now preset from the same op run as the other blocks, and the ten cycles release their reset at 20 ns, when vctrl is within 15 uV of C1. Shown by hand runs of ``loop.transistor_cycles`` at every corner.

A shorter reset was tried to save CPU: the ring, divider and clock switch were preset from a snapshot (``wrnodev``) of the oscillator running at the lock voltage, with vco_bias's nodes from the same snapshot. vctrl still stood 48 mV above its preset at the first time point, exactly as with the ring started from four node voltages, so the kick does not come from the ring's state but from the first step under uic itself. A current of 1 ohm to the preset on vctrl over the first nanosecond then took the kick and left vctrl within 2 uV of C1 from then on, so the ten cycles (and the power run) now release their reset at 5 ns behind that clamp. The ten cycles passed at every corner with vctrl up 0.05 to 0.11 mV from start errors of +63 to +66 ps (against +0.003 to +0.054 mV with the 20 ns reset), at about 650 s of ngspice CPU against about 1,000 s on the same loaded machine. Shown by hand runs of the ten-cycle deck at tt (3 and 6 ns) and of ``loop.transistor_cycles`` at every corner, on the ring before its tuning change. With the present ring the CI run gives vctrl up 0.14 to 0.21 mV from start errors of +70 to +77 ps.

Benches: a subcircuit multiplier does not reach the kit's devices
-----------------------------------------------------------------

To cut the CPU of decks whose fifteen modulator units all hold one code, one unit was called with ``m=15``. The sensitivity at 4.0 GHz and code 15 fell from 2.479 to 2.320 %/% at tt, and the plate followed the supply with 0.918 of its swing at 150 MHz against 0.994. ngspice does not pass a subcircuit call's multiplier to the kit's compiled BSIM-CMG devices: one nmos_rvt of 112 fins called with m=15 drew the current of one device, while a single device of 1,680 fins drew that of fifteen within 0.02%. The merged unit now multiplies every device's fins and every capacitor by 15 (``benches/pllbench/tied.py``). At tt it gives 2.479323 %/% against 2.479330 for the fifteen units, at 71 s of ngspice CPU against 198 s. Shown by hand runs of the sensitivity deck at tt and by ``tests/test_tied.py``.

Loop: preset of a code net that only a source drives
----------------------------------------------------

With the merged modulator in the loop decks, the probe run of the settling run stopped at once with "doAnalyses: out of memory". Each of the codes 1 to 14 still had its own net and source, and no device in the merged modulator touches those nets, so the preset's ``.ic`` asked KLU for a matrix element that did not exist. All fifteen code inputs now share one code net in the loop decks. Shown by the loop bench at tt.

Block bench: lines of steps side by side spliced
------------------------------------------------

With the divider and PFD running beside the ring, and the noise, sensitivity and power steps together, one step's title and another step's figure came out on one line ("# PLL power in lock on transistorsdivider_fmax_n12_ghz = 12"), so that figure was lost to the reader. ``print`` writes its text and its newline in two calls. The command bench now writes through a stream that passes only whole lines. Shown by the block bench at tt and by ``tests/test_bench_measures.py``.

CI: three ngspice runs to a core
--------------------------------

signoff starts eight bench commands at once, and each bench kept two to four ngspice runs going, so about 25 runs shared the 8 cores. Each run's own CPU grew by 1.3 to 1.7 times (settling run at tt: 682 s against 411 s on a lightly loaded machine), and the block bench at ff and 105 C, starved behind the others, held back the loop at ss_wire2x, which signoff starts only when a first bench command ends. Every bench of a project tree now takes one of as many ngspice slots as there are cores before each run (lock files under ``build/ngspice_slots``), and the loop and the short bench at ff and 105 C ask for a free slot ten times as often as the others. A clean-clone ``.ci/run`` then took 28.0 minutes and 190.0 CPU-minutes. Two earlier clean-clone runs, one without the slots and one with them but without the earlier slot for the bench at ff and 105 C, both on a machine that also carried three runs of a tuning study, were stopped after about 40 and 60 minutes with their block benches still running. Shown by those runs and by ``tests/test_bench_measures.py``.

CI: the ten cycles started twenty minutes in
--------------------------------------------

The clean-clone CI runs on bf9961a and b1b9f04 took 49.4 and 47.9 minutes, over the 45-minute limit, although the benches' ngspice CPU over 8 cores came to about 35 minutes. The benches took a free ngspice slot by polling, the block and loop benches ten times as often as the glitch and spine benches. In the release try on b1b9f04 the loop bench's four ten-cycle runs, its longest, waited behind the block bench's many short runs and started 1,343 to 1,629 s into the spec check, so they ended between 2,592 and 2,896 s. The glitch and spine benches at some corners got no slot until then and began their chains of short steps at about 2,830 s, and the spec check took 3,401 s (with hand runs sharing the machine). Slots are now granted in the order asked, the loop bench's runs before any other and the block bench's before the glitch and spine benches' (a queue of tickets beside the slot files). A scratch model of that queue (not kept in the project) over the runs of the four benches at tt, with their order and each run's CPU from ``signoff sim`` at tt, put the spec check within 1% of the ngspice CPU over 8 cores. The guard deck's largest step went from 2 to 4 ps, and the holdover corner's steps, which a fault run waits on, now run side by side. In the clean-clone CI run on 6253afd the ten cycles started 235 to 582 s in, at least eight ngspice runs were going from the first minute to the 36th, the spec check took 2,296 s and the faults check 93 s, and the whole run 40.4 minutes against 47.9 on b1b9f04. The release try itself (``signoff run signoff/pll.toml --release``) ended ``SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`` in 59.4 minutes, with the spec check at 31 of 31 and the faults check at 4 of 4 in 164 s. It was not repeated after the slot queue and the guard step, which change no row's figure, because a release run is a whole second sign-off run. Shown by the file times of the release try on b1b9f04 and of that CI run, and by ``tests/test_bench_measures.py``.

Clock switch: output held high by a reference stopped high
----------------------------------------------------------

A reference that stops high during band search leaves the switch's reference side enabled, because its two flops are clocked by the reference itself, so the park that ref_monitor asks for (sel 00) never reached the output and it stayed high. The park selection now clears the reference side at once, as force_pll already did. Both come only after the monitor has seen no reference edge for 4 fb cycles, so the clear never cuts a pulse of a running reference. Shown by the switch runs of the glitch bench, where the output falls at the park and stays low until the reference side is enabled again.

Controller: modulator code and slew on one edge
-----------------------------------------------

sens_cal moved the code and raised slew on the same reference edge. A unit whose latch is still open when its code arrives turns its strong driver on and drives the plate over at once, the 42 mV step that the slew mechanism exists to avoid. pll_ctrl now registers the thermometer code, so it moves a reference cycle after slew rises, and holds slew one cycle longer, so that every plate still gets the full crossing time. Shown by the logic bench (override_walk_0_to_15 holds slew over every step) and by the glitch bench's modulator steps, which drive the code a cycle after slew.

Modulator: fall at ss beyond slew, and held plates lifted by leakage
--------------------------------------------------------------------

The crossing deck at ss and 105 C gave a rise of 2.1 us but a fall of 4.0 us (10 to 90%), and a held plate rose 101 mV in 1.9 us. The rvt pull-up stack of the strong driver, off while the plate moves, leaked about 29 nA against a limited pull-down of about 0.1 uA. The pull-up stack is now the kit's sram pmos, which leaks 0.12 nA a fin at ss and 105 C against 0.40 for rvt, with 192 fins for the same 158 ohm. The fall then took 3.0 us and a held plate drifted 22 mV in 1.9 us, but the rise, which the rvt leakage had helped, slowed to 2.5 us (3.4 us to 98%). Slew is now held 5 us (1,250 reference cycles) in place of 3 us. Shown by the crossing deck at ss and by the glitch bench's modulator steps at every corner, which report the plate's share of its swing when slew falls.

Modulator: steps stopped at the fall of slew
--------------------------------------------

The modulator's crossing deck, and the glitch bench's modulator steps built from it, stopped with "timestep too small" at vctrl about 40 ps after slew fell, when the moved unit's strong driver turns on, at tt and ff (at ss they ran). A 0.2 ns maximum step, a slower slew edge, slew through two kit inverters, gear integration, KLU, and vco_bias removed from vctrl all stopped at the same point. A 1 Tohm shunt on every node (rshunt) let two runs of six through. The truncation tolerances did: with trtol=1 and chgtol=1e-16 every run at tt and ff, up and down, went through, at about 17 s in place of 13 s. Both decks now set them. Shown by hand runs of the glitch bench's modulator steps at tt and ff.

Clock switch: no operating point at ss and 0 C after the park clear
-------------------------------------------------------------------

With the park clear added to the switch, the block bench's switch deck found no operating point at ss, 0 C and 0.665 V with passives +20% (timestep too small after gmin and source stepping, at the receiver's inner node). The previous switch converged there, and with KLU the new one does too, so the deck now runs on KLU. Shown by ``make crossings`` on b8afbe7 (the stop) and 5690f56 (works), and a hand run of the stopped deck with KLU.

Guard: timing with the passives against the transistors
-------------------------------------------------------

The guard's delay cells time an ideal resistor against a gate capacitance, which tracks over the signoff corners because the resistor is high where the transistors are slow. With the passives spread the other way it does not: t_guard was 0.395 ns at ss with passives -20% and 0.782 ns at ff with passives +20% against the budget of 0.4 to 0.6 ns, and t_late 1.027 and 2.249 ns against 1.2 to 1.8 ns. The returned charge stays within 10%, because the same cells time it. Not mended; the case is on ``signoff/pending``. Shown by ``make crossings`` on 6c3878c and 5690f56.

Noise bench: no operating point of vco_bias into the ring at ss and 0 C
-----------------------------------------------------------------------

The vco_bias noise deck, which holds the ring at its DC point as vco_bias's load, found no operating point at ss, 0 C and 0.665 V (timestep too small at vbp), with the default solver, with KLU and with a nodeset of the ring's nodes at mid-rail. vco_bias alone converges there, and it biases the ring at every ring point of the same crossing. Not mended; the case is on ``signoff/pending``. Shown by ``make crossings`` on 6c3878c and 5690f56, and hand runs of the deck.

Modulator: crossings beyond slew at the corner crossings
--------------------------------------------------------

On the rvt pull-up stack and 3 us of slew, the crossing deck settled in 4.02 us at ss, 0 C with passives +20% and took longer at ss with passives -20%, and at ff, 105 C and 0.665 V a plate rose in 0.95 us. With the sram pull-up stack and 5 us of slew (entry above) the modulator works at every crossing. Shown by ``make crossings`` on 6c3878c (before) and 5690f56 (after).


Controller: status flags read across the clocks
-----------------------------------------------

The first routed controller had two paths from ``fb_clk`` registers to the register read port. STATUS bits 1 and 2 were taken straight from the reference-loss hold and the holdover force, which are made on ``fb_clk``, while the port is read on ``ref_clk``. The two flags now pass a two-flop synchroniser on ``ref_clk`` (``u_status_sync``) before the read multiplexer, and the logic bench still passes. Shown by the crossing report of ``flow/timing.tcl`` on the first hand run of the flow (before 869ae0b), which listed ``reg_rdata_o[1]`` and ``reg_rdata_o[2]``.

Spur deck: the start kick in the measured cycles
------------------------------------------------

The first spur runs at tt started the control node from the op run's presets under uic, without the loop decks' start clamp. vco_bias's input device kicked vctrl at the first step, and the 0.1 mV left between vctrl and the top of C1 relaxed through R (about 5.4 ns) across the measured cycles. That put 0.79 uV at 250 MHz, against 1.01 uV with the clamp (-91.1 against -88.9 dBc). The deck now holds vctrl through the 1 ns start clamp and places the first edge 0.5 ns after it, which leaves about 1 uV between vctrl and C1 at the first measured cycle. A 10 ps maximum step in place of 2 ps stopped with "timestep too small" at the first reference edge, and so did reltol 1e-4 with vntol 1e-8, abstol 1e-14 and chgtol 1e-17. reltol 1e-4 with vntol 1e-7 gave the default tolerances' ripple to 0.1% (unclamped run). Shown by hand runs of ``benches/pllbench/spur.py`` at tt.

Glitch bench: no operating point with the modulator on the control node
-----------------------------------------------------------------------

When the switch runs first held vctrl with the filter and the merged modulator at code 0 in place of an ideal source, with every control input behind a kit buffer, seeds 2 and 3 found no operating point at tt (singular matrix at the modulator's plate, after gmin and source stepping), while seed 1 ran. Presetting the idle unit's plate and code latch together with vctrl let all three seeds converge. The modulator then cost a tenth of each switch run's CPU and cut the band step's kick on vctrl only from 11 to 2.5 uV at tt (largest over the seeds), so the runs now hold vctrl on the filter alone, which converges at every seed at tt and ss. Shown by a ``signoff sim`` run of the glitch bench at tt on the change before the preset, and by operating-point and switch runs of the seeds' decks by hand.

Noise bench: band bits on a node named {vdd}, and the ring's DC point at ss and 0 C
-----------------------------------------------------------------------------------

The vco_bias noise deck and the impulse sensitivity deck connected every set band bit of the ring to a node written ``{vdd}``. ngspice takes that as the name of a node and not as the supply, so the set bits floated on gate leakage (band 2 at tt, band 7 at ss). With the bits driven from sources the noise deck still found no operating point at ss, 0 C and 0.665 V, and a nodeset of every ring node at the DC point of one stage with its input tied to its output did not help. The capacitors of the bands that are switched out sit behind off switches, and at 0 C their leakage is too small for Newton to settle the ring's DC point. The transient operating point that ngspice falls back on is no help either, because it ends on a running ring (with 10 ps steps the ring nodes stood anywhere from 0.004 to 0.670 V). The band bits are now driven by DC sources in both decks, and the noise deck puts a 1 Gohm shunt on every node (``rshunt``). The deck then converges by gmin stepping to the true DC point, with every ring node at 0.3264 V at the ss and 0 C crossing. With 10 Gohm it still converges and with 100 Gohm it does not. The old deck also failed at tt in band 2 with vctrl at 0.352 and 0.360 V and converged at 0.345 V. At 0.345 V the fix moves vco_bias's input noise from 1.66125 to 1.66153 nV/rtHz at 1 MHz, its bandwidth from 18.912 to 18.918 GHz and the ring's white phase noise by -1.5% (376.5 to 370.9 rad^2 Hz), with the ring's frequency in the impulse sensitivity run at 3.879 GHz both times. Shown by hand runs of ``noise.measure`` at tt on f569678 and a89ab10 (schematic), hand runs of the deck at ss and 0 C, and the crossings run on a89ab10.

Guard: holdover over 1% at ff with passives +20%
------------------------------------------------

With the guard's timing measured at each crossing, the phase-domain model's holdover reached 1.008% at ff, 0 C and 0.735 V with passives +20%, where the resistor-timed delay cells gave t_guard 0.782 ns and t_late 2.249 ns (0.764 ns of full pump current before hold). The pump current falls and the filter resistor rises with res_scale, so the first period's error follows t_guard alone, and a resistor in the delay cell spreads it. Each cell now discharges its gate capacitance through a long device (900 nm, one fin) that is always on, behind the old switch, and no passive sets the delay. Both follow the transistor corner, so t_guard now spans 0.440 to 0.558 ns and t_late 1.217 to 1.515 ns over the crossings, against 0.395 to 0.782 ns and 1.027 to 2.249 ns before, and the holdover is at most 0.497%. Two other forms failed first. The long device gated by the cell's input gave t_guard 0.443 to 0.555 ns at the signoff corners, but the guard deck then found no operating point at ss and 0 C. With the device always on, 880 nm gave t_late 1.197 ns at ff (budget 1.2 ns), and 920 nm again left the guard deck at ss and 0 C without an operating point, so the guard deck's operating point there is marginal and 900 nm was taken. Shown by hand runs of the guard sequence at tt, ss, ff, ff at 105 C and the four crossings (schematic), and by the crossings runs on a89ab10 (before) and 245ada7 (after).

Jitter at ss and 0 C above 4 ps
-------------------------------

At the crossing of ss, 0 C, 0.665 V and passives +20% the model gives 4.40 ps of jitter (estimate) against the 4 ps of the specification, 3.49 ps of it from the pump. The pump's noise with up and dn on is 107 pA/rtHz at 1 MHz there, against 27 to 35 pA/rtHz at the other three crossings, at 29.2 uA of pump current against 34 to 46 uA. Shown by the crossings runs on a89ab10 and 245ada7 (model estimate from schematic noise sources). The cause was a floating code bit in the noise deck, not the pump (entry "Noise bench: pump code bit on a floating net").

Clock switch deck: no operating point at ff with the port buffers
-----------------------------------------------------------------

With sel0, sel1, force_pll and rst driven through the controller's port buffers, the block bench's clock switch deck found no operating point at ff (0 C, 0.735 V) on KLU: the reference receiver's inner node was singular, gmin and source stepping failed and the transient op stopped with "timestep too small" at rst. The runs at tt and ss had converged, so the miss showed first in a clean-clone CI run on a1a8c4b, where it stopped the block bench at ff. The deck now adds 1 Gohm from every node to ground (``rshunt``), which draws about 20 nW against the switch's 7 uW. It converged at tt, ss, ff and ss at 0 C with passives +20% in hand runs of the deck, and the deck without KLU converged at ff too.

CI: the flow bench started last and the flow fault ran it again
---------------------------------------------------------------

The clean-clone CI run on a1a8c4b spent 42 minutes in signoff's spec check alone, which left too little of CI's 45 minutes for the faults that follow it. signoff starts no more bench commands than it has cores and takes them in the order of the locked rows, so the flow bench, whose rows come last, started 25 minutes in, and the flow fault then ran the whole flow again after every other check. signoff was given twice the cores, so every bench command starts at once and the ngspice slots of the benches keep the simulator runs at the core count. The flow bench times the synthesised netlist against the committed constraints before placement and stops there when any endpoint is untimed, printing that count as unconstrained_endpoints and no routed figure, so the fault is caught in about a minute. The Makefile now gives signoff three times the cores, so that all 19 bench commands start at once on 8 cores.

Calibration harness: code read before the walk back
---------------------------------------------------

The first sens_cal harness stopped at done and printed code 11 on a table whose best code was 10. sens_cal enters Done while it stands on the high neighbour it measured last, and only then walks back to the centre code. The harness now runs three slew times past done or fail before it reads the code, and for one more slew time checks that the code holds. Shown by the harness (``benches/spine/sens_cal_bench.cpp``) on the development figures at 4.0 GHz, tap 6.

Replica: trim span short of a tap step plus the path's rise
-----------------------------------------------------------

With a trim unit of one fin on each gate of the switched load, the span at tt was 23 ps at 0.37 ps a step, which does not cover a tap step plus the 23 ps that the tolerated path rises at 3.0 GHz. Every trim load now has twice the fins (bit 5 is 8 fins on each of stages 3 to 10), keeping the binary weights and the fan-out-two stages. The off loads alone slowed the first 12 stages from about 118 to 129.6 ps, and the span at tt became 49.4 ps. Shown by hand runs of the replica deck at tt, trims 0 and 63.

Replica bench: operating point in gmin stepping
-----------------------------------------------

Each replica run spent 770 to 1,200 iterations (30 to 40% of its CPU) in the operating point, with singular-matrix warnings at the flops' internal nodes, so the whole measure would have cost 25 to 30 CPU-minutes a corner. Every latch, chain, decode, trim and spine node now has an initial condition that the operating point holds, and 1 Gohm on every node removes the singular first Newton step at the error logic's node between two off devices. The operating point then takes about 140 iterations, still with a short gmin stepping, because the nodes between two off devices are left free. Shown by the first hand run of the replica bench at tt and a probe of the short run at tt, trim 0.

Replica bench: start without an operating point glitched
--------------------------------------------------------

Starting the runs from the initial conditions alone (``uic``) saved the operating point, but the kit cells' and flops' device charges started from zero. The spine's input and the tapped node crossed mid-rail in the first 13 ps, so the first-crossing measures took the glitch for the launch edges. The runs now solve the operating point with the initial conditions held. Shown by a hand run of the full replica deck at tt, trim 0.

Replica bench: setup fine run lost its bracket
----------------------------------------------

The fine run of the setup search first had fewer flop copies than the coarse run, which moved the clock buffer's edge by 2.5 ps, so no fine copy failed. With 16 copies a data edge in both runs, the fine run still found every falling-data copy failing at tt and nominal supply, including one with the same source edge (3.0 ps lead) that had captured in the coarse run. That copy sat on the edge of failure, and with every copy near metastability the clock edge moved by up to 0.25 ps, one fine spacing. The fine run now spans the coarse bracket widened by 0.5 ps each side. A held initial value on the master's floating feedback node was also dumped onto the master as the clock rose, which cut the setup time by 1.4 ps, so that node is now left to the operating point. Shown by hand runs of the setup search at tt, all three supplies.

Replica: reach at ss
--------------------

At ss the shortest path (tap 0, trim 0) with clock-to-q and setup is 198.7 + 31.6 + 14.0 = 244.3 ps at nominal supply, against at most 188.7 ps (0.85 of 222 ps), so it misses by 55.6 ps. The 12 fixed stages take 170.5 ps at ss, about 14.2 ps a stage against 8.7 ps for a tapped stage, because the off trim loads on stages 3 to 10 stay heavy, and doubling them added about 11 ps at tt. The reach at ff passed (360.4 ps against at least 349.7 ps at nominal supply). The two entries below on fan-out-one fixed stages and on the off trim loads close the miss. Shown by hand runs of the replica bench at ss and ff.

Replica bench: CPU over its budget
----------------------------------

The measure costs 301 s of ngspice CPU at tt, 281 s at ss and 253 s at ff, against about 180 s. Device evaluation takes most of it, about 7 ms a Newton iteration for the deck's 650 or so devices, with about 3.3 iterations a 1 ps step. The nine full runs take about 150 s, the nine short trim runs about 80 s and the six setup runs about 65 s. A short run costs 8 to 10 s, so the trim step is taken over the first step and the carries. The miss is open. Shown by hand runs of the replica bench at tt, ss and ff with two ngspice slots.

Replica: switched trim loads shrink the span at ff
--------------------------------------------------

To cut the cost of the off trim loads, each load was tried as a one-fin nmos switch, gated by the trim bit, to a MOS capacitor (a pmos gate with its source and drain at vdd, an nmos gate with its source and drain at vss, or both). Off, such loads on stages 3 to 10 added only 7 ps to ten stages at ss, against 53 ps for the gate loads. On, their delay follows the driving stage, so the span at ff was only 0.61 of that at ss, against 0.80 for the gate loads, whose channel forms over a larger part of the swing at ff. The switch and its internal node alone came to about 1 ps a unit at ss. With the step at ss held to 1.0 ps, the span at ff then falls short of a tap step plus 23 ps once the taps reach 1.05 x 333 ps at ff. Bits of different load types would also step backwards at one corner or the other. The gate loads were kept. Shown by hand runs of a chain of twelve fan-out-one stages with 56 units of each load type on stages 3 to 10, at ss and ff (schematic).

Replica: reach at ss with fan-out-one fixed stages
--------------------------------------------------

With the 12 fixed stages at fan-out one and the 30 tapped stages at fan-out three, the shortest path at ss is 163.3 ps. With clock-to-q and setup it comes to 163.3 + 31.6 + 14.0 = 208.9 ps at nominal supply, so it misses the 200 ps needed for 4.5 GHz at the supply noise's trough by 8.9 ps. The fixed stages still take 137.3 ps at ss, of which about 53 ps is the off gate trim loads. The tap driver takes 26.0 ps. Gate loads of slvt devices give 16% more span per fin at the same off cost, which would save about 7 ps. The slvt trim loads below closed the miss, and a faster flop was not needed. Shown by a hand run of the replica bench at ss (schematic).

Replica: two-fin slvt trim unit short of span at ff
---------------------------------------------------

To cut the off trim loads further, the trim unit was tried as a two-fin slvt pmos gate, with no nmos gate. The shortest path at ss fell from 163.3 to 135.0 ps, but the span at ff was 28.2 ps against the tap step plus 15 ps (30.2 ps) that the calibration needs there. A three-fin unit gives 148.5 ps at ss and 44.3 ps of span at ff, so the unit is three fins. An slvt nmos and pmos pair of one and two fins gave 148.6 ps and 43.8 ps, no better than the pmos alone. Shown by hand runs of the full replica deck at ff (trims 0 and 63) and at ss (trim 0), schematic, and by a chain of fan-out-one stages with seven units of each load type on stages 3 to 10, timed over ten stages at ss and ff.

Replica: trim carry step over 1 ps at ss with slvt loads
--------------------------------------------------------

With the three-fin slvt pmos unit and bits 0 to 2 placed as before (four units on even nodes, three on odd ones, like bit 3), the largest trim step at ss was 1.021 ps, at the carry from 7 to 8, against at most 1.0 ps. The pmos gate loads the even nodes, which rise with the rising launch, about 0.94 ps a unit, and the odd nodes about 0.6 ps, so the carries follow the balance of even and odd units. Bits 0 to 2 now hold five even and two odd units (bit 0 on s6, bit 1 on s7 and s8, bit 2 on s4, s5, s8 and s10). Short runs at ss then gave steps of 0.949 ps (0 to 1), 0.651, 0.944, 0.886, 0.740 (7 to 8), 0.530 (15 to 16) and 0.220 ps (31 to 32). Moving the seven units to distinct nodes with the old balance gave 1.076 ps, and bit 0 on an odd node 1.408 ps. Shown by the replica bench's hand run at ss and short runs of the replica deck at ss for each placement (schematic).

Replica: off trim loads in the shortest path at ss
--------------------------------------------------

The shortest path at ss (entry above on fan-out-one fixed stages) missed by 8.9 ps, and about 53 ps of its 163.3 ps was the off lvt nmos and pmos gate loads of the trim. The calibration needs a span of only the tap step plus about 15 ps at ff, where the old loads gave 49.5 ps. The trim unit is now a three-fin slvt pmos gate, which cut the off loads to about 38 ps at ss and the span at ff to 43.8 ps. At ss the shortest path with clock-to-q and setup is now 148.4 + 31.6 + 14.0 = 194.0 ps at nominal supply (at most 198) and 161.1 + 34.0 + 15.5 = 210.7 ps at 0.95 of it (at most 216). At ff the longest is 358.8 + 17.4 + 8.7 = 384.9 ps at nominal supply and 368.9 ps at 1.05 of it (at least 350). The tap driver and the flop were left as they were. Shown by hand runs of the replica bench at ss and ff (schematic).

sens_cal: cal_fail on a vote past an end code
---------------------------------------------

sens_cal raised ``cal_fail`` whenever its filter counter reached its limit pointing past code 0 or code 15, so a replica whose best code is an end code failed calibration although that code passes. No bench had such a replica, because the spine bench's best codes lay between 4 and 10. A vote past an end code now keeps that code as done. The old sens_cal failed the four new logic bench cases whose best code is below 0, at 0, at 15 and above 15 (``make logic`` on a copy with the old ``rtl/sens_cal.sv``, 4 of 40 cases failed).

sens_cal: a worse neighbour erring at trim 0 failed calibration
---------------------------------------------------------------

With the end code kept, the calibration model still ended in ``cal_fail`` at 3.0 GHz for a replica whose path slows by 0.1 %/% of supply, below the ring's sensitivity at code 0, so that its best code is 0. The model takes the largest tap at which trim 0 passes at code 0, so the edge at code 0 lies near trim 0, and code 1, which tolerates less, erred even at trim 0. sens_cal took any code that erred at trim 0 as the always-errs case and failed. A code that errs at trim 0 now has no edge and loses the round's vote, and ``cal_fail`` rises when neither code of a round has an edge. The model then settles on code 0 at 3.0, 4.0 and 4.5 GHz with those figures, and on code 15 with a path of 3.0 %/%. Shown by a hand run of ``nowdroop.calibration.calibrate`` on the unit tests' linear figures (path sensitivity 0.1 %/%), model with sens_cal in Verilator.

Replica bench: setup on a kit buffer's clock
--------------------------------------------

The setup search clocked its 32 flop copies from a kit BUFx4, while the replica's flops take their clock from the spine's last stage, which also drives 250 fF of core clock wiring. Clocked from the spine, the setup time is 1.09 to 1.69 ps shorter at tt, 1.06 to 1.65 ps at ss and 0.89 to 1.46 ps at ff over 0.95, 1.00 and 1.05 of the supply, beyond the 1 ps that would have let the buffer stand. It also changes less with the supply. The calibration model's fmax gain at 4.0 GHz falls from 4.40 to 4.20% at tt and from 5.37 to 5.15% at ss, and the best code at tt and 4.0 GHz moves from 6 to 5. At ff calibration at 4.0 GHz now ends on the best code, 5, in place of 6, and the gain rises from 3.38 to 3.52%. The setup decks now clock the flops from the spine, starting their leads 85 ps earlier and refining twice, for about 100 s of ngspice CPU a corner against 50 s. An added 17 fF on the spine's output, an estimate of what the 29 clock pins beyond the replica's three present in those decks, moved the setup time by 0.06 ps at tt. Shown by ``python3 benches/pllbench/replica.py setup_clock CORNER`` (tt and ss on e54aeef, ff on b893307, schematic), by the spine bench at tt and ss on afd32dc and at ff on b893307, and by the calibration model on those runs' figures with the buffer's setup times, which gives back the CI run's codes and gains.

PFD bench: paced gain deck stopped at the start
-----------------------------------------------

The PFD gain deck was paced with windows around the clock edges only, so that its step could grow to 20 ps everywhere else. It stopped with "timestep too small" at node ref 0.34 ns into the run, because the PFD's operating point has up and dn high and the reset under way, so gates switch from the first step. The pace window now also covers the start up to the first edge, as in the spur deck, and the run goes through in 10.7 s of ngspice CPU against 35.5 s at a 1 ps step, with every pulse width within 0.005 ps. Shown by hand runs of the PFD bench at tt.

Noise bench: impulse sensitivity at a 2 ps step
-----------------------------------------------

The impulse sensitivity run was tried at a 2 ps maximum step in place of 1 ps. It took 58.7 s of ngspice CPU against 127.9 s at tt, but the ring's white phase noise rose by 5.3%, its flicker corner by 6.5%, the rms of the impulse sensitivity by 8.8% and its mean by 45%, so the run keeps 1 ps. Shown by hand runs of the noise step at tt on the ring bench's 4.0 GHz lock point (band 0, 0.3587 V).

Sensitivity: one ripple cycle and a tenth too short at 3 GHz
------------------------------------------------------------

The supply sensitivity decks were cut from 2 ns of settling and one and a half ripple cycles to 2 ns and 1.1 cycles. The middles of the ring's periods, which start half a period after the settling time and end before the last whole period, then span barely more than a ripple cycle at 3 GHz, and the measurement refused the synthetic 4 GHz ring of its own unit test as shorter than a cycle. The decks now settle for 1 ns and run one and a quarter cycles (9.33 ns against 12 ns). Shown by the unit tests of the sensitivity measurement and by the 12 ns traces of the decks at tt cut at each length.

Spur: the loop's pace at ff
---------------------------

The spur deck was first paced as the loop's settling run is at tt, with about 1.6 ps steps around each clock edge and up to 20 ps between. At tt and ss its ripple came within 0.5% and 1.6% of the 2 ps runs, but at ff and 0 C the net charge of the measured cycles wandered by up to 0.015 fC from cycle to cycle, against none at 2 ps, the secant settled on fb 0.854 ps behind ref against 0.742 ps, and the ripple was 0.431 uV against 0.519 uV (-96.1 against -94.5 dBc). With about 1.1 ps steps in the windows the charge held within 0.0009 fC, fb settled at 0.868 ps and the ripple was 0.485 uV (-95.1 dBc), so a cold corner takes the finer pace, as the settling run does at ff. Shown by hand runs of the spur step at ff on the 4.0 GHz lock point of the loop bench's fit (band 0, 0.3279 V, 4.54 /V).

Top level: one port buffer on the merged modulator's code net
--------------------------------------------------------------

The ten cycles first ran ``pll`` with every code bit tied to one net behind a single ``BUFx2_ASAP7_75t_R``. Each unit's latch is transparent while slew is low, and the merged unit's keepers, fifteen times one fin behind a 30-fin pass gate, overpower the buffer's 6-fin output stage. The op run settled at a false point with code at 0.30 V, and the merged plate rose to 0.70 V in the first nanosecond of the transient, which lifted vctrl to 0.61 V once the start clamp let go. The ten cycles then started 1.03 ns out of phase and vctrl fell by 80 mV. Fifteen units each have a buffer of their own, so the merged unit's code net is now driven by one buffer of fifteen times the fins, generated from the kit's cell in the same way as the merged unit. Shown by a hand run of the ten cycles at tt on a13b407 (band 2, 0.3520 V, schematic) and a 1.6 ns rerun of its deck with the plate, code and latch nodes written out.

Top level: the ten cycles at ff cost more with the port buffers
----------------------------------------------------------------

The whole-PLL decks drive every controller output through its own ``BUFx2_ASAP7_75t_R``, which with pll's hold gate adds 94 devices to the 676 of the former ten-cycle deck, and the reset is released at 2 ns instead of 5 ns to pay for them. At tt the two decks, run side by side by hand at band 2 and 0.3520 V, took 522.2 s (former) and 523.1 s (pll on 4454096) of ngspice CPU for the transient, and 593.6 s and 581.2 s with the op run and the oscillator probe. At ff, side by side at band 0 and 0.3279 V, they took 585.7 s and 819.6 s, and 653 s and 886 s with the op run and probe. The machine was shared with other work, so those CPU figures are loose, but 8 ns of each ff deck with ``rusage all`` gave 14,917 and 15,344 Newton iterations over 4,025 and 4,059 time points, so the ff deck costs about 9% more on its device count and length alone. The op run of the ff deck also needs source stepping and takes 14 s against 3.5 s. The miss at ff is open. Shown by hand runs of ``transistor_cycles`` at tt and ff on b5e32fb and 4454096 (schematic).

Noise bench: pump code bit on a floating net
--------------------------------------------

The pump's noise deck tied each set bit of the current code to a node written as ``{vdd}``. In a node's place ngspice does not evaluate the parameter, so the bit sat on a new net that nothing drove, and its voltage was set by gate leakage and the solver's gmin. In the deck at the lock voltage that net settled at 0.44 to 0.49 V over the corners and crossings. At ss, 0 C and 0.665 V with passives +20% it sat at 0.439 V, only 0.148 V above the sink bias, against a threshold of 0.298 V. The pass switch of the four-unit sink leg (2 fins of nmos_lvt) then conducted only 0.5 uS. Its channel noise, about 174 nV/rtHz on the gate of the 32-fin sink, gave 106 of the 107 pA/rtHz at 1 MHz, and 3.49 ps of the 4.40 ps jitter estimate at that crossing. No device in the pump's current path leaves saturation there: the sources keep 0.266 V across them against a saturation voltage of 0.097 V, and the sinks 0.310 V against 0.093 V. The deck now ties the code bits to the vdd net, and a unit test checks that every pin of the pump reaches a source, ground or the bias. The pump's netlist is unchanged. With the bit driven, the pump's noise with up and dn on is 12.6 to 16.3 pA/rtHz at 1 MHz at every corner and crossing (24.3 to 106.9 before), and the jitter estimate at that crossing is 2.79 ps. Shown by the operating point and per-device ``.noise`` contributions of the deck at each corner and crossing, and by ``benches/crossings.py --blocks pump model`` on 0ae762b.

Loop: ten cycles at ff stalled under KLU
----------------------------------------

In the clean-clone CI run on f0c6346 the ten transistor cycles of ``pll`` at ff stopped with "timestep too small" 29.55 ns into the run, on a rising reference edge, and the repeat at a 1 ps print step stopped at the same point, because the deck's largest step stays 2 ps whatever the print step. The loop bench at ff then exited without its figures, and the rows lock_corners, lock_start and model_agreement had no value there. The same deck run by hand stopped at the same time under KLU, ran through with ngspice's own sparse solver, whose fb edges matched the KLU run's to the femtosecond up to the stall, and ran through under Gear integration, whose numerical damping moved the first fb edge by 10 ps and is not used. A stopped run is now repeated with the other solver, and a cold corner starts with the sparse solver. The CI run on 650051a took the KLU run at ff, which stopped again, and its repeat with the sparse solver gave 0 count errors, a start error of +72.1 ps, an end error of +1.1 ps and a vctrl step of +0.19 mV (schematic). signoff still refused that corner's figures, because the bench's log line quoted ngspice's error text, so the line now says only that the run ended early and where its log is kept. Shown by hand runs of the CI's deck at ff, and by the CI runs on f0c6346 and 650051a.

Calibration: the k walk ends one code past an uneven peak
---------------------------------------------------------

Each round of the k walk measures the two neighbours of its code and never the code itself. On a peak at code 5 whose codes 4, 5 and 6 tolerate 37, 40 and 39 trim steps, code 6 beats code 4, so the walk moves from 5 to 6. There code 5 beats code 7, the votes turn back, and the reversal rule ends calibration on code 6, one code from the best. The code error of 1 that the spine bench prints at ss and ss_wire2x is put down to this rule, but the error tables of those corners were not examined here. The walk with the phase mode off is kept as it was, and the logic bench's ``calibration_uneven_peak`` is listed as a miss. In a copy of c1aca9a whose mode-off calibration went on from the settled code with the k half of the phase walk, every one of the 51 logic bench cases passed, the uneven peak ended on code 5, a calibration took about 0.3 ms longer, and of the calibration unit tests only the one that expects code 6 failed, so that walk would also serve the mode off. The phase mode's walk keeps the centre's own edge and moves only to a neighbour that tolerates more, so on the same peak it ends on code 5 (``phase_calibration_uneven_peak``). Shown by ``make logic`` on 5d21081 and by the sens_cal harness's unit tests.

Phase walk: Icarus refuses an enum from a conditional expression
----------------------------------------------------------------

The first phase walk chose its next measurement with a nested ``? :`` on the side enum, and an end state with ``? Fail : Done``. Verilator and Yosys took both, but Icarus 13 stopped the reset test with "This assignment requires an explicit cast", because the conditional of two enum values has the base type in Icarus. Both choices are now written as ``if`` and ``else``. Shown by the Icarus build in ``make logic``.

Phase mode: the walk stops beside a diagonal ridge
--------------------------------------------------

A lag lowers the coupled part of S by about cos(lag), so the code that matches the path in magnitude rises with the phase code, and the longest tolerated trim runs along a diagonal of the (phase, code) plane. The phase mode's walk compares the centre with its neighbours in the code and then in the phase code, one axis at a time, and stops where neither improves. At ff and 4.0 GHz it stopped at phase 1, code 5 (19 trim steps before the first error, 4.60% of fmax gain), whose four neighbours tolerate 16 to 18 steps, while phase 2, code 6 tolerates 21 and gives 5.45%. The same happened at 4.5 GHz (phase 1, code 6 against phase 2, code 7). Both stay within the phase_calibration row (one code), but tracking_share at ff fell to 82% against about 97% at the best pair. A walk that also tries the two diagonal neighbours along the ridge (code and phase code both up, or both down) ends on the best pair in both cases when it is run in Python over the same window tables, and changes nothing at tt and ss. That change was then made in sens_cal (ded076c), and in the clean-clone CI run on 6253afd the walk at ff ended on the best pair at 4.0 GHz (phase 2, code 6) and at 4.5 GHz (phase 2, code 7). At ss the remaining distance of one code has another cause: codes 8 and 9 at 4.0 GHz, and 9 and 10 at 4.5 GHz, first err at the same trim (33 and 28 steps), so the replica cannot tell them apart at a trim step of 0.95 ps and the walk keeps the code it reached first. Shown by the spine bench by hand at tt, ss and ff on 88f57e7 (schematic, and model with sens_cal).

Phase filter: 450 ohm short of margin at ff
-------------------------------------------

The phase filter was first built with steps of 150 ohm (Rphase0 150 ohm, Rphase1 300 ohm) into 2 pF a unit, a little above the 400 ohm of the design review's fix P1. At ff, where the passives are 20% low and the lag is smallest, phase code 3 lagged phase code 0 by only 27.1 degrees at 150 MHz, code 15 and 4.0 GHz, against the 25 that the row phase_range needs. The lag follows atan(w R C) with an effective C of about 1.65 pF at ff, below Cf + Cu (1.89 pF). The steps are now 180 and 360 ohm (540 ohm in all), which give 31.5 degrees at ff, 40.1 at tt and 48.5 at ss. Shown by ``python3 benches/pllbench/spine.py CORNER --phase-sweep`` at ff on both sizes (schematic).

Phase filter: bypass switches moved calibration at tt
-----------------------------------------------------

At phase code 0 both bypass pmos devices conduct, and their resistance in series with Cf lags the coupled supply a little. With 800 fins each (13.5 ohm at ss and 105 C) the lead of S at code 15 and 4.0 GHz fell from 17.1 to 15.1 degrees at tt and from 14.0 to 10.5 degrees at ss. The calibration model at tt and 3.0 GHz then settled one code above the best code (code_error 1 against 0 in the CI run on ce496cc). The bypasses are now 1600 fins each, which leave a lead of 16.0 degrees at tt and 12.2 at ss. The calibrated codes at tt are those of the CI run again (4, 6 and 6), and the settled pull-up at phase code 0 is 162 ohm at ss against 149 ohm without the filter (200 allowed). Each phase bit now drives 15 x 1600 fins of gates from one port buffer, with 10 to 90% edges of about 4.5 ns at tt. Shown by the spine bench at tt through ``signoff sim`` on both sizes, and by the modulator's drive deck by hand at ss, tt, ff and the crossings (schematic).

Calibration: a reversal kept the code past the replica's peak
-------------------------------------------------------------

In the CI run on 582b19e the k walk ended on code 9 against a best code of 8 at ss and ss_wire2x at 4.0 GHz, and on code 6 against 5 at ff at 4.0 GHz, and the phase mode then kept (0, 9) at ss. The replica's edges show why. Codes 8 and 9 at ss both tolerate 31 trim steps, and codes 5 and 6 at ff both tolerate 14, so the replica cannot tell them apart at its trim step of 0.95 and 0.78 ps. A round never measures its own code, so at code 8 the walk compared 7 (30 steps) with 9 (31) and moved to 9. There the votes turned back, and the reversal rule ended calibration on code 9 without comparing it with code 8. The same rule ended ``calibration_uneven_peak`` on code 6, and the tie explains the code error of 1 at ss, which an earlier note put down to the uneven peak. A reversal now ends on the longer edge of the two codes last stepped between. On a tie it ends on the side that falls more slowly, judged by the next code out on each side, and on the lower code when those tie too. sens_cal keeps the edge of the code it moves to and the score of the code beyond the one it leaves, so the rule needs no further window.

With that rule the walk ends on the code with the replica's longest edge at every point of the four corners. The code that stays one from the best is then the replica's own ranking, because the replica's path at its tap differs in shape from the core path. At ss and 4.5 GHz code 10 tolerates 27 steps and the best code 9 tolerates 26, and the replica's own path (tap 0, trim 26.5) gains 6.16% at code 10 against 5.98% at code 9, while the core path gains 5.51% and 5.72%. At tt and 4.0 GHz code 5 tolerates 16 steps and the best code 6 tolerates 15. The old walk ended on 6 there only because it stepped past the replica's peak, so code_error at tt goes from 0 to 1. In the phase mode, ff at 3.0 GHz ends on (3, 5) with 30 steps against 29 at the best pair (2, 5), and tt at 3.0 GHz on (1, 4), which ties with (1, 5) and the best pair (2, 5) at 33 steps and lies 0.01% of fmax from it. Shown by the calibration model with sens_cal on the figures printed by the CI run on 582b19e, before and after the change (ed5f59c), and by ``make logic`` on 268f587.

Divider bench: a search cap reported as the divider's limit
-----------------------------------------------------------

The divider bench looked for the highest input frequency on a grid from 4 to 12 GHz and tried the top first. The divider divided at 12 GHz at every ratio and corner, so divider_fmax_ghz was 12 everywhere and divider_headroom (29.8% at tt and 13.0% at ff in the CI run on ce496cc) was the grid's top over the ring's highest frequency, not the divider's limit. A faster ring at ff would have failed the row on a divider that still divides. The bench now searches rungs about 25% apart from 4 to 32 GHz. Ratio 13 climbs from 20 GHz until it fails, and every other ratio is tried at the highest rung that ratio 13 divided and goes lower only if it fails there. divider_fmax_ghz is the highest rung that every ratio divides, and the bench prints the rung where the divider failed, or that the figure is a lower bound when every ratio divides at 32 GHz. Ratio 13 leads because the odd ratios fail first: only the first 2/3 cell runs at the input frequency, and it divides by 3 where n0 is set. At ss, n = 13, 15 and 17 failed at 20 GHz while n = 12, 14, 16 and 18 divided. A run whose fb stops now counts as a failure of the divider, where ngspice's failed measures used to stop the bench. Every ratio divides at 20 GHz at tt (n = 13 fails at 25 GHz), at 25 GHz at ff (fails at 32 GHz) and at 16 GHz at ss (fails at 20 GHz). Shown by hand runs of ``benches/pllbench/divider.py`` at tt, ff and ss on 401fa72 and of single ratios at ss and ff (schematic).

Second cut: the pump's noise grew four times with its current
--------------------------------------------------------------

The second cut doubles the pump's current at the same current densities, so that its noise current rises by the square root of 2 while the filter's impedance halves. A block bench run at tt through ``signoff sim`` early in the second cut printed the pump's white noise, averaged over the reference period, at 1.07e-23 A^2/Hz against the first cut's 2.63e-24, four times instead of two, and the reference's noise reaching the legs at twice the mirror ratio was taken as the cause. The bias was then rebuilt at 15 uA with every device doubled and every resistor halved, and the reference diode and the replica were doubled (064f28f). The pump's white noise fell to 8.3e-24 A^2/Hz, still 3.2 times the first cut's, and its part of the jitter at tt from 0.621 to 0.554 ps, short of the 0.44 ps that an even scaling would give (by hand on 064f28f, schematic, model estimate). The tree of that first run is not in the history. 507d586 already holds the 15 uA bias and the 16-fin reference diode and gives the same 8.31e-24 A^2/Hz as 064f28f (``benches/pump_noise.py --first 507d586`` at tt), and the bias block and the reference diode give less than 0.3 pA/rtHz of the pump's noise in every build, so the reference was never the main cause.

The cause is the pass switches of the pump's current register. Broken down by device with up and dn on at tt and 1 MHz, the pump's noise grew 2.95 times in power (14.25 to 24.49 pA/rtHz), and every group that carries more than 1% of it grew twice, as the scaling gives, except the pass switches of the four-unit legs (Npass_n and Npass_p of xcode2), which grew four times, from 9.85 to 19.70 pA/rtHz, and gave all of the excess. A pass switch carries no current and lies in series with its leg's gate, so its thermal noise voltage reaches that gate whole. The second cut doubled the legs' gm and kept the 2-fin switches, so the same voltage drove twice the noise current. The reset pulse, 56.5 ps against 53.3 ps from the PFD's doubled output stage, gives the remaining 1.06 of the 3.16. Every pass switch now has 4 fins, twice the first cut's with its legs. The pump's noise with up and dn on is then exactly twice the first cut's at 1 and 10 MHz in every group (20.15 pA/rtHz at 1 MHz), and its white noise averaged over the period 5.57e-24 A^2/Hz, 2.12 times. Shown by ``make pump-noise`` at tt (``benches/pump_noise.py``, per-device ``.noise`` contributions of the block bench's pump noise deck at each cut's 4.0 GHz lock point, 0.352 V and 0.350 V in band 2, the first cut's netlist from 582b19e, schematic), on bebc4d5 with the 2-fin switches and on f7d6e2f with the 4-fin ones, and by the final CI run's jitter rows.

Second cut: the sensitivity deck's operating point at tt
--------------------------------------------------------

With the pump's reference and replica doubled, the block bench's sensitivity deck at tt, 4.0 GHz and code 0 stopped before its first time step: the operating point under .ic failed on a singular matrix at the dump buffer's input device, at both time steps that the bench tries. The same deck at 3.0 and 4.5 GHz, and at ss, ran through. A 1 Tohm shunt on every node (``.option rshunt=1e12``) lets it converge and draws under a picoampere at any node. The deck now carries the option, in both the block and the spine bench. Shown by the deck by hand with and without the option at tt (schematic).

Second cut: the guard deck's operating point at ss and 0 C
-----------------------------------------------------------

With the PFD's output stage doubled, the guard deck at the crossing ss_cold (ss, 0 C, 0.665 V, passives 20% high) stopped before its first time step at both of its steps: dynamic and true gmin stepping and source stepping all gave up on the operating point (singular matrix at a node of the guard's delay cell, then "trouble with node ref"). The same deck with the first cut's PFD converged, while three sizes of the output stage between the two cuts (output devices of 2 to 4 fins) failed in the same way, so the cause lies in the path that ngspice takes to the operating point rather than in one size. With ``.option noopiter``, which goes straight to gmin stepping, the operating point converged and the reset pulse came out 69.9 ps, and with a 1 Gohm shunt on every node 70.2 ps. The guard deck now makes a last attempt at 4 ps with noopiter after both steps stop. At the four corners of sign-off the deck runs through at its first step. Shown by the guard deck by hand at ss_cold on 5d1e62b's netlists with the first cut's PFD and three sizes of the output stage, and by the crossing ss_cold on f7cee44 (schematic).

Second cut: CI run on 5d1e62b, the settling run's pace and the logic bench's precharge
--------------------------------------------------------------------------------------

The clean-clone CI run on 5d1e62b ended SIGNOFF FAIL for two causes. At tt the loop bench's settling run stopped at the 12 ps pace at 10 ns, and at ff at the 8 ps pace at 114 ns, both with ngspice's "timestep too small" on the stand-in oscillator's phase node, and both ran through when the bench repeated them at 8 and 6 ps (settled errors 13.4 and 9.0 ps). signoff voids a bench whose output reports an ngspice error, even one that a repeat recovers, so the lock rows at tt and ff gave no value. The settling run now starts at 8 ps, and at 6 ps at ff, the paces that ran through. In the same run the logic bench failed its seven cold starts: its behavioural precharge still took the first cut's 1.5 kohm switch into C1, which the second cut doubled, so vctrl stood at 0.325 V instead of 0.35 V at the first band count. It now takes the switch at its budget of 750 ohm, and ``make logic`` on c03bdba passes all 58 cases. The run on 5d1e62b printed 46.8 minutes and 303.7 CPU-minutes, with the corner crossings and two tuning plots sharing the machine for part of its time.

Warm restart: the logic bench's plant kept the first ring's bands
-----------------------------------------------------------------

The behavioural PLL of the logic bench still took its band centres and K from the first cut's ring (2.50 to 5.21 GHz at vmid, adjacent bands 8 to 16% apart, K 3.47 /V), where the second cut's ring runs 3.89 to 4.36 GHz at vmid with bands 1.2 to 2.1% apart and K 4.29 to 4.74 /V at tt. With those bands the trial of a stored band, which accepts a count of 63 or 64, would have refused the search's own band at N = 15 and 17, so the bench would have tested the warm restart on a ring that no longer exists. The cold-start cases had passed on it because the search itself does not depend on the spacing. The plant now takes the second cut's band centres at vmid and K at the three lock points, from ring runs by hand at tt on the ring netlist of 507d586, unchanged since (schematic), and a unit test holds the spacing to one count of 64 or so and 3.0 to 4.5 GHz inside the pump's window. Shown by ``make logic`` on b1277b2 (83 cases, none failed).

CI: CPU over its aim of 200 CPU-minutes
---------------------------------------

From the first transistor loop to the second cut, every clean-clone ``.ci/run`` on the machines of the design work printed more CPU than the aim of 200 CPU-minutes, which keeps a 2-core machine within CI's 120 minutes: 285.5 to 319.8 CPU-minutes before the phase shift, 273.5 to 324.5 CPU-minutes and 40.4 to 49.4 minutes from f0c6346 to 582b19e, and 303.7 to 313.5 CPU-minutes and 40.8 to 46.8 minutes for the second cut (5d1e62b, 99791f3, 793cbe3). Most of it was ngspice (260 to 283 CPU-minutes), and a ring deck at tt took 11.3 s of CPU alone, 14.3 s with two copies running and 17.9 to 18.3 s with four, six or eight, so the same decks cost far more on a busy machine, and fewer ngspice slots would save no CPU. The locked figure names keep the four benches apart, because signoff takes a figure BENCH.NAME only from the bench named BENCH (shown with a scratch configuration outside the project), so the merged bench of the architecture could not be used, and the CPU was cut inside the benches instead: operating-point presets, narrower pace windows, a merged modulator where every unit holds one code, a 1 ns start clamp, steps side by side, one ngspice slot a core granted in the order asked with the loop bench first, preset switch flops, a 23 ns switch sequence, every bench command started at once, the flow fault stopped after synthesis, 2 ns sensitivity decks, a 2 ps tuning grid where not cold, a one-fit lock in the spine bench, the unit tests beside signoff, ring runs and lock fits of 2.5 ns, sensitivity decks of 1 ns and 1.25 ripple cycles, spur, PFD gain and reset-pulse decks paced at the clock edges, 3 ps switch runs where not cold, the sparse solver first for the ten cycles at a cold corner, the guard deck at a 4 ps largest step and the holdover corner's steps side by side. Passive OpenMP waiting in the flow changed nothing (1,660 against 1,690 CPU-s), and the ten cycles at a 3 ps largest step stopped at ff on a reference edge, so neither was kept. At tt the last cuts took the ring over bands from 314 to 190 s, the loop bench's lock fit from 94 to 38 s and the glitch bench's from 122 to 55 s, the sensitivity decks from 174 to 153 s, the spur deck from 131 to 86 s, the PFD gain deck from 36 to 11 s, a switch run from 150 to 103 s and the guard deck from 132 to 72 s, and the faults check fell from 164 to 93 s. Every range, overlap, K and S0 stayed within 0.01%, the worst sensitivity at code 15 moved by 0.4%, the shortest pulse by at most 0.1 point from the 2 ps runs of e0aa821, t_guard, t_late and the returned charge's pulses by at most 0.2%, and the reset pulse from 53.4 to 54.9 ps at tt, inside the guard's budget of 40 to 80 ps (hand runs at tt, and at ff and 105 C for the guard). In the clean-clone runs on 582b19e and 99791f3, each bench's ngspice CPU a corner was 1,048 to 1,523 s for the block bench, 1,379 to 1,815 s for the loop bench, 485 to 826 s for the glitch bench and 656 to 775 s for the spine bench, and the second cut's scalings moved them within the machine's spread of 5 to 15% from run to run. On an 8-core machine with nothing else running, the clean-clone runs of the warm restart's work printed 22.1 minutes and 165.1 CPU-minutes and then 19.3 minutes and 144.4 CPU-minutes for the same benches, with the warm restart's model, calibration and logic cases added. Their commits (5812cdc and 70db9e8) were lost with the checkout that held them, and the same work was committed again as b1277b2. The clean-clone run on 41e48e9, with the area, the pump's pass switches and the paced bias deck, printed 19.6 minutes and 147.8 CPU-minutes (124.4 CPU-minutes of ngspice). Shown by those CI runs.

Warm restart: Icarus refused the table's unpacked arrays
--------------------------------------------------------

The first ``warm_table`` kept its bands, codes and phase codes as unpacked arrays and copied them whole in its next-state logic. Verilator and Yosys took it, but Icarus 13 stopped the reset test at elaboration ("the type of the variable doesn't match the context type"), so the logic bench failed before its Icarus step. The arrays are now packed (``logic [Entries-1:0][2:0]``), which every tool of the bench reads, and the reset test checks every table read. Shown by ``make logic``-style runs of the logic bench by hand before dbbd155, and by ``make logic`` on b1277b2.

Area: a thin-oxide C1 would leak onto the control node
------------------------------------------------------

The area estimate prices C1, C2, Cmid and Cf as MOS capacitors of the kit's thin-oxide devices, and the sweep that gives their capacitance per fin also gives their gate current. At tt a pmos_slvt C1 of 280 pF would leak up to 5.7 uA over 0.20 to 0.50 V, and C2 up to 8 nA. The pump's held leakage on that node stays below 6 nA for the holdover row, and in lock the pump would have to return up to 5.7 uA, a static phase offset of several percent of the reference period. The kit has no thick-oxide device, so C1 and C2 must be metal capacitors, which the datasheet prices at 24,361 and 35 um2 beside the MOS figures. The netlists keep ideal capacitors, so every simulated row holds for that build. Shown by ``make moscap`` on b361d1c (tt only) and ``make area`` on f7d6e2f.

Mismatch: the bias's offsets move the pump current by 64%
---------------------------------------------------------

The spur runs over the glitch bench's three mismatch seeds put a 15 mV sigma threshold offset on every device of the PFD, guard, bias, pump, filter, modulator and vco_bias. With seed 2 the bias's own offsets raise the pump's up and dn currents to 124.4 and 122.5 uA at tt, against 75.8 uA with no offsets, and with seed 3 the pump's mirrors leave 79.9 uA up against 60.2 uA down. The loop's bandwidth follows the pump current, and the model on the typical plant at 4.0 GHz gives 17.9 MHz at 124 uA against 10.3 MHz at 75.8 uA, past the 16 MHz of bandwidth_high. The loop rows run with no offsets, as signoff's corners do, so no row shows it. It is not mended. A mend needs the bias and pump mirrors at a higher overdrive, which the 0.7 V supply leaves little room for, or a trim of the pump current against its reference at start-up, and the case stays open (``pump_mismatch`` on the open items, design review case M1). Shown by op runs by hand at tt with seeds 2 and 3 on 94ec2b8 and by the model's bandwidth by hand at both currents (schematic, model estimate).

CI run on cc862dc: the bias settling deck stopped at ff
-------------------------------------------------------

The clean-clone CI run on cc862dc, the first with the pump's 4-fin pass switches, ended SIGNOFF FAIL. At ff the block bench's first pump deck, the bias's settling from its enable edge, stopped 14 ps into the edge with ngspice's "timestep too small" on stepb, the output of the first kit inverter that drives en, so the block bench gave no row at ff. The same deck ran through at tt, ss, ss_wire2x and ff at 105 C, and with the 2-fin switches at ff, but the step there is on a knife-edge: with the 2-fin switches it also stopped under gear integration and under paces of 100 ps. The deck took its 0.2 ns largest step through the 20 ps edge, and a 0.05 ns largest step ran through at four times the CPU. The enable edge is now paced at 20 ps from 100 ps before it to 400 ps after, as the spur and PFD decks pace their clock edges. Paces of 20 and 50 ps over four windows ran through at all five corners with both pass switches (80 runs by hand from the CI run's decks), and bias_settle_us moved by at most 0.02 ns. Every other bench of that run passed at every corner, and the faults check caught 4 of 4.

CI run on e7f7e8a: the lock check failed on the limits
------------------------------------------------------

The CI run on e7f7e8a ended SIGNOFF FAIL on the lock check alone: the locked limits had gained four rows over mismatch (bandwidth_low_mismatch, bandwidth_high_mismatch, phase_margin_mismatch and holdover_mismatch), and the project's copy still lacked them. Every bench had passed, spec 31 of 31 and faults 4 of 4. The locked file is now copied in unchanged. No bench prints the four rows' figures yet, so each stands on ``signoff/pending`` as not built, and the clean-clone CI run on f0e6501 ended SIGNOFF OPEN with the lock check at 2 of 2 and spec at 31 of 35.

Crossings: the watched run dropped the divider bench's option
-------------------------------------------------------------

The rerun of the divider and the clock switch at the corner crossings on the second cut stopped at its first divider deck. The crossings script wraps each ngspice run of a block bench to keep its log when the bench repeats a run, and the wrapper took only the deck's name, body and time-out, so the divider bench's ``measures_may_fail``, with which it judges a ratio that stops dividing, raised a TypeError. The wrapper now passes every option on, and a unit test checks that both a run with the option and one with a time-out reach ngspice as given. The rerun on 762153e then went through at every crossing. Shown by ``benches/crossings.py --blocks divider clock_switch`` before 762153e (stopped) and on 762153e (ran through), and by ``tests/test_crossings.py``.

Pump noise breakdown: shares of an excess that had gone
-------------------------------------------------------

With the 4-fin pass switches the pump's noise is twice the first cut's in every group, so the whole excess over an even scaling is a rounding residue. ``benches/pump_noise.py`` still divided each device's excess by that residue and named devices with shares of -12 to +38% as the excess, and an exact even scaling would have stopped it. An excess below 1% of the second cut's power now counts as an even scaling, for which the tables print no share and the run says that there is no excess. Shown by ``make pump-noise`` at tt on f7d6e2f and on 06bbc82, and by ``tests/test_pump_noise.py``.
