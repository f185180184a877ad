PYTHON ?= python3
SPEC ?= specs/readout_slice.yaml
ABBOT = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m abbot_settle
STAMP = build/.installed

.PHONY: all slice stages fit check install test pytest signoff clean

all: slice

# the dependencies only: the stages run from src/, so a clone never takes over an installed copy
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	mkdir -p build && touch $@

install: $(STAMP)

slice: $(STAMP) stages

# every stage runs each time, so that signoff judges what was just built
stages:
	$(ABBOT) size $(SPEC)
	$(ABBOT) netlist
	$(ABBOT) layout

# not part of slice yet: no later stage reads the fits, and one grid size is refused (signoff/pending)
fit: $(STAMP)
	$(ABBOT) size $(SPEC)
	$(ABBOT) fit

check: $(STAMP)
	$(ABBOT) check

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/readout_slice.toml

test: pytest slice signoff

clean:
	rm -rf build
