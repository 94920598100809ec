SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
CELLS := ubx_bias ubx_buf ubx_ckdrv ubx_lat_st ubx_lat_lv ubx_cml2cmos ubx_cmos2cml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ubrix_site.lef
CDL := build/cdl/ubrix.cdl

LAYOUT_SRC := $(wildcard ubrix/*.py ubrix/layout/*.py ubrix/tech/*.py)
TOOLS := signoff ngspice magic netgen klayout openroad

.PHONY: all setup tools gds lef cdl block tables views review bias test unit signoff pending clean

all: gds lef cdl block tables

# PYTHON ENVIRONMENT
# The project runs from its root, so only its pinned dependencies are installed, not the project itself.
setup: $(SETUP)

$(SETUP): pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -c 'import tomllib; print("\n".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))' > $(VENV)/requirements.txt
	@echo "installing into $(VENV) (about a minute): $$(tr '\n' ' ' < $(VENV)/requirements.txt)"
	$(PYTHON) -m pip install --disable-pip-version-check --progress-bar off -r $(VENV)/requirements.txt \
		| { grep --line-buffered -E '^(Collecting|Successfully installed)' || true; } | sed -u 's/^/  /'
	touch $@

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool (see README, Setting up)"; exit 1; }; done
	@test -d "$${PDK_ROOT:?PDK_ROOT is not set (see README, Setting up)}/ihp-sg13g2" || { echo "no ihp-sg13g2 under PDK_ROOT=$$PDK_ROOT"; exit 1; }

# LAYOUT AND VIEWS
gds: $(GDS)
lef: $(LEF)
cdl: $(CDL)

# a cell with a CMOS part also reads its stored placement
build/gds/%.gds: cells/%.spice cells/%.toml $(LAYOUT_SRC) $(wildcard cells/placement/*.txt) $(SETUP)
	$(PYTHON) -m ubrix.layout.cell $*

build/lef/%.lef: build/gds/%.gds cells/%.spice ubrix/layout/lef_writer.py ubrix/views/pins.py $(SETUP)
	$(PYTHON) -m ubrix.layout.lef_writer $*

build/lef/ubrix_site.lef: ubrix/template.py ubrix/layout/lef_writer.py $(SETUP)
	$(PYTHON) -c "from ubrix.layout.lef_writer import write_site; write_site('$@')"

$(CDL): $(CELLS:%=cells/%.spice) ubrix/views/cdl.py ubrix/views/pins.py ubrix/netlist.py $(SETUP)
	$(PYTHON) -m ubrix.views.cdl $@ $(CELLS)

# THE TEST ROW, PLACED AND ROUTED BY OPENROAD AND STREAMED BY KLAYOUT
# One OpenROAD run a step, each reading the step before it. The flow reads the LEFs just built.
BLOCK := build/block/ubx_testrow
TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_LEFS := build/lef/ubrix_site.lef $(CELLS:%=build/lef/%.lef)
BLOCK_ENV = BLOCK_DIR=$(BLOCK) TECH_LEF=$(TECH_LEF) CELL_LEFS="$(BLOCK_LEFS)" THREADS=$$(nproc)
BLOCK_TCL := ubrix/block/tcl/read.tcl $(BLOCK)/plan.tcl

block: build/gds/ubx_testrow.gds build/lef/ubx_testrow.lef build/extracted/ubx_testrow.spice

$(BLOCK)/plan.tcl: cells/ubx_testrow.toml ubrix/block/plan.py $(LEF) signoff/ubrix.toml $(SETUP)
	$(PYTHON) -m ubrix.block.plan cells/ubx_testrow.toml $(BLOCK)

$(BLOCK)/1_floorplan.odb: ubrix/block/tcl/floorplan.tcl $(BLOCK_TCL)
	$(BLOCK_ENV) openroad -exit -no_init -no_splash $< > $(BLOCK)/floorplan.log 2>&1 || { tail -5 $(BLOCK)/floorplan.log; exit 1; }

$(BLOCK)/2_place.odb: ubrix/block/tcl/place.tcl $(BLOCK)/1_floorplan.odb
	$(BLOCK_ENV) openroad -exit -no_init -no_splash $< > $(BLOCK)/place.log 2>&1 || { tail -5 $(BLOCK)/place.log; exit 1; }

$(BLOCK)/3_pdn.odb: ubrix/block/tcl/pdn.tcl $(BLOCK)/2_place.odb
	$(BLOCK_ENV) openroad -exit -no_init -no_splash $< > $(BLOCK)/pdn.log 2>&1 || { tail -5 $(BLOCK)/pdn.log; exit 1; }

$(BLOCK)/4_route.odb: ubrix/block/tcl/route.tcl $(BLOCK)/3_pdn.odb
	@start=$$(date +%s); $(BLOCK_ENV) openroad -exit -no_init -no_splash $< > $(BLOCK)/route.log 2>&1 || { tail -5 $(BLOCK)/route.log; exit 1; }; \
		echo "ubx_testrow routed in $$(( $$(date +%s) - start )) s on $$(nproc) threads"

build/gds/ubx_testrow.gds: $(BLOCK)/4_route.odb $(GDS) ubrix/block/stream.py $(SETUP)
	$(PYTHON) -m ubrix.block.stream $(BLOCK)/4_route.def $@ $(TECH_LEF) $(BLOCK_LEFS) -- $(GDS)

build/lef/ubx_testrow.lef: build/gds/ubx_testrow.gds ubrix/block/lef.py $(SETUP)
	$(PYTHON) -m ubrix.block.lef $(BLOCK)/4_route.def $< ubx_testrow $@

# MEASURED TABLES, FROM THE EXTRACTED NETLISTS AT BOTH CORNERS (a minute or so each on 8 cores)
tables: build/tables/ubx_buf.md build/tables/ubx_ckdrv.md build/tables/ubx_lat_st.md build/tables/ubx_lat_lv.md build/tables/ubx_cml2cmos.md build/tables/ubx_cmos2cml.md

build/tables/ubx_lat_st.md: build/extracted/ubx_lat_st.spice build/extracted/ubx_buf.spice build/extracted/ubx_bias.spice ubrix/char/lat_table.py ubrix/char/buf_table.py ubrix/char/runner.py build/extracted/ubx_ckdrv.spice $(wildcard benches/lat/*.sp) $(SETUP)
	$(PYTHON) -m ubrix.char.lat_table build/extracted/ubx_lat_st.spice build/extracted/ubx_buf.spice build/extracted/ubx_bias.spice $@

build/tables/ubx_buf.md: build/extracted/ubx_buf.spice build/extracted/ubx_bias.spice ubrix/char/buf_table.py ubrix/char/runner.py $(wildcard benches/buf/*.sp) $(SETUP)
	$(PYTHON) -m ubrix.char.buf_table build/extracted/ubx_buf.spice build/extracted/ubx_bias.spice $@

build/tables/ubx_ckdrv.md: build/extracted/ubx_ckdrv.spice build/extracted/ubx_buf.spice build/extracted/ubx_bias.spice build/extracted/ubx_lat_st.spice ubrix/char/ckdrv_table.py ubrix/char/lat_table.py ubrix/char/buf_table.py ubrix/char/runner.py $(wildcard benches/ckdrv/*.sp) $(SETUP)
	$(PYTHON) -m ubrix.char.ckdrv_table build/extracted/ubx_ckdrv.spice build/extracted/ubx_buf.spice build/extracted/ubx_bias.spice build/extracted/ubx_lat_st.spice $@

build/tables/ubx_lat_lv.md: build/extracted/ubx_lat_lv.spice build/extracted/ubx_lat_st.spice build/extracted/ubx_buf.spice build/extracted/ubx_bias.spice ubrix/char/lat_table.py ubrix/char/buf_table.py ubrix/char/runner.py build/extracted/ubx_ckdrv.spice $(wildcard benches/lat/*.sp) $(SETUP)
	$(PYTHON) -m ubrix.char.lat_table build/extracted/ubx_lat_lv.spice build/extracted/ubx_buf.spice build/extracted/ubx_bias.spice $@ build/extracted/ubx_lat_st.spice

build/tables/ubx_cml2cmos.md: build/extracted/ubx_cml2cmos.spice build/extracted/ubx_bias.spice ubrix/char/conv_table.py ubrix/char/buf_table.py ubrix/char/runner.py $(wildcard benches/conv/*.sp) $(SETUP)
	$(PYTHON) -m ubrix.char.conv_table build/extracted/ubx_cml2cmos.spice build/extracted/ubx_bias.spice $@

build/tables/ubx_cmos2cml.md: build/extracted/ubx_cmos2cml.spice build/extracted/ubx_bias.spice build/extracted/ubx_buf.spice ubrix/char/conv_table.py ubrix/char/buf_table.py ubrix/char/runner.py $(wildcard benches/conv/*.sp) $(SETUP)
	$(PYTHON) -m ubrix.char.conv_table build/extracted/ubx_cmos2cml.spice build/extracted/ubx_bias.spice $@ build/extracted/ubx_buf.spice

# COMMITTED VIEWS
views: all
	cp build/lef/*.lef lef/
	cp $(CDL) cdl/
	cp build/tables/*.md doc/tables/

# REVIEW CASES (schematic decks, results in doc/design_review.rst)
review: $(SETUP)
	$(PYTHON) -m ubrix.char.runner benches/review/*.sp

# EXTRACTED NETLISTS, THE ONES THAT signoff SIMULATES
build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/ubrix.toml $*

# IDEAL VBN OF signoff/ubrix.toml, FROM THE EXTRACTED ubx_bias
bias: build/extracted/ubx_bias.spice $(SETUP)
	$(PYTHON) -m benches.bias_fixture ubx_bias

# TESTS
# signoff exits 0 on SIGNOFF OPEN, when every failure is on the pending list, which is printed last.
test: all tools
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

unit: $(SETUP)
	$(PYTHON) -m pytest tests -q

signoff:
	signoff run signoff/ubrix.toml

pending:
	@echo "---- open items (signoff/pending) ----"
	@grep -v '^\s*$$' signoff/pending

clean:
	rm -rf build
