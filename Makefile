# HEMP build and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/hemp.toml
PYTHON ?= python3

.PHONY: all rtl layout picture test pytest signoff wake seq seqreset sizing tables clean block blocks switches crossings mismatch model records flow plots

all: rtl

# compile the sequencer for co-simulation
rtl: build/rtl/hemp_seq.vvp

build/rtl/hemp_seq.vvp: rtl/hemp_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# pump cell pair, drawn by its script
layout: build/gds/cp_pair.gds

build/gds/cp_pair.gds: layout/cp_pair.py
	$(PYTHON) layout/cp_pair.py

# doc/cp_pair.png is generated here and committed; it needs KLayout's Python module
picture: layout
	$${PYTHON_EXE:-python3} layout/png.py

# sequencer through the stock OpenROAD flow, run in build/flow
flow:
	$(PYTHON) flow/run.py build/flow

# unit tests, then the whole sign-off
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# The cell pair's sign-off runs beside the macro's, whose last runs leave cores
# idle, and its report follows the macro's. signoff shares its cores among the
# macro's three planted faults, so with one core more than the machine has, the
# slew-boost fault's three wake-up runs take one round on eight cores, not two.
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

signoff: rtl layout
	mkdir -p build
	$(SIGNOFF) run signoff/cellpair.toml > build/cellpair-signoff.log 2>&1 & pair=$$!; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG); macro=$$?; \
	wait $$pair; pair_status=$$?; \
	echo "== signoff/cellpair.toml"; cat build/cellpair-signoff.log; \
	test $$macro -eq 0 && test $$pair_status -eq 0

# wake bench at the typical corner
wake: rtl layout
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

# sequencer benches in Icarus, in build/logic
seq:
	$(PYTHON) -m hemp.seq bench

seqreset:
	$(PYTHON) -m hemp.seq reset

# block testbenches, each in build/blocks/BENCH-CORNER
# A deck gets its models, .temp and supply parameter by `.include header.spice`,
# which hemp/blocks.py writes into the run folder from $PDK_ROOT and CORNER.
BENCH ?= ldo_stab
CORNER ?= tt
BLOCK_BENCHES := $(sort $(basename $(notdir $(wildcard benches/blocks/*.sp))))

block:
	$(PYTHON) -m hemp.blocks $(BENCH) --corner $(CORNER)

blocks:
	$(PYTHON) -m hemp.blocks $(BLOCK_BENCHES) --corner $(CORNER)

# forward and reverse charge through the PMOS switches, pump clocked by clkgen
switches:
	$(PYTHON) -m hemp.blocks pump_clocked --corner $(CORNER)
	$(PYTHON) -m hemp.switches build/blocks/pump_clocked-$(CORNER)

# runs outside CI, two cores at a time; ARGS narrows them (see --help)
crossings: rtl layout
	$(PYTHON) -m hemp.crossings $(ARGS)

mismatch: rtl layout
	$(PYTHON) -m hemp.mismatch $(ARGS)

# model bench at one corner: block runs, transistor wake-up, model
model: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model-$(CORNER)

# model records outside CI: wake-up against VDD and temperature, duty-cycled supply current
records: rtl layout
	$(PYTHON) -m hemp.records $(ARGS)

# datasheet plots in doc/ from macro runs in build/plots, which are started where missing;
# needs matplotlib (python3 -m pip install --user matplotlib); ARGS narrows them (see --help)
plots: rtl layout
	$(PYTHON) doc/plots.py $(ARGS)

# sizing tables and the pump's Rout report
tables:
	$(PYTHON) hemp/tables.py

sizing:
	$(PYTHON) hemp/pump_sizing.py

clean:
	rm -rf build spec
