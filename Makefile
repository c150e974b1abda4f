# ----------------------------------------------------------------------------
# Makefile -- build, test and sign off the clock generator
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest signoff loop loop-pilot loop-behavioural loop-ss loop-ff loop-crossings
.PHONY: dco tdc tdc-dither divider tables resonator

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

# ---------------------------------------------------------------- loop at ss and ff, out of CI
# FOSCHOLDER_LOOP_WHOLE adds the whole transistor loop at a corner other than
# tt. Each corner has its own run folder, so the two targets can run at once.
CORNER_RUNS := build/loop_corners

loop-ss loop-ff: setup
	@corner=$(@:loop-%=%); out=$(CORNER_RUNS)/$$corner; status=0; \
	FOSCHOLDER_LOOP_WHOLE=1 signoff sim signoff/foscholder.toml loop --corner $$corner \
	    --out $$out || status=$$?; \
	grep -E '^[a-z_]+ = ' $$out/spec/loop/$$corner/command.log || status=1; \
	cat $$out/spec/table.md; \
	exit $$status

# Settling run and ten cycles off the corners: slow and cold, fast and hot at
# the low supply, and fast transistors with the slow corner's coil. --at sets
# only the supply, the temperature or a deck parameter, so the kit's resistor
# and MIM corners can't be crossed with the transistors here.
CROSSINGS := "slow_cold ss --at temp=-40" \
             "fast_hot_low_supply ff --at temp=125 --at vdd=1.71" \
             "fast_slow_coil ff --at qcoil=10"

loop-crossings: setup
	@status=0; for crossing in $(CROSSINGS); do \
	    set -- $$crossing; name=$$1; corner=$$2; shift 2; \
	    signoff sim signoff/foscholder.toml loop --corner $$corner "$$@" \
	        --out $(CORNER_RUNS)/$$name || status=1; \
	    cat $(CORNER_RUNS)/$$name/spec/table.md; \
	done; exit $$status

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

# ---------------------------------------------------------------- TDC dither step, out of CI
# No row judges the dither step, so sign-off runs the tdc sweep alone. The
# deck's dither parameter adds the run with both dither bits set.
TDC_DITHER_RUN := build/tdc_dither

tdc-dither: setup
	@status=0; signoff sim signoff/foscholder.toml tdc --corner tt --samples 0 --at dither=1 \
	    --out $(TDC_DITHER_RUN) || status=$$?; \
	grep -E '^dither_step_ps = ' $(TDC_DITHER_RUN)/spec/tdc/tt_dither_1.0/post.log || status=1; \
	exit $$status

# ---------------------------------------------------------------- generators
tables:
	$(PYTHON) -m model.gmid_tables

resonator:
	$(PYTHON) -m model.resonator
