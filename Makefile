# Views of rf16x16. Everything under build/ is made here and never committed.

PYTHON ?= python3
CONFIG := signoff/rf16x16.toml
BENCH ?= pattern
CORNER ?= tt

.PHONY: all layout netlists benches tables check-generated test unit signoff sim pattern clean

all: rf_ctrl layout check-generated

include logic/logic.mk

# DRAWN ARRAY
layout: build/layout/rf_array.gds

build/layout/rf_array.gds: layout/draw_array.py
	$(PYTHON) layout/draw_array.py --output $@

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) ip/make_netlists.py

benches:
	$(PYTHON) benches/make_benches.py

tables:
	$(PYTHON) sizing/tables.py

check-generated:
	$(PYTHON) ip/make_netlists.py --check
	$(PYTHON) benches/make_benches.py --check

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q tests

# signoff's last line is the verdict, and only SIGNOFF PASS is signed off.
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

# ONE BENCH WHILE DESIGNING
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

pattern: all
	signoff sim $(CONFIG) pattern --corner tt --samples 0

clean:
	rm -rf build
