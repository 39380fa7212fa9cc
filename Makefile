PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

include rtl/Makefile.inc

.PHONY: all sim test unit signoff pending rules layout layout-png crossings model-sweeps datasheet clean

all: rtl layout

# the ip at typical: start-up trim, then a 10 kHz signal in each mode and the mode changes
sim: rtl
	$(SIGNOFF) sim signoff/libpima.toml modes_volt --corner tt
	$(SIGNOFF) sim signoff/libpima.toml modes_curr --corner tt
	$(SIGNOFF) sim signoff/libpima.toml modes_retrim --corner tt

test: unit pending rules signoff

unit: rtl
	$(PYTHON) -m pytest -q -n $(JOBS) tests

signoff: rtl layout
	$(SIGNOFF) run -j $(JOBS) signoff/core.toml
	$(SIGNOFF) run -j $(JOBS) signoff/libpima.toml

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	klayout -zz -r layout/core.py

# the picture is committed, so it is remade only on request
layout-png: build/layout/core.gds
	klayout -zz -r layout/plot.py

# substrate ties and wide-metal spacing on the drawn core
rules: build/layout/core.gds
	$(PYTHON) layout/rules.py build/layout/core.gds core

# shortest benches at the crossings of the specification's ranges, outside ci
CROSSING_CORNERS := ss_cold_typ ss_hot_low ff_hot_low ss_cold_rbcs ff_hot_rwcs
CROSSING_BENCHES := vm_dc cm_dc vm_ac vm_thd loop startup wake_up power trim_dac
crossings: rtl layout
	@for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        $(SIGNOFF) sim crossings/libpima.toml $$bench --corner $$corner || echo "crossings: $$bench at $$corner missed a row or failed"; \
	    done; \
	done
	@for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim crossings/libpima.toml trim --corner $$corner --samples 0 || echo "crossings: trim at $$corner missed a row or failed"; \
	done

# model sweeps outside ci: linearity, frequency response and trim codes into build/model
MODEL_CORNERS := tt ss_cold ff_hot
model-sweeps: layout
	@for corner in $(MODEL_CORNERS); do \
	    $(SIGNOFF) sim signoff/libpima.toml model --corner $$corner; \
	    $(PYTHON) model/sweeps.py $$corner || exit 1; \
	done

# the datasheet's curves and characteristics table, from a whole run of
# signoff/libpima.toml in build/ and the model sweeps; the results are committed
DATASHEET_VALUES ?= build/signoff/libpima/spec/values.csv
DATASHEET_RUN ?= the last run of signoff/libpima.toml in build/
datasheet:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py $(DATASHEET_VALUES) build/model doc/datasheet "$(DATASHEET_RUN)"

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
