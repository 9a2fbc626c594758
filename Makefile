SIGNOFF ?= signoff
CONFIG := signoff/furca.toml
CROSSINGS := crossings/furca_crossings.toml
CORNER ?= tt
PYTHON ?= build/venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
RTL := rtl/furca_ctrl.sv rtl/furca_sinc2.sv rtl/furca_logic.sv rtl/furca_cosim.sv

.PHONY: all logic sim wake test signoff crossings clean

all: logic

logic: build/furca_logic

# ngspice's d_cosim loads this image by name, so it keeps no .vvp extension
build/furca_logic: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

sim: logic
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNER)

wake: logic
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)

$(PYTHON):
	$(SYSTEM_PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet pytest

test: logic $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: logic
	$(SIGNOFF) run $(CONFIG)

# The page is written whatever the verdict, and the target then fails with signoff's status.
crossings: logic
	$(SIGNOFF) run $(CROSSINGS); status=$$?; tclsh scripts/crossings.tcl build/signoff/furca_crossings/spec doc/crossings.md && exit $$status

clean:
	rm -rf build
