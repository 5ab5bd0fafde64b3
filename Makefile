# Benco build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
OSDI := $(patsubst models/%.va,build/osdi/%.osdi,$(wildcard models/*.va))

.PHONY: all osdi test loop signoff clean

all: osdi

# Compile the behavioural models
osdi: $(OSDI)

build/osdi/%.osdi: models/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Run the measurement tests
test: osdi
	$(TCLSH) tests/all.tcl

# Run the loop bench at the typical corner
loop: osdi
	signoff sim signoff/benco.toml loop --corner tt

# Run the whole sign-off
signoff: osdi
	signoff run signoff/benco.toml

clean:
	rm -rf build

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
