# alstherm_dem build, sign-off and studies

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/alstherm_dem.toml
CORE_CONFIG := signoff/alstherm_core.toml
CROSSED_CONFIG := signoff/alstherm_crossed.toml
RTL := rtl/alstherm_ctrl.sv rtl/alstherm_ctrl_cosim.sv
COSIM := build/rtl/alstherm_ctrl_cosim.vvp
GMID := alstherm/data/gmid_nfet_01v8.csv alstherm/data/gmid_pfet_01v8.csv
FIT := alstherm/data/fit_typical.json
LAYOUT := build/layout/unit_array.gds build/layout/pnp_quad.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RUN ?= build/signoff

.PHONY: all rtl layout plot datasheet test test-pytest test-core test-crossed test-front-end pytest signoff conversion fit guesses gmid rotation-study logic flow cpu clean

all: rtl layout $(GMID)

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s alstherm_ctrl_cosim -o $@ $(RTL)

# drawn bipolar core, GDS from the Magic script
layout: $(LAYOUT)

$(LAYOUT) &: layout/core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@for gds in $(LAYOUT); do test -s $$gds || { tail -20 build/layout/magic.log; echo "$$gds not written"; exit 1; }; done

# picture of the drawn core, doc/core_layout.png
plot: layout
	klayout -zz -r doc/plot_core.py

# datasheet table, worked example and plots from a finished sign-off run of both configurations
datasheet:
	$(PYTHON) -m alstherm.datasheet $(RUN)

$(GMID):
	$(PYTHON) -m alstherm.gmid

gmid:
	$(PYTHON) -m alstherm.gmid

# the README's test command: pytest and the three sign-off runs side by side, once the controller and the core's
# layout are built; make -O prints each one's output whole when it ends, so the front end's run, the longest, ends
# the log with its verdict
test: rtl layout $(GMID)
	$(MAKE) --no-print-directory -j4 -O test-pytest test-core test-crossed test-front-end

# the parts of make test, which builds what they need first
test-pytest:
	$(PYTHON) -m pytest -q tests

test-core:
	$(SIGNOFF) run $(CORE_CONFIG)

test-crossed:
	$(SIGNOFF) run $(CROSSED_CONFIG)

test-front-end:
	$(SIGNOFF) run $(CONFIG)

pytest: rtl
	$(MAKE) --no-print-directory test-pytest

# the three sign-off runs one after the other
signoff: rtl layout
	$(MAKE) --no-print-directory -j1 test-core test-crossed test-front-end

# main job: a 96-cycle conversion of the whole circuit at typical, 25 C, with a progress line every 24 cycles
conversion: rtl layout
	$(PYTHON) -m alstherm.progress --watch 'build/signoff/alstherm_dem.sim.conversion/spec/conversion/*/run.log' \
		-- $(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 0

# A, B and alpha from the error bench at typical, committed with this target as their generator
fit: layout
	$(SIGNOFF) sim $(CONFIG) error --corner tt --samples 0 --out build/fit
	$(PYTHON) -m alstherm.fit build/fit/spec/error/tt/error_nodes.txt

# starting guesses of the bias and core, and of the modulator, at each corner, from power-up transients,
# committed with this target as their generator
guesses:
	$(PYTHON) -m alstherm.guesses -j 3

# behavioural loop, then the model with the ratio bench's unit currents and parameters from block runs
# at tt from 0 to 80 C, in build/rotation
ROTATION := build/rotation
ROTATION_SAMPLES := 30
ROTATION_TEMPS := 0,10,20,30,40,50,60,70,80
JOBS ?= 4

rotation-study: rtl layout
	$(PYTHON) -m pytest -q -s tests/test_rotation_order.py
	$(SIGNOFF) sim $(CONFIG) ratio --corner tt --samples $(ROTATION_SAMPLES) -j $(JOBS) --out $(ROTATION)/ratio
	$(SIGNOFF) sim $(CONFIG) model_params --corner tt --samples 0 --at temp=$(ROTATION_TEMPS) -j $(JOBS) \
		--out $(ROTATION)/params
	$(PYTHON) -m alstherm.rotation_study $(ROTATION)/ratio/spec/ratio $(ROTATION)/params/spec/model_params \
		--samples $(ROTATION_SAMPLES) -j $(JOBS) --out $(ROTATION)/check

# self-checking bench of the controller around the model, in both rotation orders, in build/logic
logic:
	$(PYTHON) -m alstherm.logic_bench

# the stock OpenROAD flow on the controller, routed, at the slow and fast corners, in build/flow
flow:
	$(PYTHON) flow/run_flow.py

# CPU time of the whole-circuit 96-cycle conversion at typical (ngspice and the post script together)
cpu: rtl layout
	/usr/bin/time -f "cpu: %U s user, %S s system, %e s wall" $(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 0

clean:
	rm -rf build spec
