# Digrail build and checks

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/digrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
BENCH ?= esd
CORNER ?= tt

.PHONY: all setup test model signoff sim layout layout-plot crossings temperature characterise datasheet ramps bounce-sweep hbm ci clean

all: signoff

# Python environment for the figures and tests
setup: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV) || { apt-get update -q && apt-get install -y -q python3-venv && /usr/bin/python3 -m venv $(VENV); }
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Unit tests of the figure extraction
test: setup
	$(WITH_VENV) $(VENV)/bin/python -m pytest -v tests

# Behavioural model, compiled for ngspice
model: build/model/digrail.osdi

build/model/digrail.osdi: model/digrail.va
	mkdir -p build/model
	openvaf $< -o $@

# Every bench at every corner, judged against the specification
signoff: setup layout model
	status=0; for config in $(CONFIGS); do \
	    echo "signoff: run $$config"; \
	    $(WITH_VENV) signoff run $$config || status=$$?; \
	done; exit $$status

# One bench at one corner while designing
sim: setup model
	$(WITH_VENV) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

# Block benches at the corner crossings, outside CI
crossings: setup
	$(WITH_VENV) $(VENV)/bin/python scripts/crossings.py

# Clamp voltage across temperature at each corner, outside CI
temperature: setup layout
	$(WITH_VENV) $(VENV)/bin/python scripts/temperature.py

# Model figures at each corner and a release waveform, outside CI
characterise: setup layout model
	$(WITH_VENV) $(VENV)/bin/python scripts/characterise.py

# Datasheet plots from the committed records, and the layout picture
datasheet: setup layout-plot
	$(WITH_VENV) $(VENV)/bin/python scripts/datasheet_plots.py

# Model and transistor records under doc/records, outside CI
ramps bounce-sweep hbm: setup layout model
	$(WITH_VENV) $(VENV)/bin/python scripts/records.py $@

# Leaf layouts from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS ?=

# Magic runs in an empty folder, so no cell left from an earlier run is read back
layout:
	rm -rf build/layout/work && mkdir -p build/layout/work
	cd build/layout/work && CELLS="$(CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/digrail.tcl </dev/null

# Picture of the assembly for the documents
layout-plot: layout
	python3 scripts/layout_plot.py

ci:
	bash .ci/run

clean:
	rm -rf build
