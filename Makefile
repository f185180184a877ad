PYTHON ?= python3
SPEC ?= specs/readout_slice.yaml
ABBOT = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m abbot_settle
STAMP = build/.installed

.PHONY: all slice stages fit check install test pytest signoff dummies clean

all: slice

# the dependencies only: the stages run from src/, so a clone never takes over an installed copy
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	mkdir -p build && touch $@

install: $(STAMP)

# every stage runs each time, so that signoff judges what was just built
slice: $(STAMP)
	$(ABBOT) size $(SPEC)
	$(ABBOT) fit
	$(ABBOT) mux
	$(ABBOT) netlist
	$(ABBOT) layout

# what a fault's patch can touch, on the fits that slice left in build/fit
stages:
	$(ABBOT) size $(SPEC)
	$(ABBOT) mux
	$(ABBOT) netlist
	$(ABBOT) layout

fit: $(STAMP)
	$(ABBOT) size $(SPEC)
	$(ABBOT) fit

check: $(STAMP)
	$(ABBOT) check

# the tests read the fit that slice leaves in build/fit, so that it is made once
pytest: slice
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/readout_slice.toml

# LVS compares the dummies with the schematic netlist; this holds them to the rule itself, on Magic's own flat
# extraction
dummies:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m abbot_settle.dummies build/gds/readout_slice.gds

test: slice pytest dummies signoff

clean:
	rm -rf build
