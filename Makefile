# ------------------------------------------------------------------------------
# Makefile   build and check the seven_carry library
# ------------------------------------------------------------------------------

CELLS    := INV_1 TAP TIEHILO FILL1 FILL2 FA_HYB_1
PYTHON   ?= build/venv/bin/python
JOBS     ?= $(shell nproc)
KIT      := $(PDK_ROOT)/ihp-sg13g2

export PYTHONPATH := $(CURDIR)

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(KIT)/libs.tech),)
$(error PDK_ROOT ($(PDK_ROOT)) holds no ihp-sg13g2)
endif

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef) build/lef/seven_carry_site.lef
VERILOG  := $(CELLS:%=build/verilog/%.v)

.PHONY: all gds lef verilog spiceinit views check test signoff clean
.SECONDEXPANSION:

all: gds lef verilog spiceinit

gds: $(GDS)
lef: $(LEF)
verilog: $(VERILOG)
spiceinit: build/spice/.spiceinit

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

build/gds/%.gds: cells/$$*/$$*.py seven_carry/*.py seven_carry/pcells/*.py
	$(PYTHON) $< $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl seven_carry/lef.py
	$(PYTHON) -m seven_carry.lef --gds $< --cdl cells/$*/$*.cdl -o $@

build/lef/seven_carry_site.lef: seven_carry/lef.py seven_carry/template.py
	$(PYTHON) -m seven_carry.lef --site -o $@

build/verilog/%.v: cells/$$*/$$*.cdl seven_carry/verilog.py seven_carry/functions.py
	$(PYTHON) -m seven_carry.verilog --cell $* --cdl $< -o $@

build/spice/.spiceinit: seven_carry/spiceinit.py
	$(PYTHON) -m seven_carry.spiceinit -o $@

# Copies the built LEF and Verilog over the committed ones; run after a change
# that moves them, since the rebuilt check compares the two
views: lef verilog
	cp $(LEF) lef/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: test signoff

test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run signoff/seven_carry.toml

clean:
	rm -rf build/gds build/lef build/verilog build/spice build/signoff
