CROSSINGS_CONFIG := crossings/kauri.toml
CROSSINGS_CORNERS := ss_cold_high ff_hot_low ff_cold_high_wcs ss_cold_low_bcs
CROSSINGS_BENCHES := edge startup headroom threshold powerdown powerup rx
CROSSINGS_JOBS ?= 4

.PHONY: crossings

# each block's shortest bench once at every crossing, outside CI
crossings: build
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSINGS_CORNERS); do for bench in $(CROSSINGS_BENCHES); do echo $$bench $$corner; done; done | \
	xargs -P $(CROSSINGS_JOBS) -n 2 sh -c '$(SIGNOFF) sim $(CROSSINGS_CONFIG) $$0 --corner $$1 --samples 0 \
		--out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@for corner in $(CROSSINGS_CORNERS); do for bench in $(CROSSINGS_BENCHES); do \
		grep -h "^$$bench $$corner:" build/crossings/$$bench.$$corner.log || echo "$$bench $$corner: no figures"; \
	done; done | tee build/crossings/summary.txt
