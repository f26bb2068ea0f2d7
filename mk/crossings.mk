CROSSINGS_CONFIG := crossings/kauri.toml
CROSSINGS_CORNERS := ss_cold_high=1.32 ff_hot_low=1.08 ff_cold_high_wcs=1.32 ss_cold_low_bcs=1.08
CROSSINGS_BENCHES := edge startup headroom threshold powerdown powerup rx
CROSSINGS_JOBS ?= 3
CROSSINGS_OUT ?= build/crossings

.PHONY: crossings

# each block's shortest bench once at every crossing, outside CI.
# rx is held at the specification's case, which its stretch rows would
# otherwise multiply, and powerdown at the corner's own supply, which its
# low-supply rows would otherwise add as a second run
crossings: build
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	for entry in $(CROSSINGS_CORNERS); do for bench in $(CROSSINGS_BENCHES); do \
		echo $$bench $${entry%=*} $${entry#*=}; done; done | \
	xargs -P $(CROSSINGS_JOBS) -n 3 sh -c 'case $$0 in \
		rx) extra="--at alpha_pct=4 --at f_mhz=6" ;; \
		powerdown) extra="--at vdd=$$2" ;; \
		*) extra="" ;; esac; \
		start=$$(date +%s); \
		$(SIGNOFF) sim -j 1 $(CROSSINGS_CONFIG) $$0 --corner $$1 --samples 0 $$extra \
		--out $(CROSSINGS_OUT)/$$0.$$1 > $(CROSSINGS_OUT)/$$0.$$1.log 2>&1; status=$$?; \
		echo "$$0 $$1 exit $$status, $$(( $$(date +%s) - start )) s"'
	@for entry in $(CROSSINGS_CORNERS); do for bench in $(CROSSINGS_BENCHES); do corner=$${entry%=*}; \
		grep -h "^$$bench $$corner[ :]" $(CROSSINGS_OUT)/$$bench.$$corner.log || echo "$$bench $$corner: no figures"; \
	done; done | tee $(CROSSINGS_OUT)/summary.txt
