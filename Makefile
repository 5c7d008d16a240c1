# Katis: builds every netlist and layout from committed sources, checks, tests, signs off.
#   make               netlists, layouts, then `signoff run signoff/vga.toml`
#   make test          the project's tests (builds what they read first)
#   make emit          rewrite the committed netlists cells/*.spice from design/*.sizes.json
#   make check-layout  common centroid, dummies and guard ring of the built GDS
#   make probe-quad    the gm/ID probe behind the quad's first width (design/vga_quad.sizes.json)
#   make study-review2 the studies of the second review of the plan (doc/design_review.rst)
SHELL := /bin/bash
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
KATIS := $(PYTHON) -m katis.cli
KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := vga_quad

.PHONY: all netlists layout check-layout test signoff emit probe-quad study-review2 clean
all: netlists layout signoff

netlists: $(CELLS:%=build/cells/%.spice)
build/cells/%.spice: design/%.sizes.json katis/templates/%.spice.j2 katis/emit.py katis/sizes.py
	$(KATIS) emit $* --sizes $< --out $@

emit:
	for c in $(CELLS); do $(KATIS) emit $$c || exit 1; done

layout: $(CELLS:%=build/gds/%.gds)
build/gds/vga_quad.gds: design/vga_quad.sizes.json layout/vga_quad.py layout/quad_geometry.py
	@test -d "$(KIT_KLAYOUT)" || { echo "make: the kit's klayout folder $(KIT_KLAYOUT) is missing (PDK_ROOT='$(PDK_ROOT)')" >&2; exit 2; }
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/vga_quad.py -rd sizes=$< -rd out=$@

check-layout: build/gds/vga_quad.gds
	$(PYTHON) layout/check_layout.py $< --sizes design/vga_quad.sizes.json

test: netlists layout
	$(PYTHON) -m pytest -q

signoff: netlists layout
	signoff run signoff/vga.toml

probe-quad:
	bash benches/probes/run_probe.sh benches/probes/quad_gmid.sp build/probes/quad_gmid "tt 27" "ss 85" "ss 0"

clean:
	rm -rf build

study-review2:
	PYTHON=$(PYTHON) bash studies/review2/run.sh
