# nowdroop-tracking-pll

CORNER ?= tt
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo 'an unknown commit')
HAND := build/hand
VENV := .venv
PYTHON := $(VENV)/bin/python3

# the benches that signoff starts call python3, so the environment's interpreter comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test venv unit signoff pending blocks glitch glitch-direct margins loop loop-plot tuning-plot power-sweep datasheet-rows swaps tables logic flow flow-plot crossings clean

all: loop-plot

# pinned Python packages in a virtual environment of the checkout
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# everything that CI runs
test: unit signoff pending

unit: venv
	$(PYTHON) -m pytest tests -q

# signoff starts no more bench commands than it has cores, and the benches already wait for an
# ngspice slot a core before each run (the loop's runs first), so it is given twice the cores and
# every bench command, the flow's among them, starts at once
SIGNOFF_JOBS ?= $(shell echo $$((2 * $$(nproc))))
signoff: venv
	signoff run signoff/pll.toml -j $(SIGNOFF_JOBS)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# the block bench at one corner, through signoff
blocks: venv
	signoff sim signoff/pll.toml blocks --corner $(CORNER)

# the glitch bench at one corner, through signoff
glitch: venv
	signoff sim signoff/pll.toml glitch --corner $(CORNER)

# the modulator step with the ring on transistors, to check the glitch bench's conversion through K
glitch-direct: venv
	$(PYTHON) benches/pllbench/glitch.py $(CORNER) $(HAND)/glitch_direct/$(CORNER)

# ring tuning by band over the pump's window, by hand
tuning-plot: venv
	$(PYTHON) benches/plot_tuning.py $(CORNER) doc/plots/tuning_$(CORNER).png "Ring tuning by band, $(CORNER), schematic (benches/plot_tuning.py by hand on $(COMMIT))" --folder $(HAND)/tuning/$(CORNER)

# supply power of ring and vco_bias over the whole control range, by hand
POWER_CORNER ?= ff
power-sweep: venv
	$(PYTHON) benches/power_sweep.py $(POWER_CORNER) --folder $(HAND)/power_sweep/$(POWER_CORNER)

# the margin page of the doubled wire loads, from a finished signoff run
RUN ?= the signoff run in build/signoff/pll
margins: venv
	$(PYTHON) benches/margins.py build/signoff/pll "$(RUN)"

# the datasheet's table of rows and its power plot, from a finished signoff run
datasheet-rows: venv
	$(PYTHON) benches/datasheet_rows.py build/signoff/pll "$(RUN)"

# the loop bench by hand
loop: venv
	$(PYTHON) benches/pll_bench.py loop --hand $(CORNER) --folder $(HAND)

# the controller's logic bench by hand
logic: venv
	$(PYTHON) benches/logic_bench.py --folder build/logic

# the controller through the stock OpenROAD flow by hand, and the picture of its routed layout
flow: venv
	$(PYTHON) benches/flow_bench.py --folder build/flow/bench

FLOW_RUN ?= build/flow/bench
flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_RUN)/results/asap7/pll_ctrl/base/6_final.gds doc/plots/routed_logic.png

# closed loop at a corner outside signoff, with its lock transient
loop-plot: venv
	$(PYTHON) benches/pll_bench.py loop --hand $(CORNER) --folder $(HAND)
	$(PYTHON) benches/plot_lock.py $(HAND)/loop/$(CORNER) doc/plots/lock_transient_$(CORNER).png "Settling run, $(CORNER), schematic (bench loop by hand on $(COMMIT))"

# the swap sequence: the loop on the oscillator stand-in fitted to the plan, with the other
# blocks swapped for transistors one at a time (step 0 behavioural but for the kit inverters of the
# receiver's stand-in, step 6 the settling run's set)
VCTRL ?= 0.359
swaps: venv
	for step in 0 1 2 3 4 5 6; do $(PYTHON) benches/pllbench/loop.py $(CORNER) $(VCTRL) $$step || exit 1; done

# each block's shortest bench at the corner crossings, outside signoff; the record is committed
crossings: venv
	$(PYTHON) benches/crossings.py --folder build/crossings --results doc/crossings_results.toml

# gm/ID and delay tables (committed; rerun after a kit change)
tables: venv
	$(PYTHON) sizing/tables.py

clean:
	rm -rf build .pytest_cache
