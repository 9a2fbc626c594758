SIGNOFF ?= signoff
CONFIG := signoff/furca.toml
CORNER ?= tt
PYTHON ?= build/venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
RTL := rtl/furca_ctrl.sv rtl/furca_sinc2.sv rtl/furca_logic.sv rtl/furca_cosim.sv
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/furca_core.gds

.PHONY: all logic layout core png sim wake test signoff clean

all: logic

logic: build/furca_logic

# ngspice's d_cosim loads this image by name, so it keeps no .vvp extension
build/furca_logic: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

layout: $(LAYOUT)

# Magic waits at its prompt after a script error, so it reads from /dev/null and the GDS is checked afterwards
$(LAYOUT): layout/furca_core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/furca_core.tcl < /dev/null > magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

core: layout
	$(SIGNOFF) run signoff/furca_core.toml

png: layout
	klayout -zz -r scripts/layout_png.py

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

clean:
	rm -rf build
