SHELL := /bin/bash
PYTHON_311 ?= python3.11
VENV := .venv
VENV_STAMP := $(VENV)/.installed
PYTHON := $(VENV)/bin/python
KATIS := $(PYTHON) -m katis.cli
KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# every klayout run gets its own TMPDIR, because the kit's PCell library writes each module it loads
# to a fixed name there and deletes it after the import, which breaks runs that share one
KLAYOUT_KIT = tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && TMPDIR=$$tmp KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT)
CELLS := vga_quad vga_core vga_ctrl
LAID_OUT := vga_quad vga_core

.PHONY: all venv netlists tables layout check-layout test signoff emit refine check bench-refine probe-quad study-review2 study-ctrl bench-tables bench-ac clean
all: netlists layout signoff

# python 3.11 venv from pyproject.toml
venv: $(VENV_STAMP)
$(VENV_STAMP): pyproject.toml
	@command -v $(PYTHON_311) >/dev/null || { echo "make: $(PYTHON_311) is not on PATH; .venv needs Python 3.11 (set PYTHON_311=...)" >&2; exit 2; }
	@$(PYTHON_311) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "make: $(PYTHON_311) is not Python 3.11" >&2; exit 2; }
	rm -f $@
	$(PYTHON_311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	$(PYTHON) -c 'import numpy, scipy, jinja2, klayout.db, pytest'
	touch $@

netlists: $(CELLS:%=build/cells/%.spice)
build/cells/%.spice: design/%.sizes.json katis/templates/%.spice.j2 katis/emit.py katis/sizes.py | $(VENV_STAMP)
	$(KATIS) emit $* --sizes $< --out $@

emit: | $(VENV_STAMP)
	for c in $(CELLS); do $(KATIS) emit $$c || exit 1; done

# gm/ID tables of every locked corner, a worker a corner (never committed)
tables: build/gmid/.built
build/gmid/.built: signoff/vga.limits.toml katis/gmid.py katis/spiceraw.py katis/templates/gmid.spice.j2 | $(VENV_STAMP)
	rm -f $@
	$(KATIS) tables
	touch $@

# refine writes both sizes files and the why-report; run make emit and make layout after it
refine: tables | $(VENV_STAMP)
	$(KATIS) refine vga_core

# the committed core sizes simulated again at every corner against refine's record
check: | $(VENV_STAMP)
	$(KATIS) check vga_core

# COBYLA against seeded differential evolution on refine's bench, writing no sizes (doc/reports/refine.md)
bench-refine: tables | $(VENV_STAMP)
	$(KATIS) refine vga_core --baseline --max-evals 200 | tee build/bench_refine.txt

bench-tables: | $(VENV_STAMP)
	PYTHON=$(PYTHON) bash scripts/bench_tables.sh build/bench_tables

bench-ac: netlists layout
	bash scripts/bench_ac.sh build/bench_ac

layout: $(LAID_OUT:%=build/gds/%.gds)
LAYOUT_COMMON := layout/vga_quad.py layout/draw.py layout/quad_geometry.py
build/gds/vga_quad.gds: design/vga_quad.sizes.json $(LAYOUT_COMMON)
	@test -d "$(KIT_KLAYOUT)" || { echo "make: the kit's klayout folder $(KIT_KLAYOUT) is missing (PDK_ROOT='$(PDK_ROOT)')" >&2; exit 2; }
	$(KLAYOUT_KIT) -zz -r layout/vga_quad.py -rd sizes=$< -rd out=$@

build/gds/vga_core.gds: design/vga_core.sizes.json cells/vga_core.spice design/vga_quad.sizes.json layout/vga_core.py $(LAYOUT_COMMON)
	@test -d "$(KIT_KLAYOUT)" || { echo "make: the kit's klayout folder $(KIT_KLAYOUT) is missing (PDK_ROOT='$(PDK_ROOT)')" >&2; exit 2; }
	$(KLAYOUT_KIT) -zz -r layout/vga_core.py -rd sizes=$< -rd netlist=cells/vga_core.spice \
		-rd quad_sizes=design/vga_quad.sizes.json -rd out=$@

# both files checked before make gives up, so that a shared fault shows in each
check-layout: build/gds/vga_quad.gds build/gds/vga_core.gds | $(VENV_STAMP)
	status=0; \
	$(PYTHON) layout/check_layout.py build/gds/vga_quad.gds --sizes design/vga_quad.sizes.json || status=$$?; \
	$(PYTHON) layout/check_layout.py build/gds/vga_core.gds \
		--sizes design/vga_core.sizes.json --sizes design/vga_quad.sizes.json || status=$$?; \
	exit $$status

test: netlists tables layout | $(VENV_STAMP)
	$(PYTHON) -m pytest -q

signoff: netlists layout
	signoff run signoff/vga.toml

probe-quad:
	bash benches/probes/run_probe.sh benches/probes/quad_gmid.sp build/probes/quad_gmid "tt 27" "ss 85" "ss 0"

study-review2: | $(VENV_STAMP)
	PYTHON=$(PYTHON) bash studies/review2/run.sh

study-ctrl: | $(VENV_STAMP)
	PYTHON=$(PYTHON) bash studies/ctrl/run.sh

clean:
	rm -rf build
