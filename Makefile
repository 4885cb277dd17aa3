# Oranis-Ring: build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CORNER ?= tt
WRING ?= 1

.PHONY: all setup test unit signoff loop loop-full loop-start vco pd logic noise drift crossings lengths tuning datasheet flow logic-layout clean

all: model

include model/model.mk

setup:
	bash .ci/setup

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/pll.toml -j $(JOBS)
	$(PYTHON) benches/cpu_report.py build/signoff/pll

test: all unit signoff

# The bench is run directly so that its progress lines show; make test judges it through signoff.
loop: all
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py

vco pd logic noise drift: all
	$(SIGNOFF) sim signoff/pll.toml $@ --corner $(CORNER)

loop-full: all
	$(PYTHON) benches/loop_full.py --corner $(CORNER) --wring $(WRING)

# run 2's free run at ff with VCTRL moved, run 1 at tt at three REF duties; writes doc/loop_start.rst
loop-start: all
	$(PYTHON) benches/loop_start.py

crossings: all
	$(PYTHON) benches/crossings.py -j $(JOBS)

# one long device beside the stacked 20 nm gates it stands for; recorded in doc/blocks.rst
lengths:
	$(PYTHON) benches/lengths.py

# about 64 oscillator runs; writes doc/plots/tuning_tt.png
tuning: all
	$(PYTHON) doc/plots/tuning.py

# the logic through the stock ORFS flow into build/flow/, then its slack, routing and power
flow:
	$(PYTHON) benches/flow.py

# draws doc/plots/logic_layout.png from the last flow run's GDS, with KLayout's Python
logic-layout:
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} doc/plots/logic_layout.py

# rewrites doc/datasheet.rst and README.md's results table from the last sign-off run
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/pll

clean:
	rm -rf build
