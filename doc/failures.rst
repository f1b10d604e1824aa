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
