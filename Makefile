# narrow-null: build, main job and tests
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/narrow_null.toml
RUN := build/signoff/narrow_null.sim.chop/spec/chop/tt

.PHONY: all setup rtl gds extracted drawn layout_png gmid main blocks crossings model spectrum datasheet test pytest signoff pending flow clean

all: rtl gds

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

rtl: build/rtl/nn_clock.vvp build/rtl/nn_clock_cosim.so

build/rtl/nn_clock.vvp: rtl/nn_clock.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the shared library that d_cosim loads in the transient testbenches
build/rtl/nn_clock_cosim.so: rtl/nn_clock.sv benches/include/nn_clock_cosim.v
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen ../../benches/include/nn_clock_cosim.v ../../rtl/nn_clock.sv > vlnggen.log 2>&1
	test -f $@ || { cat build/rtl/vlnggen.log; exit 1; }

# the drawn blocks, each by its own script in layout/ on the shared kit module
DRAWN := nn_core nn_gain nn_integrator nn_level_shift nn_level_shift_static

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py build/setup.stamp
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

build/gds/nn_level_shift.gds build/gds/nn_level_shift_static.gds: layout/shifter.py

# the core's extraction, with its fingers merged for the whole-circuit runs
extracted: build/extracted/nn_core_merged.spice

# what every whole-circuit run needs: each drawn block's GDS and the core's merged extraction
drawn: gds extracted

build/extracted/nn_core.spice: build/gds/nn_core.gds spice/nn_core.sp
	$(SIGNOFF) extract signoff/nn_core.toml nn_core

build/extracted/nn_core_merged.spice: build/extracted/nn_core.spice narrow_null/fingers.py
	$(PYTHON) -m narrow_null.fingers $< $@

# the committed pictures: the drawn core, and one sheet of every drawn block
layout_png: $(DRAWN:%=build/gds/%.gds)
	$(PYTHON) tools/plot_layout.py doc/nn_core_layout.png build/gds/nn_core.gds
	$(PYTHON) tools/plot_layout.py doc/drawn_blocks.png $(DRAWN:%=build/gds/%.gds)

gmid: setup
	$(PYTHON) tools/gmid.py

# main job: the chop testbench at typical, its figures and a plot of OUT
main: setup rtl drawn
	$(SIGNOFF) sim $(CONFIG) chop --corner tt --samples 0
	$(PYTHON) tools/plot_chop.py $(RUN)/chop.dat build/chop_tt.png

# block testbenches at typical
blocks: setup drawn
	for bench in bias level_shift core filter vdda_good; do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# outside CI: each block's shortest testbench at the crossings of the ranges (the VDDL watch's
# through no_vddl and sag), the chop testbench at ff, 100 C, 3.0 V with SENSE_N at -50 mV, the start
# and VDDA's late arrival at the bottom of the range at every crossing, each run 20 and 65 us longer
# than in CI for the slow settling at ss, 100 C, 3.0 V, and the mismatch samples of the gain row's
# worst point and of the chop testbench at ss, 100 C, 3.0 V
CROSSINGS := ss_hot_3v0,ff_hot_3v0,ff_cold_wcs,ff_cold_bcs,tt_bcs,tt_wcs

crossings: setup rtl drawn
	mkdir -p build/crossings
	-$(SIGNOFF) sim signoff/crossings.toml bias core filter level_shift vdda_good stb chop no_vddl sag --corner $(CROSSINGS) \
	    --samples 0 --out build/crossings/blocks > build/crossings/blocks.log 2>&1
	-$(SIGNOFF) sim signoff/crossings.toml chop --corner ff_hot_3v0 --samples 0 --at vsn=-0.05 \
	    --out build/crossings/low > build/crossings/low.log 2>&1
	-$(SIGNOFF) sim signoff/crossings.toml startup --corner $(CROSSINGS) --samples 0 --at vsn=-0.05 --at vin=0.01 \
	    --at stop=2.65e-4 --out build/crossings/start > build/crossings/start.log 2>&1
	-$(SIGNOFF) sim signoff/crossings.toml vdda_late --corner $(CROSSINGS) --samples 0 --at vsn=-0.05 --at vin=0.01 \
	    --at stop=3.8e-4 --out build/crossings/late > build/crossings/late.log 2>&1
	-$(SIGNOFF) sim signoff/crossings.toml gain --corner fast_hot --out build/crossings/gain \
	    > build/crossings/gain.log 2>&1
	-$(SIGNOFF) sim signoff/crossings.toml chop --corner ss_hot_3v0 --out build/crossings/samples \
	    > build/crossings/samples.log 2>&1
	cat build/crossings/blocks.log build/crossings/low.log build/crossings/start.log build/crossings/late.log \
	    build/crossings/gain.log build/crossings/samples.log

# the loop model against the transistors at typical, nominal and on the row's two samples
MODEL_RUN := build/signoff/narrow_null.sim.model/spec/model

model: setup rtl drawn
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# outside CI: the model's 20 ms output spectrum at 50 mV in, from the parameters of the nominal
# typical run, into the datasheet
spectrum: setup rtl drawn
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/spectrum/signoff
	$(PYTHON) tools/spectrum.py build/spectrum/signoff/spec/model/tt/model_parameters.json doc/spectrum.png \
	    --dir build/spectrum/model

# the datasheet's curves and its table, from the last whole sign-off run (make signoff)
SIGNOFF_RUN := build/signoff/narrow_null/spec

datasheet: setup
	$(PYTHON) tools/plot_datasheet.py $(SIGNOFF_RUN) doc --prefix datasheet_
	$(PYTHON) tools/datasheet_table.py $(SIGNOFF_RUN) doc/electrical.rst

# the clock logic through the stock OpenROAD flow
flow:
	$(PYTHON) -m narrow_null.flow --out build/flow

pytest: setup rtl
	$(PYTHON) -m pytest -q tests

# each drawn block on its own, the five side by side, each block's report printed whole in turn;
# then the whole circuit
signoff: setup rtl drawn
	mkdir -p build/logs
	pids=""; for block in $(DRAWN); do \
	    $(SIGNOFF) run signoff/$$block.toml > build/logs/signoff_$$block.log 2>&1 & pids="$$pids $$!"; \
	done; failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for block in $(DRAWN); do cat build/logs/signoff_$$block.log; done; test $$failed -eq 0
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# The Python and RTL tests run on one core beside the sign-offs; their report is printed when the
# sign-offs end, and either one failing fails the target.
test: setup rtl drawn
	mkdir -p build/logs
	$(MAKE) --no-print-directory pytest > build/logs/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "--- make pytest"; cat build/logs/pytest.log; \
	$(MAKE) --no-print-directory pending; \
	test $$signed -eq 0 && test $$tested -eq 0

clean:
	rm -rf build
