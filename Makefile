SHELL := /bin/bash
HOST_PYTHON ?= python3
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
CORNER ?= tt_1v20_27c
CONFIG := signoff/fostile.toml
SIM := signoff sim $(CONFIG)
PDK_ROOT ?= /opt/pdk

.PHONY: setup rtl rtl-check driver behavioural test lock loop ring core divider model phase-noise start logic loop-op layout flow flow-plot signoff tuning-plot results minutes ramp-overlap prop-sweep replay clean

# The project is installed in editable form into a virtual environment of this clone, whose
# bin folder leads the path of every recipe, so that each clone and the bench commands that
# signoff starts import this clone's code. Run by hand, a script needs build/venv activated.
export PATH := $(VENV)/bin:$(PATH)

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --editable .
	touch $@

# Icarus needs a package ahead of the modules that import it
RTL_SOURCES := $(sort $(wildcard rtl/*_pkg.sv)) $(sort $(filter-out %_pkg.sv,$(wildcard rtl/*.sv)))

rtl: build/rtl/fostile_ctrl.vvp build/rtl/fostile_logic.vvp

build/rtl/%.vvp: $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s $* $(RTL_SOURCES)

rtl-check: setup rtl
	$(PYTHON) tb/reset_test.py
	$(PYTHON) tb/gain_test.py
	$(PYTHON) tb/monitor_test.py
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL_SOURCES); synth -top fostile_ctrl"
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL_SOURCES); synth -top fostile_logic"

behavioural: setup rtl
	for name in fast_early slow_late step_down step_up; do \
	  $(PYTHON) -m benches.behavioural.run_loop $$name --dir build/behavioural || exit 1; done

driver: build/driver/libfostile.so

build/driver/libfostile.so: driver/fostile.c driver/fostile.h
	mkdir -p $(@D)
	g++ -O2 -fPIC -shared -Wall -Wextra -Werror -o $@ driver/fostile.c

test: setup rtl driver
	$(PYTHON) -m pytest -q tests tb benches/behavioural

lock: setup rtl layout
	$(SIM) loop --corner tt_1v20_27c
	$(PYTHON) -m benches.plots lock build/signoff/fostile.sim.loop/spec/loop/tt_1v20_27c/lock_history.csv doc/lock_transient.png

loop: setup rtl layout
	$(SIM) loop --corner $(CORNER)

# the model's part of the loop bench again, on finished run folders (RUNS="folder ...")
replay: setup
	$(PYTHON) -m benches.replay $(RUNS)

ring: setup layout
	$(SIM) ring --corner $(CORNER)

divider: setup layout
	$(SIM) divider --corner $(CORNER)

core: setup layout
	signoff sim -j 1 signoff/ring_core.toml core --corner $(CORNER)

model: setup rtl layout
	$(SIM) model --corner $(CORNER)

phase-noise: setup rtl layout
	$(SIM) model --corner tt_1v20_27c
	$(PYTHON) -m benches.plots phase-noise build/signoff/fostile.sim.model/spec/model/tt_1v20_27c/jitter_spectra.json doc/phase_noise.png

start: setup layout
	$(SIM) start --corner tt_1v20_27c

logic: setup rtl
	$(SIM) logic

loop-op: setup
	$(PYTHON) -m benches.loop_op

flow:
	./flow/run.sh

flow-plot:
	klayout -zz -r flow/plot.py

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ring_core.py

# Bench runs at once for the whole IP: with eight a core every run starts at once on 8 cores,
# and the benches' nice levels (signoff/fostile.toml) give the long chains the cores first. The
# drawn blocks' configurations run beside it at the lowest priority.
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
SIGNOFF_JOBS ?= $(shell echo $$((8 * $(CORES))))
BLOCK_JOBS ?= $(shell echo $$(($(CORES) / 4 > 0 ? $(CORES) / 4 : 1)))
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: setup rtl layout
	mkdir -p build/ci
	( status=0; for config in $(BLOCK_CONFIGS); do \
	    nice -n 19 signoff run -j $(BLOCK_JOBS) $$config || status=1; done; exit $$status ) \
	  > build/ci/blocks.log 2>&1 & blocks=$$!; \
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG); status=$$?; \
	wait $$blocks || status=1; \
	cat build/ci/blocks.log; \
	exit $$status

RING_RUNS := build/signoff/fostile/spec/ring

tuning-plot: setup
	$(PYTHON) -m benches.plots tuning doc/tuning_curves.png \
	  "tt, 27 °C=$(RING_RUNS)/tt_1v20_27c_temp_27/ring_tuning.csv" \
	  "ss, 125 °C=$(RING_RUNS)/ss_1v14_125c_temp_125/ring_tuning.csv" \
	  "ss, -40 °C=$(RING_RUNS)/ss_1v14_125c_temp_-40/ring_tuning.csv" \
	  "ff, -40 °C=$(RING_RUNS)/ff_1v26_m40c_temp_-40/ring_tuning.csv" \
	  "ff, 125 °C=$(RING_RUNS)/ff_1v26_m40c_temp_125/ring_tuning.csv"

# the model's temperature ramp with bands narrowed to 15 % overlap, on the parameters that the
# model bench measured at each corner in the last make signoff
MODEL_RUNS := build/signoff/fostile/spec/model

ramp-overlap: setup rtl
	for corner in tt_1v20_27c ss_1v14_125c ff_1v26_m40c; do \
	  $(PYTHON) -m benches.ramp_overlap $(MODEL_RUNS)/$$corner/params_$$corner.json \
	    --folder build/ramp_overlap/$$corner || exit 1; done

# the model's corner job at each prop_sel, N = 6 and 12, on the same parameters
prop-sweep: setup rtl
	$(PYTHON) -m benches.prop_sweep $(sort $(wildcard $(MODEL_RUNS)/*/params_*.json)) \
	  --folder build/prop_sweep

results: setup
	$(PYTHON) -m benches.results --run "$(RUN)"

minutes: setup
	$(PYTHON) -m benches.minutes --run "$(RUN)"

clean:
	rm -rf build
