SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kauri.toml
SIM := build/signoff/kauri.sim

.PHONY: all build typ wake test pytest signoff patterns check-patterns clean

all: build

include mk/logic.mk
include mk/layout.mk

build: cosim gates check-patterns layout-gds

typ: build
	$(SIGNOFF) sim $(CONFIG) rx --corner typ
	$(PYTHON) scripts/bitcheck.py show $(SIM).rx/spec/rx/typ/rx.dat

wake: build
	$(SIGNOFF) sim $(CONFIG) wake --corner typ

patterns:
	$(PYTHON) scripts/pattern.py rx benches/pattern.inc
	$(PYTHON) scripts/pattern.py wake benches/pattern_wake.inc

check-patterns:
	@mkdir -p build
	$(PYTHON) scripts/pattern.py rx build/pattern.inc
	$(PYTHON) scripts/pattern.py wake build/pattern_wake.inc
	cmp build/pattern.inc benches/pattern.inc
	cmp build/pattern_wake.inc benches/pattern_wake.inc

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: build pytest signoff

clean:
	rm -rf build
