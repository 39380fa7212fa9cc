PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

include rtl/Makefile.inc

.PHONY: all sim test unit signoff pending clean

all: rtl

# the ip at typical: start-up trim, then a 10 kHz signal in each mode and the mode changes
sim: rtl
	$(SIGNOFF) sim signoff/libpima.toml modes_volt --corner tt
	$(SIGNOFF) sim signoff/libpima.toml modes_curr --corner tt
	$(SIGNOFF) sim signoff/libpima.toml modes_retrim --corner tt

test: unit pending signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run -j $(JOBS) signoff/libpima.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
