# narrow-null: build, main job and tests
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/narrow_null.toml
RUN := build/signoff/narrow_null.sim.chop/spec/chop/tt

.PHONY: all setup rtl gmid main blocks test pytest signoff pending clean

all: rtl

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

rtl: build/rtl/nn_clock.vvp

build/rtl/nn_clock.vvp: rtl/nn_clock.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

gmid: setup
	$(PYTHON) tools/gmid.py

# main job: the chop testbench at typical, its figures and a plot of OUT
main: setup rtl
	$(SIGNOFF) sim $(CONFIG) chop --corner tt --samples 0
	$(PYTHON) tools/plot_chop.py $(RUN)/chop.dat build/chop_tt.png

# block testbenches at typical
blocks: setup
	for bench in bias level_shift core filter; do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

pytest: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
