PYTHON ?= .venv/bin/python
CELLS := ubx_buf

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ubrix_site.lef
CDL := build/cdl/ubrix.cdl

LAYOUT_SRC := $(wildcard ubrix/*.py ubrix/layout/*.py ubrix/tech/*.py)

.PHONY: all gds lef cdl views review bias test unit signoff clean

all: gds lef cdl

gds: $(GDS)
lef: $(LEF)
cdl: $(CDL)

build/gds/%.gds: cells/%.spice cells/%.toml $(LAYOUT_SRC)
	$(PYTHON) -m ubrix.layout.cell $*

build/lef/%.lef: build/gds/%.gds ubrix/layout/lef_writer.py
	$(PYTHON) -m ubrix.layout.lef_writer $*

build/lef/ubrix_site.lef: ubrix/template.py ubrix/layout/lef_writer.py
	$(PYTHON) -c "from ubrix.layout.lef_writer import write_site; write_site('$@')"

$(CDL): $(CELLS:%=cells/%.spice) ubrix/views/cdl.py ubrix/netlist.py
	$(PYTHON) -m ubrix.views.cdl $@ $(CELLS)

# COMMITTED VIEWS
views: all
	cp build/lef/*.lef lef/
	cp $(CDL) cdl/

# REVIEW CASES (schematic decks, results in doc/design_review.rst)
review:
	$(PYTHON) -m ubrix.char.runner benches/review/*.sp

# IDEAL BIAS FIXTURE OF signoff/ubrix.toml
bias:
	$(PYTHON) -m benches.bias_fixture

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest tests -q

signoff:
	signoff run signoff/ubrix.toml

clean:
	rm -rf build
