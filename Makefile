# ------------------------------------------------------------------------------
# Makefile   build and check the seven_carry library
# ------------------------------------------------------------------------------

CELLS    := INV_1 TAP TIEHILO FILL1 FILL2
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

.PHONY: all gds lef spiceinit check test signoff clean
.SECONDEXPANSION:

all: gds lef spiceinit

gds: $(GDS)
lef: $(LEF)

build/gds/%.gds: cells/$$*/$$*.py seven_carry/*.py seven_carry/pcells/*.py
	$(PYTHON) $< $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl seven_carry/lef.py
	$(PYTHON) -m seven_carry.lef --gds $< --cdl cells/$*/$*.cdl -o $@

build/lef/seven_carry_site.lef: seven_carry/lef.py seven_carry/template.py
	$(PYTHON) -m seven_carry.lef --site -o $@

spiceinit: build/spice/.spiceinit

build/spice/.spiceinit: seven_carry/spiceinit.py
	$(PYTHON) -m seven_carry.spiceinit -o $@

check: test signoff

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/seven_carry.toml

clean:
	rm -rf build/gds build/lef build/spice build/signoff
