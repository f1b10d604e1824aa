# nowdroop-tracking-pll

PYTHON ?= python3
CORNER ?= tt
HAND := build/hand

.PHONY: all test unit signoff pending blocks loop loop-plot behavioural tables clean

all: loop-plot

# everything that CI runs
test: unit signoff pending

unit:
	$(PYTHON) -m pytest tests -q

signoff:
	signoff run signoff/pll.toml

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# the block bench at one corner, through signoff
blocks:
	signoff sim signoff/pll.toml blocks --corner $(CORNER)

# the loop bench by hand (kept out of sign-off until its settling run completes)
loop:
	$(PYTHON) benches/pll_bench.py loop --hand $(CORNER) --folder $(HAND)

# closed loop at a corner outside signoff, with its lock transient
loop-plot:
	$(PYTHON) benches/pll_bench.py loop --hand $(CORNER) --folder $(HAND)
	$(PYTHON) benches/plot_lock.py $(HAND)/loop/$(CORNER) doc/plots/lock_transient_$(CORNER).png "transistors (oscillator and divider fitted)"

# the loop closed on behavioural blocks
behavioural:
	$(PYTHON) benches/pllbench/loop.py $(CORNER) 4 0.35

# gm/ID and delay tables (committed; rerun after a kit change)
tables:
	$(PYTHON) sizing/tables.py

clean:
	rm -rf build .pytest_cache
