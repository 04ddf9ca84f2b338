PYTHON ?= python3
SUDYN = PYTHONPATH=$(CURDIR) $(PYTHON) -m sudyn.cli
export OMP_NUM_THREADS = 1

CENTRAL = sudyn_sfld_or8_1
SINGLE_HEIGHT =
CELLS = $(CENTRAL)

GDS = $(CELLS:%=build/gds/%.gds)
STAMP = build/.installed

.PHONY: all install library cells lef test check stage1 clean

all: library

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@mkdir -p build && touch $@

install: $(STAMP)

build/gds/%.gds: cells/%.cdl cells/%.v $(wildcard sudyn/*.py sudyn/*/*.py) sudyn/rules/table.json
	$(SUDYN) build $< --out build --height $(if $(filter $*,$(SINGLE_HEIGHT)),single,double)

cells: $(GDS)

# Committed abstracts are refreshed from the build, and signoff compares the two
lef: cells
	cp $(CELLS:%=build/lef/%.lef) build/lef/sudyn_dh.lef lef/

library: $(STAMP)
	$(MAKE) --no-print-directory cells

test: $(STAMP)
	@start=$$(date +%s); PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests; \
	  status=$$?; echo "unit tests took $$(( $$(date +%s) - start )) s"; exit $$status

stage1: $(STAMP)
	@start=$$(date +%s); $(MAKE) --no-print-directory cells && signoff run signoff/central.toml; \
	  status=$$?; echo "stage 1 took $$(( $$(date +%s) - start )) s"; exit $$status

check: test stage1

clean:
	rm -rf build/gds build/lef build/reports build/signoff build/extracted
