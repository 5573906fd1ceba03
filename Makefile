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

.PHONY: install datasheet test unit flow counts checks signoff report pending

# install into a venv
$(BIN)/wearsheet: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

install: $(BIN)/wearsheet

# main job on the built-in default
datasheet: install
	$(BIN)/wearsheet datasheet --flow flows/default.toml --run $(DATASHEET_RUN) $(JOBS_OPTION)
	$(MAKE) counts RUN=$(DATASHEET_RUN)
	signoff run signoff/wearsheet.toml
	$(BIN)/wearsheet report --flow flows/default.toml --run $(DATASHEET_RUN) --reports build/reports

# tests and the CI flow
test: install unit flow checks pending signoff report

unit:
	$(BIN)/pytest -s -p no:cacheprovider tests --ignore=tests/flow

flow:
	$(BIN)/wearsheet datasheet --flow $(FLOW) --run $(RUN) $(JOBS_OPTION)

# transient budget and the committed sample
counts:
	$(BIN)/wearsheet check budget --summary build/runs/$(RUN)/summary.json --out build/checks/budget.json
	$(BIN)/wearsheet check sample --built build/lib/asap7_seq_R_tt.lib --committed models/asap7_seq_R_tt.lib \
		--out build/checks/sample.json

checks: counts
	WEARSHEET_RUN=$(RUN) $(BIN)/pytest -s -p no:cacheprovider tests/flow

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run signoff/wearsheet.toml

report:
	$(BIN)/wearsheet report --flow $(FLOW) --run $(RUN) $(if $(WEARSHEET_STARTED),--started $(WEARSHEET_STARTED),)
