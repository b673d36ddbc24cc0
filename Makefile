SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt_1v20_27c
CONFIG := signoff/fostile.toml
SIM := signoff sim $(CONFIG)

.PHONY: setup rtl test lock loop ring divider signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: build/rtl/fostile_ctrl.vvp

build/rtl/fostile_ctrl.vvp: $(wildcard rtl/*.sv)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/*.sv

test: setup rtl
	$(PYTHON) -m pytest -q tests

lock: setup rtl
	$(SIM) loop --corner tt_1v20_27c
	$(PYTHON) benches/plots.py lock build/signoff/fostile.sim.loop/spec/loop/tt_1v20_27c doc/lock_transient.png

loop: setup rtl
	$(SIM) loop --corner $(CORNER)

ring: setup
	$(SIM) ring --corner $(CORNER)

divider: setup
	$(SIM) divider --corner $(CORNER)

signoff: setup rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
