# ----------------------------------------------------------------------------
# Makefile -- build, test and sign off the clock generator
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest signoff loop loop-pilot loop-behavioural dco tdc divider tables resonator

# ---------------------------------------------------------------- set-up
setup:
	bash .ci/setup

# ---------------------------------------------------------------- main job
# signoff sim exits non-zero when a row is missed, so the plot and the table
# are kept first and its status is passed on at the end.
LOOP_RUN := build/signoff/foscholder.sim.loop/spec

loop: setup
	@status=0; signoff sim signoff/foscholder.toml loop --corner tt || status=$$?; \
	cp $(LOOP_RUN)/loop/tt/lock_transient.png doc/lock_transient_tt.png || status=1; \
	grep -E '^[a-z_]+ = ' $(LOOP_RUN)/loop/tt/command.log || status=1; \
	cat $(LOOP_RUN)/table.md; \
	exit $$status

loop-pilot: setup
	FOSCHOLDER_LOOP_CYCLES=10 signoff sim signoff/foscholder.toml loop --corner tt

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
