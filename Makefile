# thistle-lock build, simulation and test targets

PYTHON ?= python3
CORNER ?= typ
RIPPLE ?= 20mV
VCTL ?= 0.5
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE := doubler pfd cp
CORE_GDS := $(CORE:%=build/layout/%.gds)

.PHONY: all core sim testmode test pytest rules signoff pending layout crossings model-compare mode-change clean

all: rtl core

include rtl/Makefile.inc

# drawn core
# Magic writes rppd without EXTBlock, so every GDS passes through rppd_extblock.py, which leaves
# a layout without rppd as it is.
core: $(CORE_GDS)

build/layout/%.gds: layout/%.tcl layout/rppd_extblock.py
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "make: layout/$*.tcl wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/rppd_extblock.py $@

# The pll bench carries exactly 20 mV p-p of ripple on VDDD, so other values are refused.
sim: all
	@test "$(RIPPLE)" = "20mV" || { echo "make sim: the pll bench runs with RIPPLE=20mV only"; exit 2; }
	signoff sim signoff/thistle_lock.toml pll --corner $(CORNER)

testmode: all
	signoff sim signoff/thistle_lock.toml testmode --corner $(CORNER) --at vctl_pin=$(VCTL)

test: pytest rules signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

rules: core
	$(PYTHON_EXE) layout/rules.py $(CORE_GDS)

# Each configuration is run whole; SIGNOFF OPEN (exit 0) is the verdict while rows stand pending.
signoff: all
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# Each drawn block's own configuration runs DRC, LVS, extraction and its row.
layout: core
	@set -e; for block in $(CORE); do echo "signoff run signoff/$$block.toml"; signoff run signoff/$$block.toml; done
	$(PYTHON_EXE) layout/rules.py $(CORE_GDS)
	@$(PYTHON) layout/areas.py $(CORE)

# The crossings of supply, temperature and passives, run once by hand, never by CI.
crossings: all
	signoff run signoff/crossings/crossings.toml

# The model bench and the pll bench at one corner, side by side, then both lock times.
model-compare: all
	signoff sim signoff/thistle_lock.toml model --corner $(CORNER) --out build/compare/model
	signoff sim signoff/thistle_lock.toml pll --corner $(CORNER) --out build/compare/pll
	@$(PYTHON) -m measure.model_compare build/compare/model build/compare/pll $(CORNER)

# The whole circuit through a test-mode measurement and back, run once by hand, never by CI.
mode-change: all
	signoff run signoff/runs/mode_change.toml

clean:
	rm -rf build
