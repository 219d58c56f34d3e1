# ============================================================================
# Makefile  Program, views and sign-off of madlatch
# ============================================================================

CARGO    ?= cargo
MADLATCH := target/release/madlatch
DESIGN   := designs/sense_amp.toml
SOURCES  := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all build test signoff views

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
	$(MAKE) signoff

signoff:
	signoff run signoff/sense_amp.toml
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending
