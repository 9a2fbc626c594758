SIGNOFF ?= signoff
CONFIG := signoff/furca.toml
CROSSINGS := crossings/furca_crossings.toml
CORNER ?= tt
PYTHON ?= build/venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
RTL := rtl/furca_ctrl.sv rtl/furca_sinc2.sv rtl/furca_logic.sv rtl/furca_cosim.sv
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/furca_core.gds

.PHONY: all logic logic-bench layout core edge-convergence png sim wake model model-transfer calibration sine crossings test signoff flow datasheet wake_plot model_plots clean

all: logic

logic: build/furca_logic

# ngspice's d_cosim loads this image by name, so it keeps no .vvp extension
build/furca_logic: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

logic-bench:
	$(SIGNOFF) sim $(CONFIG) logic

layout: $(LAYOUT)

# Magic waits at its prompt after a script error, so it reads from /dev/null and the GDS is checked afterwards
$(LAYOUT): layout/furca_core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/furca_core.tcl < /dev/null > magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

core: layout
	$(SIGNOFF) run signoff/furca_core.toml

# The edge bench at each corner, then its trip search again at half the step and with reltol 1e-5, to
# show that the hysteresis figure has converged. Outside CI, since it takes about 40 minutes of three cores.
EDGE_CORNERS := tt slow fast
edge-convergence: $(foreach corner,$(EDGE_CORNERS),build/convergence/$(corner).txt)
	@cat $^

# signoff sim fails on a missed row, which must not stop the finer search; a run that printed no
# figure still fails in convergence.tcl
build/convergence/%.txt: $(LAYOUT)
	-$(SIGNOFF) sim signoff/furca_core.toml edge --corner $* --out build/convergence/$* -j 1
	mkdir -p build/convergence/$*/fine
	cp build/convergence/$*/spice/.spiceinit build/convergence/$*/spec/edge/$*/cells.spice build/convergence/$*/fine/
	sed -e 's/^tran 50p 540n$$/tran 25p 540n/' -e 's/^\.option seed=1/.option reltol=1e-5 seed=1/' \
		-e '/^echo "offset_uv = /a quit 0' build/convergence/$*/spec/edge/$*/run.sp > build/convergence/$*/fine/run.sp
	test $$(grep -c -e '^tran 25p 540n$$' -e '^\.option reltol=1e-5' -e '^quit 0$$' build/convergence/$*/fine/run.sp) -eq 3
	cd build/convergence/$*/fine && ngspice -b run.sp > run.log 2>&1
	tclsh scripts/convergence.tcl $* build/convergence/$*/spec/edge/$*/run.log build/convergence/$*/fine/run.log > $@

png: layout
	klayout -zz -r scripts/layout_png.py

sim: logic layout
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNER)

wake: logic layout
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)

# the model bench at one corner, slow unless CORNER is given
MODEL_CORNER = $(if $(filter file,$(origin CORNER)),slow,$(CORNER))
model: logic layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --out build/signoff/model_$(MODEL_CORNER)
	@grep -E '^(sndr_db|model_trim_code|trim_code|first_words)' build/signoff/model_$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)/command.log

# the model's transfer at every corner, recorded in doc/model_transfer.md; too long for CI
MODEL_CORNERS := tt slow fast
model-transfer: logic layout
	for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/signoff/model_$$corner || exit 1; \
	done
	tclsh scripts/model_transfer.tcl build/model_transfer.csv doc/model_transfer.md \
		$(foreach corner,$(MODEL_CORNERS),$(corner) build/signoff/model_$(corner)/spec/model/$(corner)/furca_model.parameters)

# thirty mismatch samples of the calibration with its threshold terms, recorded in doc/calibration.md; too long for CI
CALIBRATION_CONFIG := calibration/furca_calibration.toml
CALIBRATION_SAMPLES := 30
CALIBRATION_JOBS ?= 3
CALIBRATION_RUN := build/signoff/calibration
calibration: logic layout
	COEFFICIENT_PARTS="coefficients terms" $(SIGNOFF) sim $(CALIBRATION_CONFIG) coefficient --corner tt \
		--samples $(CALIBRATION_SAMPLES) -j $(CALIBRATION_JOBS) --out $(CALIBRATION_RUN)
	tclsh scripts/calibration_record.tcl $(CALIBRATION_RUN)/spec/coefficient $(CALIBRATION_SAMPLES) \
		"the run \`signoff sim $(CALIBRATION_CONFIG) coefficient --corner tt --samples $(CALIBRATION_SAMPLES)\` with COEFFICIENT_PARTS set to coefficients and terms" doc/calibration.md

# the transistor sine at -6 dBFS over 4096 periods at tt, recorded in doc/sine.md; two and a half hours of one core, too long for CI
SINE_CONFIG := sine/furca_sine.toml
SINE_RUN := build/signoff/sine
MODEL_SNDR_TT := 74.48
sine: logic layout
	$(SIGNOFF) sim $(SINE_CONFIG) sine --corner tt --samples 0 --out $(SINE_RUN)
	tclsh scripts/sine.tcl $(SINE_RUN)/spec/sine/tt doc/sine.md \
		"signoff sim $(SINE_CONFIG) sine --corner tt --samples 0 --out $(SINE_RUN)" $(MODEL_SNDR_TT)

$(PYTHON):
	$(SYSTEM_PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet pytest numpy scipy matplotlib

test: logic $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	$(SIGNOFF) run $(CONFIG)

# The page is written whatever the verdict, and the target then fails with signoff's status.
crossings: logic
	$(SIGNOFF) run $(CROSSINGS); status=$$?; tclsh scripts/crossings.tcl build/signoff/furca_crossings/spec doc/crossings.md && exit $$status

flow:
	sh flow/run.sh

# the tables that the last `signoff run` of each configuration left
SPEC := build/signoff/furca/spec
CORE_SPEC := build/signoff/furca_core/spec
RUN ?= the runs `signoff run signoff/furca.toml` and `signoff run signoff/furca_core.toml` on commit $(shell git rev-parse --short HEAD)
datasheet:
	tclsh scripts/datasheet.tcl doc/datasheet.md '$(RUN)' $(SPEC) $(CONFIG) $(CORE_SPEC) signoff/furca_core.toml

wake_plot: logic layout $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --samples 0 --out build/signoff/wake_plot
	$(PYTHON) scripts/plots.py wake build/signoff/wake_plot/spec/wake/tt doc/wake.png

MODEL_SPECTRUM ?= build/signoff/model_slow/spec/model/slow/model_bits.txt
MODEL_TRANSFER ?= build/model_transfer.csv
model_plots: $(PYTHON)
	$(PYTHON) scripts/plots.py spectrum $(MODEL_SPECTRUM) doc/model_spectrum.png
	$(PYTHON) scripts/plots.py transfer $(MODEL_TRANSFER) doc/model_transfer.png

clean:
	rm -rf build
