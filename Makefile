# Benco build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
OSDI := $(patsubst models/%.va,build/osdi/%.osdi,$(wildcard models/*.va))

.PHONY: all osdi venv test loop noise signoff clean

all: osdi venv

# Compile the behavioural models
osdi: $(OSDI)

build/osdi/%.osdi: models/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Python for the noise budget
# The machine's python3 has no scipy, so the budget runs in its own environment.
PYTHON := build/venv/bin/python
venv: build/venv/installed

build/venv/installed:
	rm -rf build/venv
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib
	touch $@

# Run the measurement tests
test: osdi venv
	$(TCLSH) tests/all.tcl
	$(PYTHON) tests/test_noise_budget.py

# Run the noise and ripple bench at the typical corner
noise: osdi venv
	signoff sim signoff/benco.toml noise --corner tt

# Run the loop bench at the typical corner
loop: osdi
	signoff sim signoff/benco.toml loop --corner tt

# Run the whole sign-off
signoff: osdi
	signoff run signoff/benco.toml

clean:
	rm -rf build

# Longer runs outside CI, whose results are recorded under doc/
.PHONY: divider-speed ripple-buffer
divider-speed:
	$(TCLSH) benches/divider_speed.tcl

# The ldo B and outbuf transient under ripple, after make noise
ripple-buffer:
	$(TCLSH) benches/ripple_buffer.tcl
