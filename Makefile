# ============================================================================
# Makefile  Program, views and sign-off of madlatch
# ============================================================================

CARGO    ?= cargo
JOBS     ?= $(shell nproc)
MADLATCH := target/release/madlatch
DESIGN   := designs/sense_amp.toml
WIRING   := netlist/sa_latch.wiring.toml
CORNERS  := $(sort $(basename $(notdir $(wildcard tests/cases/size_corners/*.toml))))
SOURCES  := Cargo.toml Cargo.lock build.rs $(shell find src -name '*.rs') benches/transient.sp benches/sizing_loop.sp \
            signoff/sense_amp.limits.toml signoff/sense_amp.toml netlist/sa_latch.agreement.csv

FRONT_RUN    := runs/sa_latch_s1_p64_g156
FRONT_POINTS := least_energy middle fastest
FRONT_DIR    := build/front_check

.PHONY: all build size size-smoke test signoff views wiring extract-wiring unit corners agreement agreement-table front

all: build

# ----------------------------------------------------------------------------
# Program and views from the committed sizes
# ----------------------------------------------------------------------------

$(MADLATCH): $(SOURCES)
	$(CARGO) build --release --locked

build: $(MADLATCH) $(DESIGN)
	$(MADLATCH) build --design $(DESIGN) --out build --wiring $(WIRING)

# The committed sizes are drawn, extracted by signoff and read back into the
# wiring of each pair of nets, from which the sizing netlist of any sizes is
# scaled. It is extracted again on every test, and sign-off compares it with
# the committed wiring, so a new point is committed with its own wiring.
extract-wiring: $(MADLATCH)
	$(MADLATCH) build --design $(DESIGN) --out build/wiring --no-sizing
	signoff extract signoff/sense_amp.toml sa_latch -D variant=wiring -D views=build/wiring \
	    -D netlist=build/wiring/netlist -D lefdir=build/wiring/lef --to build/wiring/extracted --out build/wiring/extracted
	$(MADLATCH) wiring --design $(DESIGN) --extracted build/wiring/extracted/sa_latch.spice --out build/wiring/sa_latch.wiring.toml

wiring: extract-wiring
	cp build/wiring/sa_latch.wiring.toml $(WIRING)

# Refresh the committed views after a change of sizes or layout
views: wiring
	$(MAKE) build
	cp build/netlist/sa_latch.spice netlist/sa_latch.spice
	cp build/sizing/sa_latch.spice netlist/sa_latch.sizing.spice
	cp build/lef/sa_latch.lef lef/sa_latch.lef

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# A short seeded NSGA-II run on energy and decision delay; run it again to
# resume after an interruption.
size: $(MADLATCH)
	$(MADLATCH) size --design $(DESIGN) --wiring $(WIRING)

# A few individuals with a fixed seed, once straight and once interrupted
# after the first generation and resumed; both must give the same front,
# the same outcomes and the same counts.
# A batch file of two sizings is then simulated as a scheduler would hand it
# out, and must give a figure line for each.
size-smoke: $(MADLATCH)
	rm -rf build/size_smoke
	$(MADLATCH) size --runs build/size_smoke --name straight --population 4 --generations 2 --seed 7 --workers 2
	$(MADLATCH) size --runs build/size_smoke --name resumed --population 4 --generations 1 --seed 7 --workers 2
	$(MADLATCH) size --runs build/size_smoke --name resumed --population 4 --generations 2 --seed 7 --workers 2
	for run in straight resumed; do \
	    grep -v '^#' build/size_smoke/$$run/front.csv > build/size_smoke/$$run.front; \
	    grep -E '^(individuals|repeats|lost|failed|not drawable)' build/size_smoke/$$run/report.rst > build/size_smoke/$$run.tally; done
	cmp build/size_smoke/straight.front build/size_smoke/resumed.front
	cmp build/size_smoke/straight/evaluations.csv build/size_smoke/resumed/evaluations.csv
	cmp build/size_smoke/straight.tally build/size_smoke/resumed.tally
	$(MADLATCH) evaluate --batch tests/cases/batch/committed.csv --out build/size_smoke/batch.csv \
	    --work build/size_smoke/batch_work --workers 2
	test $$(grep -cE ',(yes|no),[^,]*,[^,]*$$' build/size_smoke/batch.csv) -eq 2

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit
	$(MAKE) size-smoke
	$(MAKE) -k -j $(JOBS) --output-sync=target corners
	$(MAKE) agreement
	$(MAKE) signoff
	$(MAKE) front

unit:
	$(CARGO) test --release --locked
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff: build extract-wiring
	signoff run signoff/sense_amp.toml
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

# The sizing netlist must give the transient figures of the extraction with
# resistance within 5% at the committed sizes, at wider input and latch
# fingers and at four size corners, whose wiring comes from the committed
# layout and whose contacts and gate straps are their own. A miss listed in
# tests/cases/agreement/misses.txt is printed and does not fail. The table
# must be the committed one, from which the sizer takes its guard bands. The
# reset delay that resistance adds must also lie near its Elmore estimate.
AGREEMENT := $(DESIGN) tests/cases/agreement/wide_input_latch.toml \
             $(addprefix tests/cases/size_corners/,smallest.toml many_narrow.toml wide_short.toml uneven.toml)

agreement: build
	python3 scripts/agreement.py figures --gate --jobs $(JOBS) --out build/agreement \
	    --misses tests/cases/agreement/misses.txt $(addprefix --design ,$(AGREEMENT))
	cmp build/agreement/figures.csv netlist/sa_latch.agreement.csv || \
	    { echo "the agreement table differs from netlist/sa_latch.agreement.csv; refresh it with make agreement-table" >&2; exit 1; }
	python3 scripts/agreement.py elmore --gate --out build/elmore --design $(DESIGN)

agreement-table:
	cp build/agreement/figures.csv netlist/sa_latch.agreement.csv

# ----------------------------------------------------------------------------
# Size corners
# ----------------------------------------------------------------------------

# Each design file of tests/cases/size_corners is drawn and run through DRC,
# LVS, extraction and the LEF check as a variant of the sense amplifier
# sign-off, so that the generator is held to the whole legal range. Its
# extraction must also give the junctions that its sizing netlist books.
corners: $(CORNERS:%=corner-%)

corner-%: $(MADLATCH)
	$(MADLATCH) build --design tests/cases/size_corners/$*.toml --out build/corners/$* --wiring $(WIRING)
	signoff run signoff/sense_amp.toml --only drawn -j 1 -D variant=$* \
	    -D views=build/corners/$* -D netlist=build/corners/$*/netlist -D lefdir=build/corners/$*/lef
	signoff extract signoff/sense_amp.toml sa_latch -D variant=$* -D views=build/corners/$* \
	    -D netlist=build/corners/$*/netlist -D lefdir=build/corners/$*/lef \
	    --to build/corners/$*/extracted --out build/corners/$*/extracted
	$(MADLATCH) junctions --design tests/cases/size_corners/$*.toml --extracted build/corners/$*/extracted/sa_latch.spice

# ----------------------------------------------------------------------------
# Sizing front
# ----------------------------------------------------------------------------

# The least-energy, middle and fastest points of the committed front are
# drawn and run through every check of the sense amplifier sign-off but the
# comparison of committed views, which holds only for the committed sizes.
# They run as variants of that configuration, so that the rows of
# signoff/pending apply to them as they do to the committed sizes, and any
# other failing row fails the test. signoff calls a run with --only PARTIAL
# even when nothing fails, so its report is read to make sure that rebuilt
# is the only check left out.
FRONT_CHECKS := lock,drawn,spec,goals,faults

front: $(MADLATCH)
	rm -rf $(FRONT_DIR)
	python3 scripts/front_points.py choose --front $(FRONT_RUN)/front.csv --out $(FRONT_DIR)
	$(MAKE) -k -j $(JOBS) --output-sync=target $(FRONT_POINTS:%=front-%)

front-%: $(MADLATCH) $(FRONT_DIR)/%/design.toml
	@cat $(FRONT_DIR)/$*/point.txt
	$(MADLATCH) build --design $(FRONT_DIR)/$*/design.toml --out $(FRONT_DIR)/$* --wiring $(WIRING)
	signoff run signoff/sense_amp.toml --only $(FRONT_CHECKS) -j 1 -D variant=front_$* \
	    -D views=$(FRONT_DIR)/$* -D netlist=$(FRONT_DIR)/$*/netlist -D lefdir=$(FRONT_DIR)/$*/lef \
	    --out $(FRONT_DIR)/$*/signoff
	python3 scripts/front_points.py verdict --point $* $(FRONT_DIR)/$*/signoff/report.json
