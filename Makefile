# ONEQT build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
SIGNOFF ?= signoff

.PHONY: all rtl python test controller-bench signoff chain plot clean

all: rtl python

# Compile the controller for d_cosim
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Run the controller's self-checking testbench in Icarus
controller-bench:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/controller_tb.vvp rtl/controller.sv tests/controller/controller_tb.sv
	vvp -n build/rtl/controller_tb.vvp

# Install the Python package into its own environment
python: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml $(wildcard oneqt/*.py oneqt/benches/*.py)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# Run the unit tests
test: all
	$(VENV)/bin/python -m pytest -v tests

# Run every sign-off check
signoff: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) run signoff/oneqt.toml

# Send the bit pattern through the whole chain at typical
chain: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim signoff/oneqt.toml chain --corner tt

# Plot the chain at tt from the last sign-off run into doc/chain_tt.png
plot: python
	$(VENV)/bin/pip install --quiet -e ".[plot]"
	$(VENV)/bin/python scripts/plot_chain.py build/signoff/oneqt/spec/chain/tt doc/chain_tt.png

clean:
	rm -rf build
