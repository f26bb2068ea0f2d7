PYTHON_EXE ?= python3
CORE_CONFIG := signoff/core.toml
LAYOUT_JOBS ?=
LAYOUT_GDS := build/layout/kauri_slice.gds build/layout/kauri_src.gds build/layout/kauri_core.gds

.PHONY: layout-gds layout layout-picture

layout-gds: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/kauri_core.py cells/kauri_slice.sp cells/kauri_src.sp
	$(PYTHON_EXE) layout/kauri_core.py build/layout

layout-picture: build/layout/kauri_core.gds
	$(PYTHON_EXE) layout/picture.py build/layout/kauri_core.gds doc/kauri_core.png

# every step runs and reports, and the target fails if any step failed.
# the rx bench at the end needs the d_cosim phase generator, so the whole build comes first
layout: build
	@mkdir -p build/layout
	@status=0; \
	$(SIGNOFF) run $(if $(LAYOUT_JOBS),-j $(LAYOUT_JOBS)) $(CORE_CONFIG) > build/layout/run.log 2>&1 || status=1; \
	echo "signoff run $(CORE_CONFIG): $$(tail -n 1 build/layout/run.log)"; \
	grep '^figures:' build/layout/run.log || true; \
	$(SIGNOFF) extract $(CORE_CONFIG) > build/layout/extract.log 2>&1 || status=1; \
	echo "signoff extract: $$(tail -n 1 build/layout/extract.log)"; \
	$(SIGNOFF) sim $(CORE_CONFIG) core --corner typ --out build/layout/core_typ > build/layout/core_typ.log 2>&1 || status=1; \
	echo "core bench at typ, extracted: $$(grep -h '^errors = ' build/layout/core_typ/spec/core/typ/run.log || echo 'no errors line')"; \
	$(SIGNOFF) sim $(CONFIG) rx --corner typ --out build/layout/rx_typ > build/layout/rx_typ.log 2>&1 || status=1; \
	echo "rx bench at typ:"; grep -h '^row \|^Not a sign-off' build/layout/rx_typ.log || echo "no row line"; \
	exit $$status
