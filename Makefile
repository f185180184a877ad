PYTHON ?= python3
SPEC ?= specs/readout_slice.yaml
ABBOT = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m abbot_settle
STAMP = build/.installed

.PHONY: all slice stages check install test pytest signoff clean

all: slice

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

install: $(STAMP)

slice: $(STAMP) stages

# every stage runs each time, so that signoff judges what was just built
stages:
	$(ABBOT) size $(SPEC)
	$(ABBOT) netlist
	$(ABBOT) layout

check: $(STAMP)
	$(ABBOT) check

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/readout_slice.toml

test: pytest slice signoff

clean:
	rm -rf build
