# Cirtri: the acquisition channel's jobs. Every simulation goes through signoff (see README).
#   make sim    the main job: every bench of the channel once at typical, auto mode included, one table (draws bdota first)
#   make test   the model's tests (make model-test), then signoff run, whole, on each configuration in
#               signoff/, then the pending list
#   make gds    layout/bdota.py draws build/gds/bdota.gds (make test draws it first)
#   make model-records   records of the model too long for CI (doc/records/)
SHELL := /bin/bash
BENCHES := gain noise tune thd thd08 cmrr power stab startup overload model tune_dac tune_cmp tune_sc autotune tunectl tunectl_reset
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
empty :=
space := $(empty) $(empty)

.PHONY: sim test lock tools results plots model-test model-records
tools:
	@for t in ngspice signoff iverilog vvp yosys openroad klayout; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "no OpenROAD-flow-scripts at FLOW_HOME=$(FLOW_HOME) (flow/tunectl.py needs it)" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "no klayout.db in PYTHON_EXE=$(PYTHON_EXE) (layout/bdota.py needs it)" >&2; exit 1; }

# the table is printed whether or not every row is met; the exit code is signoff's
sim: tools gds
	@rc=0; signoff sim signoff/cirtri.toml $(BENCHES) --corner tt --samples 0 || rc=$$?; \
	 echo; echo "Channel at typical (tt, 1.8 V, 27 C), extracted bdota in all four positions, schematic preamp and bias, signoff/cirtri.toml:"; \
	 cat build/signoff/cirtri.sim.$(subst $(space),+,$(BENCHES))/spec/table.md && exit $$rc

test: tools gds model-test
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	 echo; echo "== signoff/pending (unmet or not built yet):"; cat signoff/pending; exit $$rc

# the project's copy of the lead's lock (never edited here)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# after make test: the README's table and the plots in doc/plots (generated; plots need matplotlib)
results:
	python3 tools/results.py
plots:
	python3 tools/plots.py

# the drawn OTA: layout/bdota.py writes build/gds/bdota.gds (signoff/bdota.toml checks it);
# layout-plot draws doc/plots/bdota_layout.png from it (klayout.lay, in the same Python)
.PHONY: gds layout-plot
gds:
	$(PYTHON_EXE) layout/bdota.py
layout-plot: gds
	$(PYTHON_EXE) layout/plot.py

# The channel's model (model/cirtri.sv, model/README.md). model-test: the model bench's extraction and
# the model in Icarus (its self-checking bench on a committed parameter file), inputs in tests/cases/model.
model-test: tools
	python3 tests/model/test_model.py

# Records too long for CI, written to doc/records/ whatever they show: the model's THD against amplitude
# and frequency, and a long noise record against the channel's .noise. They read a model bench run's
# folder (parameter file and .noise table); by default the one this makes at tt.
MODEL_RUN ?= build/signoff/cirtri.sim.model/spec/model/tt
NOISE_SEGMENTS ?= 60
model-records: tools gds
	@test -f $(MODEL_RUN)/cirtri_params.txt || signoff sim signoff/cirtri.toml model --corner tt --samples 0
	python3 tools/model_records.py $(MODEL_RUN) all $(NOISE_SEGMENTS)
