SIGNOFF ?= signoff
CONFIG := signoff/furca.toml
CORNER ?= tt
PYTHON ?= build/venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
RTL := rtl/furca_ctrl.sv rtl/furca_sinc2.sv rtl/furca_logic.sv rtl/furca_cosim.sv

.PHONY: all logic sim wake calibration test signoff clean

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

# thirty mismatch samples of the calibration, recorded in doc/calibration.md; too long for CI
CALIBRATION_SAMPLES := 30
calibration: logic
	$(SIGNOFF) sim $(CONFIG) coefficient --corner tt --samples $(CALIBRATION_SAMPLES) --out build/signoff/calibration
	tclsh scripts/calibration_record.tcl build/signoff/calibration/spec/coefficient $(CALIBRATION_SAMPLES) \
		"the run \`signoff sim signoff/furca.toml coefficient --corner tt --samples $(CALIBRATION_SAMPLES)\`" doc/calibration.md

$(PYTHON):
	$(SYSTEM_PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet pytest

test: logic $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: logic
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
