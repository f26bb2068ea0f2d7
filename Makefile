SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kauri.toml

.PHONY: all setup build typ stretch wake wake12 test pytest signoff patterns check-patterns clean

all: build

include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk

build: cosim gates check-patterns layout-gds

# python packages of the scripts and tests, so a fresh clone builds
build: setup

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy klayout pytest

# the specification's case alone; the stretch rows have their own target
typ: build
	$(SIGNOFF) sim $(CONFIG) rx --corner typ --at alpha_pct=4 --at f_mhz=6 --out build/typ
	$(PYTHON) scripts/bitcheck.py show build/typ/spec/rx/typ_alpha_pct_4*/rx.dat

STRETCH_CORNER ?= typ
STRETCH_CONFIG := stretch/kauri.toml

stretch: build
	$(SIGNOFF) sim $(STRETCH_CONFIG) rx --corner $(STRETCH_CORNER) --at alpha_pct=2 --at f_mhz=6 --out build/stretch/alpha2
	$(SIGNOFF) sim $(STRETCH_CONFIG) rx --corner $(STRETCH_CORNER) --at alpha_pct=8 --at f_mhz=12 --out build/stretch/12mhz

WAKE_BENCHES := wake wake_complement wake_gates

wake: build
	$(SIGNOFF) sim $(CONFIG) $(WAKE_BENCHES) --corner typ -j 2 --out build/wake

# the same cases at the 12 MHz stretch point, read by no row. They keep the
# 1 ns step cap: under 10 ns the complement run stopped on the time step in
# the reference's start-up at ss_cold
wake12: build
	$(SIGNOFF) sim $(CONFIG) $(WAKE_BENCHES) --corner ss_cold --at alpha_pct=8 --at f_mhz=12 --at tmax=1e-9 \
		-j 2 --out build/wake12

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

# every configuration in signoff/, named one by one: a glob would catch the limits files.
# the drawn core's run is short, so it goes alongside the receiver's on two cores and
# its log is printed once both have ended
CORE_JOBS ?= 2

signoff: build
	@mkdir -p build/logs
	@$(SIGNOFF) run signoff/core.toml -j $(CORE_JOBS) > build/logs/core.log 2>&1 & core=$$!; \
	status=0; $(SIGNOFF) run signoff/kauri.toml || status=1; \
	wait $$core || status=1; \
	echo; cat build/logs/core.log; exit $$status

test: build pytest signoff

clean:
	rm -rf build
