# ONEQT build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
SIGNOFF ?= signoff

.PHONY: all rtl python layout extract test controller-bench flow signoff chain datasheet-plots crossings mismatch mismatch-timer clean

all: rtl python layout extract

# Compile the controller for d_cosim
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Controller testbench with the analog model
CONTROLLER_TB := rtl/controller.sv model/oneqt_model.sv tests/controller/controller_tb.sv

# Compile the model testbench for the model bench
.PHONY: model-sv
model-sv: build/model/controller_tb.vvp

build/model/controller_tb.vvp: $(CONTROLLER_TB)
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(CONTROLLER_TB)

# Run the controller's self-checking testbench with the model, directed and on a record, for both parameter sets
controller-bench:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/controller_tb.vvp $(CONTROLLER_TB)
	$(PYTHON) tests/controller/bench.py build/rtl/controller_tb.vvp tests/cases/model/typical.params tests/cases/model/slow.params

# Run the controller through the stock OpenROAD flow on sky130hd
flow:
	bash flow/run.sh build/flow

# Draw the core in Magic, one script a cell, then assemble it
LEAVES := bias osc trimbank nandbuf divider envdet
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/oneqt_core.gds

build/gds/oneqt_core.gds: $(LEAVES:%=layout/%.tcl) layout/leaf.tcl layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout build/gds
	cd build/layout && for cell in $(LEAVES) core; do \
	  echo "layout: $$cell"; \
	  $(MAGIC) ../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1 || { cat $$cell.log; exit 1; }; \
	done
	for cell in $(LEAVES) oneqt_core; do test -s build/layout/$$cell.gds || { echo "layout: $$cell.gds was not written"; exit 1; }; done
	cp build/layout/oneqt_core.gds $@

# Extract the core and merge its parallel fingers for the benches
# The bank's switches are drawn as one finger under each MIM unit, so Magic's netlist holds more
# than three times the transistors that the models need, and the transients run about twice as fast merged.
extract: build/extracted/oneqt_core.merged.spice

build/extracted/oneqt_core.merged.spice: build/gds/oneqt_core.gds scripts/merge_parallel.py
	$(SIGNOFF) extract signoff/oneqt_core.toml oneqt_core
	$(PYTHON) scripts/merge_parallel.py build/extracted/oneqt_core.spice $@

# Install the Python package into its own environment
python: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml $(wildcard oneqt/*.py oneqt/benches/*.py)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test,plot]"
	touch $@

# Run the unit tests
test: all
	$(VENV)/bin/python -m pytest -v tests

# Run every sign-off check
signoff: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) run signoff/oneqt.toml

# Draw the datasheet's curves from the last sign-off run into doc/
datasheet-plots: python
	$(VENV)/bin/python scripts/datasheet_plots.py --runs build/signoff/oneqt/spec --out doc --commit $$(git rev-parse --short HEAD)

# Send the bit pattern through the whole chain at typical
chain: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim signoff/oneqt.toml chain --corner tt

# Each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.md
CROSSING_BENCHES := osc_modes startup trim_steps divider_rest feedthrough timer latency comparator
CROSSING_CORNERS := ss_low_20c_1v7,ss_low_20c_1v9,ss_low_50c_1v7,ss_low_50c_1v9,ss_high_20c_1v9,ss_high_50c_1v7,ss_high_50c_1v9,ff_low_20c_1v7,ff_low_20c_1v9,ff_low_50c_1v7,ff_high_20c_1v7,ff_high_20c_1v9,ff_high_50c_1v7,ff_high_50c_1v9,sf_low_20c_1v7,sf_low_20c_1v9,sf_low_50c_1v7,sf_low_50c_1v9,sf_high_20c_1v7,sf_high_20c_1v9,sf_high_50c_1v7,sf_high_50c_1v9,fs_low_20c_1v7,fs_low_20c_1v9,fs_low_50c_1v7,fs_low_50c_1v9,fs_high_20c_1v7,fs_high_20c_1v9,fs_high_50c_1v7,fs_high_50c_1v9
JOBS ?= $(shell nproc)

crossings: all
	mkdir -p build/sweeps
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/sweeps/crossings > build/sweeps/crossings.log 2>&1; \
	status=$$?; cat build/sweeps/crossings.log; \
	$(VENV)/bin/python scripts/sweep_record.py --title "Corner crossings" --config sweeps/crossings.toml \
	  --command "make crossings" --out build/sweeps/crossings --log build/sweeps/crossings.log --status $$status > doc/crossings.md

# 200 fixed-seed mismatch samples of detect, timer and trim_steps at tt, recorded in doc/mismatch.md
mismatch: all
	mkdir -p build/sweeps
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim sweeps/mismatch.toml detect timer trim_steps --corner tt --samples 200 -j $(JOBS) --out build/sweeps/mismatch > build/sweeps/mismatch.log 2>&1; \
	status=$$?; cat build/sweeps/mismatch.log; \
	$(VENV)/bin/python scripts/sweep_record.py --title "Mismatch, 200 samples at tt" --config sweeps/mismatch.toml \
	  --command "make mismatch" --out build/sweeps/mismatch --log build/sweeps/mismatch.log --status $$status > doc/mismatch.md

# 200 fixed-seed mismatch samples of the timer alone at tt, recorded in doc/mismatch_timer.md
mismatch-timer: all
	mkdir -p build/sweeps
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim sweeps/mismatch.toml timer --corner tt --samples 200 -j $(JOBS) --out build/sweeps/mismatch_timer > build/sweeps/mismatch_timer.log 2>&1; \
	status=$$?; cat build/sweeps/mismatch_timer.log; \
	$(VENV)/bin/python scripts/sweep_record.py --title "Timer mismatch, 200 samples at tt" --config sweeps/mismatch.toml \
	  --command "make mismatch-timer" --out build/sweeps/mismatch_timer --log build/sweeps/mismatch_timer.log --status $$status > doc/mismatch_timer.md

clean:
	rm -rf build
