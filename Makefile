PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

include rtl/Makefile.inc

.PHONY: all sim test unit signoff pending clean layout layout-png

all: rtl

# the ip at typical: start-up trim, then a 10 kHz signal in each mode
sim: rtl
	$(SIGNOFF) sim signoff/libpima.toml modes --corner tt

test: unit pending signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run -j $(JOBS) signoff/libpima.toml

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	klayout -zz -r layout/core.py

# the picture is committed, so it is remade only on request
layout-png: build/layout/core.gds
	klayout -zz -r layout/plot.py

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
