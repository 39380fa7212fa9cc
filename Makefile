PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

include rtl/Makefile.inc

.PHONY: all sim test unit signoff pending rules clean

all: rtl

# the ip at typical: start-up trim, then a 10 kHz signal in each mode
sim: rtl
	$(SIGNOFF) sim signoff/libpima.toml modes --corner tt

test: unit pending signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run -j $(JOBS) signoff/libpima.toml

# substrate ties and wide-metal spacing on the drawn core
rules: build/layout/core.gds
	$(PYTHON) layout/rules.py build/layout/core.gds core

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
