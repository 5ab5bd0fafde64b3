# Benco build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
OSDI := $(patsubst models/%.va,build/osdi/%.osdi,$(wildcard models/*.va))
COSIM := build/cosim/model_ctrl.vvp

.PHONY: all osdi cosim venv test loop model signoff clean rtl-check logic

all: osdi cosim venv layout extract

# Compile the behavioural models
osdi: $(OSDI)

build/osdi/%.osdi: models/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Python for the noise budget
# The machine's python3 has no scipy, so the budget runs in its own environment.
PYTHON := build/venv/bin/python
# KLayout's Python, for the layout picture
PYTHON_EXE ?= python3
venv: build/venv/installed

build/venv/installed:
	rm -rf build/venv
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib
	touch $@

# Compile the controller for co-simulation in the loop model
cosim: $(COSIM)

build/cosim/model_ctrl.vvp: benches/model_ctrl.sv $(wildcard rtl/*.sv)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s model_ctrl $^

# Run the measurement tests
test: osdi cosim venv
	$(TCLSH) tests/all.tcl
	$(PYTHON) tests/test_noise_budget.py
	$(PYTHON) tests/test_plots.py
	$(PYTHON_EXE) tests/test_layout_plot.py

# Run the loop bench at the typical corner
loop: osdi cosim
	signoff sim signoff/benco.toml loop --corner tt

# Run the model bench at the typical corner
model: osdi cosim venv
	signoff sim signoff/benco.toml model --corner tt

# Synthesise the controller to generic cells, which shows that it is synthesisable
rtl-check:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/*.sv --top ctrl; synth -top ctrl; check -assert; tee -o build/rtl/stat.txt stat"
	@grep -E "cells|DFF" build/rtl/stat.txt

# Run the logic bench
logic:
	$(TCLSH) benches/logic.tcl

# Run the whole sign-off
signoff: all
	signoff run signoff/benco.toml -j 24
	signoff run signoff/osc_core.toml -j 24

clean:
	rm -rf build

# Pump bench with ten mismatch samples at tt, ss and ff, outside CI, into doc/pump_mismatch.md
# A missed row still writes the page, and a run that left no figure makes the page's script fail.
# COMMIT names the commit that the run is made at, HEAD by default.
.PHONY: pump-mismatch
pump-mismatch: osdi
	-signoff sim signoff/benco.toml pump --corner tt,ss,ff --samples 10 --out build/pump_mismatch
	$(TCLSH) lib/pump_mismatch.tcl build/pump_mismatch -commit $(or $(COMMIT),$(shell git rev-parse --short HEAD))

# Run the peak detector bench at the typical corner
.PHONY: peakdet
peakdet: osdi
	signoff sim signoff/benco.toml peakdet --corner tt

# Longer runs outside CI, whose results are recorded under doc/
.PHONY: divider-speed logic-clocks outbuf
divider-speed:
	$(TCLSH) benches/divider_speed.tcl

logic-clocks:
	$(TCLSH) benches/logic_clocks.tcl

outbuf:
	$(TCLSH) benches/outbuf.tcl

# Jitter and ripple budgets at tt, through the model bench's header and netlist
# FIT="coarse 6 kvco 91.34e6 v_lock 0.745" takes the model bench's fit in place
# of a new band search; HEADER and NETLIST name another corner's files.
.PHONY: budgets
budgets: venv
	$(TCLSH) benches/budgets.tcl $(if $(HEADER),-header $(HEADER)) $(if $(NETLIST),-netlist $(NETLIST)) $(if $(FIT),-fit "$(FIT)")

# Regulator and bias bench at one corner, DC, rejection, power-up and vdd_clk
# under the buffer, through the header and netlist of the osc bench's last
# signoff sim at that corner unless HEADER and NETLIST name others
LDO_CORNER := $(or $(CORNER),tt)
.PHONY: ldo
ldo:
	SIGNOFF_HEADER=$(or $(HEADER),build/signoff/benco/spec/osc/$(LDO_CORNER)/header.spice) \
	SIGNOFF_NETLIST=$(or $(NETLIST),build/signoff/benco/spec/osc/$(LDO_CORNER)/cells.spice) \
	SIGNOFF_DIR=build/ldo/$(LDO_CORNER) $(TCLSH) benches/ldo.tcl

# Regulator rejection from 1 kHz to 1 GHz, one corner a run after signoff sim at
# that corner; the table and doc/ldo_rejection.png follow once tt, ss and ff have run
.PHONY: ldo-rejection
ldo-rejection: venv
	$(TCLSH) benches/ldo_rejection.tcl -corner $(or $(CORNER),tt) $(if $(HEADER),-header $(HEADER)) $(if $(NETLIST),-netlist $(NETLIST))

# The ldo B and outbuf transient under ripple, after make model
.PHONY: ripple-buffer
ripple-buffer:
	$(TCLSH) benches/ripple_buffer.tcl

# Transistor power-up run outside CI, recorded in doc/power_up.md
# The repeats take the controller with short counts, so that FINE comes within 4 us.
POWER_UP_CTRL := build/cosim/power_up_ctrl.vvp build/cosim/power_up_ctrl_short.vvp
.PHONY: power-up power-up-repeats
# CORNERS="ss ff" keeps the runs at those process corners.
power-up: $(POWER_UP_CTRL)
	$(TCLSH) benches/power_up.tcl $(if $(CORNERS),--corners "$(CORNERS)")

power-up-repeats: $(POWER_UP_CTRL)
	$(TCLSH) benches/power_up.tcl --repeats $(if $(CORNERS),--corners "$(CORNERS)")

build/cosim/power_up_ctrl.vvp: benches/power_up_ctrl.sv $(wildcard rtl/*.sv)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s power_up_ctrl $^

build/cosim/power_up_ctrl_short.vvp: benches/power_up_ctrl.sv $(wildcard rtl/*.sv)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s power_up_ctrl -Ppower_up_ctrl.SOFTSTART_CYCLES=125 \
		-Ppower_up_ctrl.SETTLE_CYCLES=4 -Ppower_up_ctrl.COARSE_WINDOW=16 -Ppower_up_ctrl.FINE_WINDOW=32 $^

# Each block's shortest bench at the crossings, outside CI, recorded in doc/crossings.md
.PHONY: crossings
crossings:
	$(TCLSH) benches/crossings.tcl

# Tuning curves and lock transient into doc/ from a finished model bench run
# RUN names another run folder than the one make model writes, and COMMIT the
# commit that the run was made at, HEAD by default.
.PHONY: plots
plots: venv
	$(PYTHON) lib/plots.py $(or $(RUN),build/signoff/benco.sim.model/spec/model/$(or $(CORNER),tt)) --commit $(or $(COMMIT),$(shell git rev-parse --short HEAD))

# Oscillator core layout, drawn by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout extract
layout: build/layout/osc_core.gds
extract: build/extracted/osc_core_merged.spice

build/layout/osc_core.gds: layout/osc_core.tcl
	rm -rf build/layout
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/osc_core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@grep -q "^layout:" build/layout/magic.log || { echo "layout: Magic did not finish"; tail -20 build/layout/magic.log; exit 1; }

# Extraction through the sign-off's own match, with parallel fingers merged and
# named after the schematic, so that the benches keep their device names
build/extracted/osc_core_merged.spice: build/layout/osc_core.gds cells/osc_core.spice lib/extract.tcl
	signoff extract -D merged= signoff/osc_core.toml osc_core
	$(TCLSH) lib/extract.tcl build/extracted/osc_core.spice cells/osc_core.spice osc_core $@

# Picture of the drawn core into doc/, from the layout that make layout draws
.PHONY: layout-plot
layout-plot: build/layout/osc_core.gds
	$(PYTHON_EXE) lib/layout_plot.py build/layout/osc_core.gds doc/osc_core_layout.png --commit $(or $(COMMIT),$(shell git rev-parse --short HEAD))

# Datasheet tables and plots from a finished sign-off run of both configurations
# RUN names the benco run folder, with osc_core beside it, COMMIT the commit that
# the run was made at (HEAD by default), and LABEL words for the run.
DATASHEET_RUN = $(or $(RUN),build/signoff/benco)
.PHONY: datasheet
datasheet: venv
	$(TCLSH) lib/datasheet.tcl $(DATASHEET_RUN) -commit $(or $(COMMIT),$(shell git rev-parse --short HEAD)) \
		$(if $(LABEL),-label "$(LABEL)")
	@mkdir -p doc/datasheet
	$(PYTHON) lib/plots.py $(DATASHEET_RUN)/spec/model/tt --commit $(or $(COMMIT),$(shell git rev-parse --short HEAD)) \
		--out doc/datasheet
	cp $(DATASHEET_RUN)/spec/model/tt/phase_noise.png doc/datasheet/phase_noise.png

# The controller through the stock OpenROAD flow on sky130hd, into build/flow
.PHONY: flow
flow:
	$(TCLSH) benches/flow.tcl
