# ----------------------------------------------------------------------------
# Makefile -- build, test and sign off the clock generator
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest signoff loop loop-behavioural dco tdc divider tables resonator

# ---------------------------------------------------------------- set-up
setup:
	bash .ci/setup

# ---------------------------------------------------------------- main job
loop: setup
	signoff sim signoff/foscholder.toml loop --corner tt
	cp build/signoff/foscholder.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient_tt.png

loop-behavioural: setup
	$(PYTHON) -m benches.cosim.build
	ngspice -b benches/loop_behavioural.sp

# ---------------------------------------------------------------- tests
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@mkdir -p build; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -v 2>&1 | tee build/signoff-$$name.log; \
	    status=$${PIPESTATUS[0]}; \
	    $(PYTHON) -m benches.times build/signoff/$$name/report.json; \
	    echo "---- signoff/pending"; cat signoff/pending; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ---------------------------------------------------------------- single benches at tt
dco tdc divider:
	signoff sim signoff/foscholder.toml $@ --corner tt

# ---------------------------------------------------------------- generators
tables:
	$(PYTHON) -m model.gmid_tables

resonator:
	$(PYTHON) -m model.resonator
