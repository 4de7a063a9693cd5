# HEMP build and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/hemp.toml
PYTHON ?= python3

.PHONY: all rtl test pytest signoff wake sizing tables clean

all: rtl

# compile the sequencer for co-simulation
rtl: build/rtl/hemp_seq.vvp build/rtl/hemp_seq_x4.vvp

build/rtl/hemp_seq.vvp: rtl/hemp_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# four sequencers in one Icarus run, for the parasitic bench
build/rtl/hemp_seq_x4.vvp: benches/hemp_seq_x4.sv rtl/hemp_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -s hemp_seq_x4 -o $@ $^

# unit tests, then the whole sign-off
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# wake bench at the typical corner
wake: rtl
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

# sizing tables and the pump's Rout report
tables:
	$(PYTHON) hemp/tables.py

sizing:
	$(PYTHON) hemp/pump_sizing.py

clean:
	rm -rf build spec
