# thistle-lock build, simulation and test targets

PYTHON ?= python3
CORNER ?= typ
RIPPLE ?= 20mV
VCTL ?= 0.5
FASTLOCK ?= 1
TM_HI ?= 0
EN_AT ?= 50n
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE := doubler pfd cp
CORE_GDS := $(CORE:%=build/layout/%.gds)

.PHONY: all core sim testmode test pytest rules signoff pending layout crossings model-compare mode-change compare-doubler release-mismatch aligned clean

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

# The pll bench carries exactly 20 mV p-p of ripple on VDDD, so other values are refused. signoff
# judges a row "on the schematic" while any block of its bench is undrawn, so every figure is
# printed again with the blocks that were extracted and those on their schematics. signoff sim
# exits non-zero where a row is missed (the 800 ns row with FASTLOCK=0, for one); the figures are
# printed then too, and make still ends with signoff's status.
sim: all
	@test "$(RIPPLE)" = "20mV" || { echo "make sim: the pll bench runs with RIPPLE=20mV only"; exit 2; }
	@status=0; \
	signoff sim signoff/thistle_lock.toml pll --corner $(CORNER) --at fastlock=$(FASTLOCK) --at en_at=$(EN_AT) --out build/sim/pll-$(CORNER)-fastlock$(FASTLOCK)-$(EN_AT) || status=$$?; \
	$(PYTHON) -m measure.show build/sim/pll-$(CORNER)-fastlock$(FASTLOCK)-$(EN_AT) pll && exit $$status

testmode: all
	@status=0; \
	signoff sim signoff/thistle_lock.toml testmode --corner $(CORNER) --at vctl_pin=$(VCTL) --at tm_hi=$(TM_HI) --out build/sim/testmode-$(CORNER)-$(VCTL)-$(TM_HI) || status=$$?; \
	$(PYTHON) -m measure.show build/sim/testmode-$(CORNER)-$(VCTL)-$(TM_HI) testmode && exit $$status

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

# The pll bench with and without the doubler at typ in both modes, beside the loop model's four
# lock times, run once by hand, never by CI. signoff sim exits non-zero where a row is missed (the
# 800 ns row with FASTLOCK low, for one), so its exit status is not the test here: measure.compare_doubler
# fails on any run that left no figures.
COMPARE := build/compare-doubler
compare-doubler: all
	@rm -rf $(COMPARE) && mkdir -p $(COMPARE)
	@set -e; pids=""; \
	for mode in 1 0; do \
	  signoff sim signoff/thistle_lock.toml pll --corner typ --at fastlock=$$mode --out $(COMPARE)/pll-$$mode >$(COMPARE)-pll-$$mode.log 2>&1 & pids="$$pids $$!"; \
	  signoff sim signoff/runs/compare_doubler.toml pll_no_doubler --corner typ --at fastlock=$$mode --out $(COMPARE)/single-$$mode >$(COMPARE)-single-$$mode.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff sim signoff/thistle_lock.toml model --corner typ --out $(COMPARE)/model >$(COMPARE)-model.log 2>&1 & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || echo "make compare-doubler: a run missed a row or failed; see $(COMPARE)-*.log"; done
	@$(PYTHON) -m measure.compare_doubler $(COMPARE)

# The aligned start's release bench over 20 mismatch samples at typ, run once by hand, never by CI.
release-mismatch: all
	signoff sim signoff/thistle_lock.toml release --corner typ --samples 20 --out build/release-mismatch

# The pll bench with the aligned start in the top level, at three corners and two enable instants,
# run once by hand, never by CI.
aligned: all
	signoff run signoff/runs/aligned_start.toml

# The whole circuit through a test-mode measurement and back, run once by hand, never by CI.
mode-change: all
	signoff run signoff/runs/mode_change.toml

# The aligned start's means on the loop model, from the model bench at three corners, run once by
# hand, never by CI. Every corner's bench runs first, with the release deck that CI leaves out,
# then the study's sweep of EN instants.
STUDY := build/aligned-study
aligned-study: all
	@set -e; for corner in typ slow fast; do \
	  signoff sim signoff/thistle_lock.toml model --corner $$corner --at release=1 --out $(STUDY)/model-$$corner; \
	done
	$(PYTHON) -m measure.fast_lock_study $(STUDY)/model-typ $(STUDY)/model-slow $(STUDY)/model-fast \
	    --work $(STUDY)/work --tables aligned --means start,aligned,trim,damping,period,own,passes \
	    --release $(STUDY)/model-typ $(STUDY)/model-slow $(STUDY)/model-fast

clean:
	rm -rf build
