PYTHON ?= python3
SUDYN = PYTHONPATH=$(CURDIR) $(PYTHON) -m sudyn.cli
export OMP_NUM_THREADS = 1

CENTRAL = sudyn_sfld_or8_1 sudyn_eccd_or8_1 sudyn_eccd_or4_1 sudyn_eccd_ref
EXTENSION = sudyn_sfld_or16_1 sudyn_eccd_or16_1 sudyn_ckd_or8_1
SINGLE_HEIGHT = sudyn_eccd_or4_1
CELLS = $(CENTRAL) $(EXTENSION)

GDS = $(CELLS:%=build/gds/%.gds)
CENTRAL_GDS = $(CENTRAL:%=build/gds/%.gds)
EXTENSION_GDS = $(EXTENSION:%=build/gds/%.gds)
placed = $(foreach c,$(1),build/gds/$(c).gds:$(if $(filter $(c),$(SINGLE_HEIGHT)),single,double))
STAMP = build/.installed

# nproc follows OMP_NUM_THREADS, which is 1 for ngspice, so the count is taken without it
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

CASES = case_inv case_nand2 case_nor2 case_nand3 case_nor3 case_aoi21 case_oai21 case_xor2 case_mux2 case_buf2 keeper_vdd \
	long_keeper fold_wide fold_grid mixed_l mixed_l_buf prowtrack
CASES_DOUBLE = inv_dh sfld_wide_pout mixed_l_dh prowtrack_dh
CASE_GDS = $(CASES:%=build/cases/gds/%.gds) $(CASES_DOUBLE:%=build/cases/gds/%.gds)

GENERATOR = $(filter-out sudyn/characterize/% sudyn/template_check.py,$(wildcard sudyn/*.py sudyn/*/*.py)) sudyn/rules/table.json
TEMPLATE_CHECK = PYTHONPATH=$(CURDIR) $(PYTHON) -m sudyn.template_check
CORNERS = typ_1p20V_25C slow_1p08V_125C
LIBS = $(CORNERS:%=build/lib/sudyn_%.lib)
EXTENSION_LIBS = $(CORNERS:%=build/lib/sudyn_ext_%.lib)

.PHONY: all install library cells lef extract characterize views liberty block block-check block-sim crosscheck cases cases-signoff bench test check stage1 \
	extract-extension characterize-extension crosscheck-extension views-extension liberty-extension evaluation stage2 clean

all: library

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@mkdir -p build && touch $@

install: $(STAMP)

build/gds/%.gds: cells/%.cdl cells/%.v $(GENERATOR)
	$(SUDYN) build $< --out build --height $(if $(filter $*,$(SINGLE_HEIGHT)),single,double)

cells: $(GDS)

build/cases/gds/%.gds: tests/cases/generator/%.cdl tests/cases/generator/%.v $(GENERATOR)
	$(SUDYN) build $< --height $(if $(filter $*,$(CASES_DOUBLE)),double,single) --out build/cases

# Static test cells of the generator, judged on layout checks only
cases: $(CASE_GDS)

# A case that does not build leaves no layout, which signoff fails unless signoff/pending holds it
cases-signoff: $(STAMP)
	@start=$$(date +%s); $(MAKE) --no-print-directory -k cases || echo "some cases did not build"; \
	  $(TEMPLATE_CHECK) $(CASES:%=build/cases/gds/%.gds:single) $(CASES_DOUBLE:%=build/cases/gds/%.gds:double); checked=$$?; \
	  signoff run signoff/cases.toml --only drc,lvs,lef,original; \
	  status=$$?; [ $$checked -eq 0 ] || status=1; echo "cases took $$(( $$(date +%s) - start )) s"; exit $$status

# Build time of every cell and case, one at a time on one core
bench: $(STAMP)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m sudyn.bench \
	  $(foreach c,$(CELLS),cells/$(c).cdl:$(if $(filter $(c),$(SINGLE_HEIGHT)),single,double)) \
	  $(foreach c,$(CASES),tests/cases/generator/$(c).cdl:single) \
	  $(foreach c,$(CASES_DOUBLE),tests/cases/generator/$(c).cdl:double)

# Committed abstracts are refreshed from the build, and signoff compares the two
lef: cells
	cp $(CELLS:%=build/lef/%.lef) build/lef/sudyn_dh.lef lef/

# Extracted netlists, the ones signoff simulates
extract: $(CENTRAL_GDS)
	signoff extract signoff/central.toml

characterize: extract
	@start=$$(date +%s); $(PYTHON) -m sudyn.characterize signoff/central.toml --out build/lib --jobs $(JOBS); \
	  status=$$?; echo "characterisation took $$(( $$(date +%s) - start )) s"; exit $$status

# Our own cross-checks of the fresh Liberty on the extracted netlists
crosscheck: characterize
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests/extracted

views:
	$(PYTHON) -m sudyn.characterize.views --lib lib --models cells --verilog build/verilog --datasheets build/datasheets

# Committed Liberty, Verilog and datasheets are refreshed from the build, and signoff compares the first two
liberty: characterize
	cp $(LIBS) $(LIBS:%.lib=%.inputs_high.csv) lib/
	$(MAKE) --no-print-directory views
	cp build/verilog/*.v verilog/
	cp build/datasheets/* doc/datasheets/

# Routed block of the central row cells, and its gate-level run over the routed netlist
block: $(CENTRAL_GDS)
	$(MAKE) --no-print-directory -C block NUM_CORES=$(JOBS)

block-sim: block
	bash block/sim/run.sh final

# The domino timing report of the routed block, judged after every flow run
block-check: block
	$(PYTHON) block/check_domino.py build/block/reports/6_domino.rpt --after build/block/6_final.odb

# The other library cells, in their own Liberty sudyn_ext_CORNER.lib beside the central cells' one
extract-extension: $(EXTENSION_GDS)
	signoff extract signoff/sudyn.toml $(EXTENSION)

characterize-extension: extract-extension
	@start=$$(date +%s); $(PYTHON) -m sudyn.characterize signoff/sudyn.toml --library sudyn_ext $(EXTENSION:%=--cell %) \
	  --out build/lib --jobs $(JOBS); status=$$?; echo "characterisation took $$(( $$(date +%s) - start )) s"; exit $$status

# Our own second simulations of the extension cells on the fresh Liberty
crosscheck-extension: characterize-extension
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests/extension

views-extension:
	$(PYTHON) -m sudyn.characterize.views --config signoff/sudyn.toml --library sudyn_ext --lib lib --models cells \
	  --verilog build/verilog --datasheets build/datasheets

liberty-extension: characterize-extension
	cp $(EXTENSION_LIBS) $(EXTENSION_LIBS:%.lib=%.inputs_high.csv) $(EXTENSION_LIBS:%.lib=%.late_input.csv) lib/
	$(MAKE) --no-print-directory views-extension
	cp $(EXTENSION:%=build/verilog/%.v) verilog/
	cp $(EXTENSION:%=build/datasheets/%.rst) $(EXTENSION:%=build/datasheets/%.png) doc/datasheets/

# Extracted evaluation of every ECCD gate over the library's supply and temperature range, which the
# datasheets quote where it is slower than the slow corner
evaluation: $(STAMP)
	signoff sim signoff/sudyn.toml eccd_eval --at temp=25,125 --at vdd=1.08,1.2
	cp build/signoff/sudyn.sim.eccd_eval/spec/values.csv benches/eccd_eval.csv

library: $(STAMP)
	$(MAKE) --no-print-directory cells

test: $(STAMP)
	@start=$$(date +%s); PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests --ignore=tests/extracted --ignore=tests/extension; \
	  status=$$?; echo "unit tests took $$(( $$(date +%s) - start )) s"; exit $$status

stage1: $(STAMP)
	@start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) $(CENTRAL_GDS) \
	  && $(TEMPLATE_CHECK) $(call placed,$(CENTRAL)) \
	  && $(MAKE) --no-print-directory characterize views crosscheck \
	  && $(MAKE) --no-print-directory block-check block-sim && signoff run signoff/central.toml; \
	  status=$$?; echo "stage 1 took $$(( $$(date +%s) - start )) s"; exit $$status

# Every other library cell on stage 1's builds, and the whole library's signoff
stage2: $(STAMP)
	@start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) $(EXTENSION_GDS) \
	  && $(TEMPLATE_CHECK) $(call placed,$(EXTENSION)) \
	  && $(MAKE) --no-print-directory characterize-extension views-extension crosscheck-extension \
	  && signoff run signoff/sudyn.toml; \
	  status=$$?; echo "stage 2 took $$(( $$(date +%s) - start )) s"; exit $$status

check: test stage1 stage2 cases-signoff

clean:
	rm -rf build/gds build/lef build/reports build/signoff build/extracted build/cases build/lib build/characterize build/verilog build/datasheets build/block
