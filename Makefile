# ------------------------------------------------------------------------------
# Makefile   build and check the seven_carry library
# ------------------------------------------------------------------------------

CELLS    := INV_1 TAP TIEHILO FILL1 FILL2 XOR2_DCVSL_1 FA_HYB_1
VENV     := build/venv
PYTHON   ?= $(VENV)/bin/python
JOBS     ?= $(shell nproc)
KIT      := $(PDK_ROOT)/ihp-sg13g2

export PYTHONPATH := $(CURDIR)

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(KIT)/libs.tech),)
$(error PDK_ROOT ($(PDK_ROOT)) holds no ihp-sg13g2)
endif

CORNERS  := tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C
BLOCKS   := rca4 adders

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef) build/lef/seven_carry_site.lef
VERILOG  := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB      := $(CORNERS:%=build/lib/seven_carry_%.lib)
TT_LIB   := build/lib/seven_carry_tt_1p20V_25C.lib
DATASHEETS := $(CELLS:%=doc/datasheets/%.rst)
PICTURES := $(CELLS:%=build/datasheets/%.png)
VALUES   := build/signoff/seven_carry/spec/values.csv
CHARACTERISER := seven_carry/characterise.py seven_carry/liberty.py seven_carry/measure.py \
                 seven_carry/logic.py seven_carry/functions.py seven_carry/spiceinit.py

PLATFORM := build/platform/library.mk
ROUTED   := $(BLOCKS:%=build/block/%/6_final.gds)
# Schematics of the blocks signed off as analog blocks, for their LVS
SCHEMATICS := build/schematic/rca4.cdl
SIGNOFF  := seven_carry rca4
DENSITY_BLOCK ?= adders

.PHONY: all gds lef verilog spiceinit extract lib platform block density compare views datasheets check test signoff pages tools clean solve
.SECONDEXPANSION:

all: gds lef verilog spiceinit

gds: $(GDS)
lef: $(LEF)
verilog: $(VERILOG)
spiceinit: build/spice/.spiceinit
extract: $(EXTRACTED)
lib: $(LIB)
platform: $(PLATFORM)
block: $(ROUTED) $(SCHEMATICS)
.NOTPARALLEL: block

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

# Every Python step waits for the environment but is not rebuilt when it changes
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

$(GDS) $(LEF) $(VERILOG) build/spice/.spiceinit $(LIB) $(PLATFORM) $(SCHEMATICS) $(DATASHEETS) $(PICTURES): | $(VENV)/.installed

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

DRAWING  := seven_carry/layout.py seven_carry/template.py seven_carry/rules.py seven_carry/layers.py seven_carry/islands.py \
            seven_carry/route.py seven_carry/pcells/*.py seven_carry/cellgen/*.py

# A generated cell is drawn from its committed solution, which make never writes
build/gds/%.gds: cells/$$*/$$*.py $$(wildcard cells/$$*/$$*.place) $(DRAWING)
	$(PYTHON) $< $@

# The width search of one generated cell, at design time; LABELS names the inner
# nets that the benches probe
solve: | $(VENV)/.installed
	@[ -n "$(CELL)" ] || { echo "make solve needs CELL=NAME"; exit 1; }
	$(PYTHON) -m seven_carry.cellgen $(CELL) $(addprefix --label ,$(LABELS))

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl seven_carry/lef.py
	$(PYTHON) -m seven_carry.lef --gds $< --cdl cells/$*/$*.cdl -o $@

build/lef/seven_carry_site.lef: seven_carry/lef.py seven_carry/template.py
	$(PYTHON) -m seven_carry.lef --site -o $@

build/verilog/%.v: cells/$$*/$$*.cdl $(TT_LIB) seven_carry/verilog.py seven_carry/tables.py seven_carry/functions.py
	$(PYTHON) -m seven_carry.verilog --cell $* --cdl $< --liberty $(TT_LIB) -o $@

build/spice/.spiceinit: seven_carry/spiceinit.py
	$(PYTHON) -m seven_carry.spiceinit -o $@

# ------------------------------------------------------------------------------
# Extraction and characterisation
# ------------------------------------------------------------------------------

# One signoff extract for all cells, since it empties its log folder first
$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract signoff/seven_carry.toml $(CELLS) -j $(JOBS) --out build/signoff/extract

$(LIB) &: $(EXTRACTED) $(LEF) $(CHARACTERISER) signoff/seven_carry.limits.toml
	$(PYTHON) -m seven_carry.characterise --cells $(CELLS) --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Flow platform and blocks
# ------------------------------------------------------------------------------

$(PLATFORM): $(GDS) $(LIB) lef/*.lef platform/* seven_carry/platform.py seven_carry/template.py
	$(PYTHON) -m seven_carry.platform --cells $(CELLS) -o build/platform

# Each run starts in an empty folder, which holds the flow's results, logs,
# reports and objects of that run only. Its wall and CPU time go to
# flow_time.txt; times runs in the recipe's own shell, the flow's parent.
# The flow's own make runs with -j1, because OpenROAD-flow-scripts finds no
# rule for its floorplan SDC under a parallel make, and the flows run one at a
# time, since each uses JOBS threads.
# The flow's home is checked when a block rule is expanded, so a missing one stops
# make before the platform is built
FLOW_CHECK = $(if $(strip $(FLOW_HOME)),$(if $(wildcard $(FLOW_HOME)/Makefile),,$(error FLOW_HOME ($(FLOW_HOME)) holds no OpenROAD-flow-scripts flow)),$(error FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts))

build/block/%/6_final.odb build/block/%/6_final.gds: $$(FLOW_CHECK) $(PLATFORM) blocks/$$*/*
	rm -rf build/block/$*
	start=$$(date +%s); \
	$(MAKE) -j1 -f $(FLOW_HOME)/Makefile finish \
	    DESIGN_CONFIG=$(CURDIR)/blocks/$*/config.mk \
	    PLATFORM_DIR=$(CURDIR)/build/platform \
	    RESULTS_DIR=$(CURDIR)/build/block/$* \
	    LOG_DIR=$(CURDIR)/build/block/$*/logs \
	    REPORTS_DIR=$(CURDIR)/build/block/$*/reports \
	    OBJECTS_DIR=$(CURDIR)/build/block/$*/objects \
	    NUM_CORES=$(JOBS) || exit 1; \
	times > build/block/$*/times.txt; \
	tail -1 build/block/$*/times.txt | awk -v block=$* -v wall=$$(( $$(date +%s) - start )) -v jobs=$(JOBS) \
	    '{ gsub(/[ms]/, " "); printf "flow %s: %d s wall, %.0f s cpu, %d jobs\n", block, wall, $$1 * 60 + $$2 + $$3 * 60 + $$4, jobs }' \
	    | tee build/block/$*/flow_time.txt

# A block's schematic for LVS, from its structural Verilog and the cells' CDL
build/schematic/%.cdl: blocks/$$*/$$*.v $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) seven_carry/schematic.py seven_carry/placed.py
	$(PYTHON) -m seven_carry.schematic --verilog $< -o $@

# The kit's density deck on the merged GDS of one routed block; unmet rules are
# reported in doc/results/density.rst and do not stop the build
density: build/block/$(DENSITY_BLOCK)/6_final.gds seven_carry/density.py | $(VENV)/.installed
	$(PYTHON) -m seven_carry.density --block $(DENSITY_BLOCK) --threads $(JOBS)

# Every logic cell beside the kit's cells on one extracted bench; the kit's cells
# are extracted into build/compare and the page is rewritten on every run
compare: $(EXTRACTED) $(LEF) seven_carry/compare.py | $(VENV)/.installed
	$(PYTHON) -m seven_carry.compare --jobs $(JOBS)

# Copies the built LEF, Liberty and Verilog over the committed ones; run after a change
# that moves them, since the rebuilt check compares the two
views: lef verilog lib
	cp $(LEF) lef/
	mkdir -p lib
	cp $(LIB) lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# ------------------------------------------------------------------------------
# Datasheets
# ------------------------------------------------------------------------------

# The pages hold the spec figures of the last signoff run, so they are written
# after make signoff and never by make all
datasheets: $(DATASHEETS) $(PICTURES)

ifneq ($(filter datasheets doc/datasheets/%,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(VALUES)),)
$(error $(VALUES) is missing; run make signoff before make datasheets)
endif
endif

doc/datasheets/%.rst: $(LIB) build/lef/%.lef cells/$$*/$$*.cdl $$(wildcard cells/$$*/$$*.place) $(VALUES) \
                      signoff/seven_carry.toml seven_carry/datasheet.py seven_carry/tables.py seven_carry/functions.py
	$(PYTHON) -m seven_carry.datasheet --cell $* -o $@

build/datasheets/%.png: build/gds/%.gds build/lef/%.lef seven_carry/datasheet.py
	$(PYTHON) -m seven_carry.datasheet --cell $* --picture $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# The steps run in order, since the datasheets and the tests read what the signoff
# run wrote. A failing step after the build does not stop the later ones, so that one
# run shows every failure; the target fails if any step failed.
CHECK_STEPS := signoff density compare datasheets pages test

check: | $(VENV)/.installed
	@mkdir -p build; : > build/check_times.txt; status=0; \
	for step in tools build $(CHECK_STEPS); do \
	    begin=$$(date +%s); echo "=== $$step"; \
	    case $$step in \
	        build) $(MAKE) --no-print-directory -j$(JOBS) all block || exit 1 ;; \
	        tools) $(MAKE) --no-print-directory tools || exit 1 ;; \
	        datasheets) $(MAKE) --no-print-directory -j$(JOBS) datasheets || status=1 ;; \
	        *) $(MAKE) --no-print-directory $$step || status=1 ;; \
	    esac; \
	    printf '%-12s %5d s\n' $$step $$(( $$(date +%s) - begin )) | tee -a build/check_times.txt; \
	done; \
	exit $$status

# Tools that the build and the sign-off call from PATH
tools:
	@missing=0; \
	for tool in python3 ngspice klayout magic netgen openroad yosys signoff git; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; missing=1; }; \
	done; \
	[ -f "$(FLOW_HOME)/Makefile" ] || { echo "FLOW_HOME ($(FLOW_HOME)) holds no OpenROAD-flow-scripts flow"; missing=1; }; \
	exit $$missing

# The pages that make datasheets, make compare and make density wrote must be the committed ones
pages:
	@git diff --stat --exit-code -- doc/datasheets doc/results/kit_comparison.rst doc/results/density.rst || \
	    { echo "the pages differ from those of this run; commit the pages that make datasheets, make compare and make density wrote"; exit 1; }

test: all block | $(VENV)/.installed
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs, and the target fails if any of them fails
signoff: all block
	status=0; for name in $(SIGNOFF); do signoff run signoff/$$name.toml -j $(JOBS) || status=1; done; exit $$status

clean:
	rm -rf build/gds build/lef build/verilog build/spice build/signoff build/extracted build/characterise build/lib \
	       build/datasheets build/platform build/block build/schematic build/density
