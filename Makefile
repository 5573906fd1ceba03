# wearsheet

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo nocommit)
RUN ?= ci-$(COMMIT)
FLOW ?= flows/ci.toml
DATASHEET_RUN ?= datasheet-$(COMMIT)
JOBS ?=
JOBS_OPTION := $(if $(JOBS),--jobs $(JOBS),)
comma := ,

# The package runs from this tree, so a patched copy of the project runs its own code.
WEARSHEET := PYTHONPATH=$(CURDIR) $(BIN)/python -m wearsheet.cli

.PHONY: install datasheet test unit flow stress stress-netlist stress-lib stress-faults counts checks faults signoff report pending \
	release release-verilog rebuilt-libs committed aged-libs verilog ageing ageing-models

# install into a venv
$(BIN)/wearsheet: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

install: $(BIN)/wearsheet

# main job on the built-in default
datasheet: install
	$(WEARSHEET) datasheet --flow flows/default.toml --run $(DATASHEET_RUN) $(JOBS_OPTION)
	$(MAKE) stress rebuilt-libs committed aged-libs verilog counts RUN=$(DATASHEET_RUN) FLOW=flows/default.toml
	signoff run signoff/wearsheet.toml
	$(MAKE) faults RUN=$(DATASHEET_RUN) FLOW=flows/default.toml
	$(WEARSHEET) report --flow flows/default.toml --run $(DATASHEET_RUN) --reports build/reports

# tests and the CI flow
test: install unit flow stress rebuilt-libs committed aged-libs verilog checks pending signoff faults report

unit:
	$(BIN)/pytest -s -p no:cacheprovider tests --ignore=tests/flow

flow:
	$(WEARSHEET) datasheet --flow $(FLOW) --run $(RUN) $(JOBS_OPTION)

# stress corner: signoff's hand-shift netlist, the product path's predicted library, the faults' shifts run directly
stress: stress-netlist stress-lib stress-faults

stress-netlist:
	$(WEARSHEET) stress-netlist --flow $(FLOW)

stress-lib:
	$(WEARSHEET) stress-lib --flow $(FLOW) --run $(RUN)-stress $(JOBS_OPTION)

stress-faults:
	$(WEARSHEET) stress-faults --flow $(FLOW) --run $(RUN)-faults $(JOBS_OPTION)

# The writer in CI on cells of release runs: each Liberty at tt rebuilt from the table set of its release run.
REBUILT_CELLS = DHLx1_ASAP7_75t_R ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R

rebuilt-libs:
	@for cell in $(REBUILT_CELLS); do \
		$(WEARSHEET) rebuild --tables tests/cases/liberty/$$cell.json --corner tt \
			--out build/rebuilt/$$cell/asap7_seq_R_tt.lib || exit 1; \
	done

# The committed ageing models: their digests, a library of each other supply predicted for signoff, the 0.70 V
# library predicted beside CI's own, and one held-out vector of each other supply measured directly.
CI_CELL = DFFHQNx1_ASAP7_75t_R
COMMITTED_BASES = tt_0p63 tt_0p77
COMMITTED_MODELS = $(wildcard models/*/ageing_*.json)

committed:
	$(WEARSHEET) check digests $(if $(COMMITTED_MODELS),$(foreach path,$(COMMITTED_MODELS),--model $(path)),--model models/$(CI_CELL)/ageing_tt.json) \
		--out build/checks/digests.json
	@for base in $(COMMITTED_BASES); do \
		$(WEARSHEET) predict --flow $(FLOW) --corner $${base}_traps_worst_1e8 || exit 1; \
	done
	$(WEARSHEET) predict --flow $(FLOW) --build build/committed --corner tt_rd_worst_1e8
	$(WEARSHEET) vectors --flow $(FLOW) --run $(RUN)-committed --supplies $(subst $(eval) ,$(comma),$(COMMITTED_BASES)) $(JOBS_OPTION)
	$(WEARSHEET) check vector $(foreach base,$(COMMITTED_BASES),--vector build/committed/$(base)/$(CI_CELL).vector.json) \
		--out build/checks/vectors.json

# every aged library of a cell from its committed ageing models, with its degradation plots and no simulation:
# make aged-libs CELL=DFFHQNx1_ASAP7_75t_R, the CI cell by default
AGED_CELL = $(or $(CELL),$(CI_CELL))

aged-libs: install
	$(WEARSHEET) aged-libs --flow flows/ageing.toml --cells $(AGED_CELL) --out build/aged --plots build/plots \
		--started $$(date +%s.%N)

# The Verilog model of each cell of a written library, DFFHQNx1 from CI's fresh library and the other cells from
# the committed libraries of their release runs, then each model and each library's include held to its library.
RELEASED_CELLS = DFFHQNx3_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R
WRITTEN_LIBS = $(wildcard build/lib/*.lib build/committed/lib/*.lib build/rebuilt/*/*.lib build/aged/*.lib)

verilog:
	$(WEARSHEET) verilog --liberty build/lib/asap7_seq_R_tt.lib --cells $(CI_CELL) --out build/verilog
	@for cell in $(RELEASED_CELLS); do \
		$(WEARSHEET) verilog --liberty models/$$cell/asap7_seq_R_tt.lib --cells $$cell --out build/verilog || exit 1; \
	done
	@$(WEARSHEET) check specify --model build/verilog/$(CI_CELL).v build/lib/asap7_seq_R_tt.lib \
		$(foreach cell,$(RELEASED_CELLS),--model build/verilog/$(cell).v models/$(cell)/asap7_seq_R_tt.lib) \
		$(foreach lib,$(WRITTEN_LIBS),--include $(lib:.lib=.vh) $(lib)) --out build/checks/specify.json

# transient budgets, the held-out gate and the committed sample

counts:
	$(WEARSHEET) check budget --summary build/runs/$(RUN)/summary.json --summary build/runs/$(RUN)-faults/summary.json \
		--summary build/runs/$(RUN)-committed/summary.json \
		--out build/checks/budget.json $(if $(filter flows/ci.toml,$(FLOW)),,--outside-ci)
	$(WEARSHEET) check holdout --comparisons build/fit/tt/$(CI_CELL).comparisons.json --out build/checks/holdout.json
	$(WEARSHEET) check sample --built build/lib/asap7_seq_R_tt.lib --committed models/asap7_seq_R_tt.lib \
		--out build/checks/sample.json

checks: counts
	WEARSHEET_RUN=$(RUN) $(BIN)/pytest -s -p no:cacheprovider tests/flow

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run signoff/wearsheet.toml

# each planted fault's named table moved past its bound at every point in a direct run
faults:
	$(WEARSHEET) check faults --config signoff/wearsheet.toml --direct build/checks/stress_faults.json \
		--tables build/tables/tt_stress --out build/checks/faults.json

report:
	$(WEARSHEET) report --flow $(FLOW) --run $(RUN) $(if $(WEARSHEET_STARTED),--started $(WEARSHEET_STARTED),)

# one cell of a release at tt, ss and ff, signed off and reported: make release CELL=DHLx1_ASAP7_75t_R
RELEASE_RUN = release-$(CELL)-$(COMMIT)
RELEASE_BUILD = build/release/$(CELL)

release: install
	@test -n "$(CELL)" || { echo "make release CELL=NAME, with NAME a cell of flows/release.toml"; exit 1; }
	$(WEARSHEET) datasheet --flow flows/release.toml --cells $(CELL) --build $(RELEASE_BUILD) --run $(RELEASE_RUN) $(JOBS_OPTION)
	$(MAKE) release-verilog CELL=$(CELL)
	signoff run signoff/release.toml -D cell=$(CELL) > $(RELEASE_BUILD)/signoff.txt; status=$$?; \
		cat $(RELEASE_BUILD)/signoff.txt; \
		$(WEARSHEET) release-report --flow flows/release.toml --cells $(CELL) --build $(RELEASE_BUILD) \
			--run $(RELEASE_RUN) --signoff build/signoff/release && exit $$status

# the released cell's Verilog model from its tt library, and its model and every include held to their libraries
release-verilog:
	$(WEARSHEET) verilog --liberty $(RELEASE_BUILD)/lib/asap7_seq_R_tt.lib --cells $(CELL) --out build/verilog
	$(WEARSHEET) check specify --model build/verilog/$(CELL).v $(RELEASE_BUILD)/lib/asap7_seq_R_tt.lib \
		$(foreach lib,$(wildcard $(RELEASE_BUILD)/lib/*.lib),--include $(lib:.lib=.vh) $(lib)) \
		--out $(RELEASE_BUILD)/checks/specify.json

# one cell's ageing models at the three TT supplies, measured, fitted and gated: make ageing CELL=DFFHQNx1_ASAP7_75t_R
AGEING_RUN = ageing-$(CELL)-$(COMMIT)
AGEING_BUILD = build/ageing/$(CELL)
AGEING_BASES = tt_0p63 tt tt_0p77

ageing: install
	@test -n "$(CELL)" || { echo "make ageing CELL=NAME, with NAME a cell of flows/ageing.toml"; exit 1; }
	started=$$(date +%s); \
	$(WEARSHEET) datasheet --flow flows/ageing.toml --cells $(CELL) --build $(AGEING_BUILD) --run $(AGEING_RUN) $(JOBS_OPTION) && \
	$(MAKE) ageing-models CELL=$(CELL) AGEING_RUN=$(AGEING_RUN) WEARSHEET_STARTED=$$started

# the held-out gate of each supply, then the models and the report
ageing-models:
	@status=0; for base in $(AGEING_BASES); do \
		$(WEARSHEET) check holdout --comparisons $(AGEING_BUILD)/fit/$$base/$(CELL).comparisons.json \
			--out $(AGEING_BUILD)/checks/holdout_$$base.json || status=1; \
	done; exit $$status
	$(WEARSHEET) model --flow flows/ageing.toml --cells $(CELL) --build $(AGEING_BUILD) --run $(AGEING_RUN)
	$(WEARSHEET) ageing-report --flow flows/ageing.toml --cells $(CELL) --build $(AGEING_BUILD) --run $(AGEING_RUN) \
		$(if $(WEARSHEET_STARTED),--started $(WEARSHEET_STARTED),)
