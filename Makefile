PYTHON ?= python3
SPEC ?= specs/readout_slice.yaml
ABBOT = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m abbot_settle
STAMP = build/.installed

.PHONY: all slice stages fit check install test pytest signoff dummies guard-ring views datasheet study bench-predict \
	bench-size clean

all: slice

# the dependencies only: the stages run from src/, so a clone never takes over an installed copy
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	mkdir -p build && touch $@

install: $(STAMP)

# every stage runs each time, so that signoff judges what was just built; size makes the final fit at the
# sizes it chooses
slice: $(STAMP)
	$(ABBOT) fit --grid --spec $(SPEC)
	$(ABBOT) size $(SPEC)
	$(ABBOT) mux
	$(ABBOT) netlist
	$(ABBOT) layout
	$(ABBOT) views

# what a fault's patch can touch, on the grid that slice left in build/fit/grid; size fits again only where
# the patch moves a size or the bias
stages:
	$(ABBOT) size $(SPEC)
	$(ABBOT) mux
	$(ABBOT) netlist
	$(ABBOT) layout

fit: $(STAMP)
	$(ABBOT) fit --grid --spec $(SPEC)

check: $(STAMP)
	$(ABBOT) check

# the tests read the fit that slice leaves in build/fit, so that it is made once
pytest: slice
	$(PYTHON) -m pytest -q -m "not signoff_run" tests

signoff:
	signoff run signoff/readout_slice.toml

# LVS compares the dummies with the schematic netlist; this holds them to the rule itself, on Magic's own flat
# extraction
dummies:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m abbot_settle.dummies build/gds/readout_slice.gds

# the rule needs KLayout's Python module, which the machine's $PYTHON_EXE carries
guard-ring:
	@test -n "$(PYTHON_EXE)" || { echo "guard-ring: PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) rules/guard_ring.py build/gds/readout_slice.gds

# symbol, Verilog and LEF under build/views, which the rebuilt check compares with views/
views:
	$(ABBOT) views

# from the whole signoff run before it, refused when that run judged another GDS or netlist
datasheet:
	$(ABBOT) datasheet
	$(PYTHON) -m pytest -q -m signoff_run tests

# the study reads the predict bench of the signoff run before it
study:
	$(ABBOT) study

# outside CI's gates: one prediction against one extracted transient of the same corner, both timed here
bench-predict:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) benches/bench_predict.py

# outside CI's gates: the whole flow from the specification to signoff's verdict, each stage timed
bench-size: $(STAMP)
	PYTHONPATH=$(CURDIR)/src $(PYTHON) benches/bench_size.py

test: slice pytest dummies guard-ring signoff study datasheet

clean:
	rm -rf build
