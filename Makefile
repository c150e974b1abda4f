# ----------------------------------------------------------------------------
# Makefile -- build, test and sign off the clock generator
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest signoff loop loop-pilot loop-behavioural loop-ss loop-ff loop-crossings
.PHONY: dco tdc tdc-dither divider duty tail_dac tables resonator dco-ramp dco-mismatch-ss flow
.PHONY: model-mismatch-ff model-gain-spread tdc-imbalance layout layout-plot tdc-balance

# ---------------------------------------------------------------- set-up
setup:
	bash .ci/setup

# ---------------------------------------------------------------- main job
# signoff sim exits non-zero when a row is missed, so the plot and the table
# are kept first and its status is passed on at the end. The bench's log is
# followed while it runs, so a line shows as each deck starts, with the CPU
# time expected for it.
LOOP_RUN  := build/signoff/foscholder.sim.loop/spec
LOOP_LOG  := $(LOOP_RUN)/loop/tt/command.log
LOOP_SHOW := ^(deck [a-z0-9_]+|setting|tail calibration|start aim|start check|fit|loop):

loop: setup layout
	@mkdir -p build; rm -f $(LOOP_LOG); status=0; \
	signoff sim signoff/foscholder.toml loop --corner tt > build/loop-sim.log 2>&1 & sim=$$!; \
	tail -F -n +1 --pid=$$sim $(LOOP_LOG) 2>/dev/null | grep --line-buffered -E '$(LOOP_SHOW)'; \
	wait $$sim || status=$$?; \
	cat build/loop-sim.log; \
	cp $(LOOP_RUN)/loop/tt/lock_transient.png doc/lock_transient_tt.png || status=1; \
	grep -E '^[a-z_]+ = ' $(LOOP_LOG) || status=1; \
	cat $(LOOP_RUN)/table.md; \
	exit $$status

loop-pilot: setup layout
	FOSCHOLDER_LOOP_CYCLES=10 signoff sim signoff/foscholder.toml loop --corner tt

loop-behavioural: setup
	$(PYTHON) -m benches.cosim.build
	ngspice -b benches/loop_behavioural.sp

# ---------------------------------------------------------------- loop at ss and ff, out of CI
# FOSCHOLDER_LOOP_WHOLE adds the whole transistor loop at a corner other than
# tt. Each corner has its own run folder, so the two targets can run at once.
CORNER_RUNS := build/loop_corners

loop-ss loop-ff: setup layout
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

loop-crossings: setup layout
	@status=0; for crossing in $(CROSSINGS); do \
	    set -- $$crossing; name=$$1; corner=$$2; shift 2; \
	    signoff sim signoff/foscholder.toml loop --corner $$corner "$$@" \
	        --out $(CORNER_RUNS)/$$name || status=1; \
	    cat $(CORNER_RUNS)/$$name/spec/table.md; \
	done; exit $$status

# ---------------------------------------------------------------- dco records, out of CI
# The lock band at the tail code calibrated at the other end of the
# temperature range, at every corner and temperature, and the dco bench's
# mismatch samples at ss and 125 C.
DCO_RUNS := build/dco_records

dco-ramp: setup layout
	@status=0; for corner in tt ss ff; do \
	    out=$(DCO_RUNS)/ramp_$$corner; \
	    signoff sim signoff/foscholder.toml dco_ramp --corner $$corner --at temp=-40,27,125 \
	        --out $$out || status=1; \
	    for log in $$out/spec/dco_ramp/*/post.log; do \
	        echo "---- $$log"; grep -E '^(setting|[a-z_]+ = )' $$log || status=1; \
	    done; \
	done; exit $$status

dco-mismatch-ss: setup layout
	@out=$(DCO_RUNS)/mismatch_ss; status=0; \
	signoff sim signoff/foscholder.toml dco --corner ss --at temp=125 --samples 3 -j 2 \
	    --out $$out || status=$$?; \
	for log in $$out/spec/dco/*/post.log; do \
	    echo "---- $$log"; grep -E '^(setting|[a-z_]+ = )' $$log || status=1; \
	done; \
	cat $$out/spec/table.md; \
	exit $$status

# ---------------------------------------------------------------- loop over TDC mismatch, out of CI
# The tdc bench's own samples are used because the model bench's TDC deck
# orders its devices differently and so draws other values from the same
# seed. The model bench takes only their thresholds and keeps its own blocks.
# Its signoff sim always exits non-zero at ff, where the jitter rows are not
# judged, so the record's own checks (every draw present and within the
# limits) give the status of that step.
MISMATCH_RUNS := build/model_mismatch_ff

model-mismatch-ff: setup layout
	@out=$(MISMATCH_RUNS); status=0; \
	signoff sim signoff/foscholder.toml tdc --corner ff --samples 8 -j 3 --out $$out/tdc || status=$$?; \
	FOSCHOLDER_MODEL_TDC_DRAWS=$(CURDIR)/$$out/tdc/spec/tdc \
	    signoff sim signoff/foscholder.toml model --corner ff --out $$out/model > $$out/model.log 2>&1; \
	grep -E '^(model: )?tdc draw' $$out/model/spec/model/ff/command.log; \
	$(PYTHON) -m measure.model $$out/model/spec/model/ff/command.log $$out/tdc/spec/tdc \
	    doc/model_mismatch_ff.rst || status=1; \
	exit $$status

# ---------------------------------------------------------------- loaded gains over seeds, out of CI
# The model bench at tt, ss and ff at once, each with GAIN_SPREAD_SEEDS seeds
# in place of CI's five. signoff sim exits non-zero at tt and ff, where the
# jitter rows are not judged, so the record's own checks (every corner
# present with its seeds) give the status of the target.
GAIN_SPREAD_RUNS  := build/model_gain_spread
GAIN_SPREAD_SEEDS := 20

model-gain-spread: setup layout
	@out=$(GAIN_SPREAD_RUNS); mkdir -p $$out; logs=; \
	for corner in tt ss ff; do \
	    FOSCHOLDER_MODEL_SPREAD_SEEDS=$(GAIN_SPREAD_SEEDS) signoff sim signoff/foscholder.toml model \
	        --corner $$corner --out $$out/$$corner > $$out/$$corner.log 2>&1 & \
	    logs="$$logs $$corner=$$out/$$corner/spec/model/$$corner/command.log"; \
	done; wait; \
	$(PYTHON) -m measure.gain_spread doc/gain_spread.rst $(GAIN_SPREAD_SEEDS) $$logs

# ---------------------------------------------------------------- tests
# pytest runs beside signoff run, whose longest bench run (the tt loop) sets
# the wall time, and its output is printed after signoff's.
test: setup layout
	@mkdir -p build; \
	$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & pytest=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$pytest; pytest_status=$$?; \
	echo "---- pytest, run beside signoff run"; cat build/pytest.log; \
	[ $$pytest_status -eq 0 ] || exit $$pytest_status; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q

# Every configuration runs at once; the clock generator's is printed as it
# runs, the others' logs after it. The others are short, and take at most
# OTHER_CORES cores, so that they add few runs to the crowded start.
MAIN_CONFIG := signoff/foscholder.toml
OTHER_CORES := 2

signoff:
	@mkdir -p build; runs=; status=0; \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -v -j $(OTHER_CORES) > build/signoff-$$name.log 2>&1 & runs="$$runs $$name:$$!"; \
	done; \
	main=$$(basename $(MAIN_CONFIG) .toml); \
	signoff run $(MAIN_CONFIG) -v 2>&1 | tee build/signoff-$$main.log; \
	ends="$$main:$${PIPESTATUS[0]}"; \
	for run in $$runs; do wait $${run#*:}; ends="$$ends $${run%%:*}:$$?"; done; \
	for end in $$ends; do \
	    name=$${end%%:*}; code=$${end#*:}; \
	    [ $$name = $$main ] || { echo "---- signoff run signoff/$$name.toml"; cat build/signoff-$$name.log; }; \
	    $(PYTHON) -m benches.times build/signoff/$$name/report.json; \
	    [ $$code -eq 0 ] || status=$$code; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- single benches at tt
dco tdc divider duty tail_dac: layout
	signoff sim signoff/foscholder.toml $@ --corner tt

# ---------------------------------------------------------------- controller through the flow
FLOW_RUN := build/flowrun

flow: setup
	@status=0; signoff sim signoff/foscholder.toml flow --corner tt --out $(FLOW_RUN) || status=$$?; \
	grep -E '^(flow: |[a-z_]+ = )' $(FLOW_RUN)/spec/flow/tt/command.log || status=1; \
	cat $(FLOW_RUN)/spec/table.md; \
	exit $$status

# ---------------------------------------------------------------- TDC dither step, out of CI
# No row judges the dither step, so sign-off runs the tdc sweep alone. The
# deck's dither parameter adds the run with both dither bits set.
TDC_DITHER_RUN := build/tdc_dither

tdc-dither: setup layout
	@status=0; signoff sim signoff/foscholder.toml tdc --corner tt --samples 0 --at dither=1 \
	    --out $(TDC_DITHER_RUN) || status=$$?; \
	grep -E '^dither_step_ps = ' $(TDC_DITHER_RUN)/spec/tdc/tt_dither_1.0/post.log || status=1; \
	exit $$status

# ---------------------------------------------------------------- TDC tap imbalance, out of CI
# The tdc bench at ss with 2 fF more on every feedback tap, on every reference
# tap, and on neither. The feedback load takes q0 to about -76 ps of pin error
# at ss on the extracted TDC, the first point of the CI sweep, so these runs
# start at -120 ps and keep its end. signoff sim's status, which fails where a
# step passes 15 ps, is passed on after the record is written.
IMBALANCE_RUNS  := build/tdc_imbalance
IMBALANCES      := balanced:0 feedback:2e-15 reference:-2e-15
IMBALANCE_REACH := --at start=-120e-12 --at cycles=107

tdc-imbalance: setup layout
	@status=0; folders=; for run in $(IMBALANCES); do \
	    out=$(IMBALANCE_RUNS)/$${run%%:*}; folders="$$folders $$out"; \
	    signoff sim signoff/foscholder.toml tdc --corner ss --samples 0 --at imbalance=$${run#*:} \
	        $(IMBALANCE_REACH) --out $$out || status=$$?; \
	done; \
	$(PYTHON) -m measure.tdc_imbalance doc/tdc_imbalance_ss.rst $$folders || status=1; \
	exit $$status

# ---------------------------------------------------------------- TDC layout
# Every run of signoff/foscholder.toml and signoff/tdc.toml simulates the TDC
# extracted from this GDS, which is built from source and never committed.
layout: setup
	$(PYTHON) layout/tdc.py build/gds/tdc.gds

# Wire capacitance of every tap and mid of the extracted TDC
tdc-balance: layout
	signoff extract signoff/tdc.toml tdc
	$(PYTHON) -m measure.tdc_balance build/extracted/tdc.spice

layout-plot: layout
	$(PYTHON) -m layout.plot build/gds/tdc.gds tdc doc/tdc_layout.png

# ---------------------------------------------------------------- generators
tables:
	$(PYTHON) -m model.gmid_tables

resonator:
	$(PYTHON) -m model.resonator
