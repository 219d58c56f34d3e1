# ============================================================================
# Makefile  Program, views and sign-off of madlatch
# ============================================================================

CARGO    ?= cargo
JOBS     ?= $(shell nproc)
MADLATCH := target/release/madlatch
DESIGN   := designs/sense_amp.toml
CORNERS  := $(sort $(basename $(notdir $(wildcard tests/cases/size_corners/*.toml))))
SOURCES  := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all build test signoff views corners

all: build

# ----------------------------------------------------------------------------
# Program and views from the committed sizes
# ----------------------------------------------------------------------------

$(MADLATCH): $(SOURCES)
	$(CARGO) build --release --locked

build: $(MADLATCH) $(DESIGN)
	$(MADLATCH) build --design $(DESIGN) --out build

# Refresh the committed netlist and LEF views after a change of sizes or layout
views: build
	cp build/netlist/sa_latch.spice netlist/sa_latch.spice
	cp build/lef/sa_latch.lef lef/sa_latch.lef

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(CARGO) test --release --locked
	$(MAKE) build
	$(MAKE) -k -j $(JOBS) --output-sync=target corners
	$(MAKE) signoff

signoff:
	signoff run signoff/sense_amp.toml
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

# ----------------------------------------------------------------------------
# Size corners
# ----------------------------------------------------------------------------

# Each design file of tests/cases/size_corners is drawn and run through DRC,
# LVS, extraction and the LEF check as a variant of the sense amplifier
# sign-off, so that the generator is held to the whole legal range.
corners: $(CORNERS:%=corner-%)

corner-%: $(MADLATCH)
	$(MADLATCH) build --design tests/cases/size_corners/$*.toml --out build/corners/$*
	signoff run signoff/sense_amp.toml --only drawn -j 1 -D variant=$* \
	    -D views=build/corners/$* -D netlist=build/corners/$*/netlist -D lefdir=build/corners/$*/lef
