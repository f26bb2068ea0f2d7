LOGIC_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: cosim gates logic-reset

cosim: build/cosim/kauri_pg_cosim.so

gates: build/kauri_pg_gates.sp build/kauri_pg_latch.inc

# vlnggen works in the current folder and names the library after the first .v file
build/cosim/kauri_pg_cosim.so: rtl/kauri_pg_cosim.v rtl/kauri_pg.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module kauri_pg_cosim $(CURDIR)/rtl/kauri_pg_cosim.v $(CURDIR)/rtl/kauri_pg.sv > vlnggen.log 2>&1
	test -s $@

build/kauri_pg_gates.json: rtl/kauri_pg.sv synth/kauri_pg.tcl
	mkdir -p build
	yosys -q -l build/kauri_pg_gates.log -c synth/kauri_pg.tcl

build/kauri_pg_gates.sp: build/kauri_pg_gates.json synth/gates_to_spice.py
	python3 synth/gates_to_spice.py $< $(LOGIC_CELLS) --top kauri_pg --name kauri_pg_gates --out $@

# reset tests in Icarus
LOGIC_RESET_TB := tests/logic/kauri_pg_reset_tb.sv
LOGIC_RESET_CASES := reset powerup

build/logic/reset.vvp: rtl/kauri_pg.sv $(LOGIC_RESET_TB)
	mkdir -p build/logic
	iverilog -g2012 -s kauri_pg_reset_tb -P kauri_pg_reset_tb.POWER_UP=0 -o $@ rtl/kauri_pg.sv $(LOGIC_RESET_TB)

build/logic/powerup.vvp: rtl/kauri_pg.sv $(LOGIC_RESET_TB)
	mkdir -p build/logic
	iverilog -g2012 -s kauri_pg_reset_tb -P kauri_pg_reset_tb.POWER_UP=1 -o $@ rtl/kauri_pg.sv $(LOGIC_RESET_TB)

# a testbench that stops early prints no failures line, so a missing line fails too
logic-reset: $(LOGIC_RESET_CASES:%=build/logic/%.vvp)
	rm -f build/logic/reset.log
	for case in $(LOGIC_RESET_CASES); do vvp -n build/logic/$$case.vvp >> build/logic/reset.log || exit 1; done
	@grep -v '^failures = \|finish called' build/logic/reset.log || true
	@awk '/^failures = / {n++; sum += $$3} END {if (n != 2) {print "failures = missing"; exit 1} print "failures = " sum; exit sum != 0}' build/logic/reset.log

# distance of every flip-flop node from its nearer rail, for the power-down bench
build/kauri_pg_latch.inc: build/kauri_pg_gates.sp
	awk -f synth/latch_probe.awk $< > $@
	grep -q '^bpg_latch_worst ' $@
