# dalnac: the spine flow for IHP SG13G2. `make setup lna` on a fresh machine, then `make test`.
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT  # from the environment: the folder holding ihp-sg13g2
CELL ?= lna_core_small
BUILD ?= build
VENV := .venv
PY := $(VENV)/bin/python
FLOW := $(PY) -m dalnac.flow $(CELL) --build $(BUILD)
TEST_WORKERS ?= $(shell $(PY) -c "import os; print(max(1, min(4, len(os.sched_getaffinity(0)))))" 2>/dev/null || echo 1)
SPIRALS = $(shell $(PY) -c "from dalnac.inductor.report import SPIRALS; print(*SPIRALS)" 2>/dev/null)

.PHONY: setup lna schematic schematic-corners spirals drc lvs guard pex drift corners judge report bench shortcuts inductors test clean

setup:
	bash scripts/setup.sh

lna:            ## generate, sign off, extract, simulate at the CI corners, judge; the LNA schematic; every spiral's checks
	$(FLOW) --corners ci
	$(MAKE) schematic
	$(MAKE) spirals

schematic:      ## the LNA before layout: sizing, cross-checks, benches at the CI corners
	$(PY) -m dalnac.lna_schematic --build $(BUILD) --corners ci

schematic-corners:  ## the same at all 17 corner combinations, beside the committed record; report into reports/
	$(PY) -m dalnac.lna_schematic --build $(BUILD) --corners full --before reports/lna_schematic.json
	cp $(BUILD)/lna_schematic/lna_schematic.md reports/lna_schematic.md
	cp $(BUILD)/lna_schematic/summary.json reports/lna_schematic.json

drc:
	$(FLOW) --steps gen,drc

lvs:
	$(FLOW) --steps gen,lvs

guard:
	$(FLOW) --steps gen,guard

pex:
	$(FLOW) --steps gen,pex

drift:
	$(FLOW) --steps gen,pex,drift

corners:        ## all 17 corner combinations of the specification (stand-in flow, LNA schematic)
	$(FLOW) --corners full
	$(MAKE) schematic-corners

judge:
	$(PY) -m dalnac.judge --figures $(BUILD)/$(CELL)/figures.json --record reports/met.toml

report:         ## copy the last run's report into reports/ (committed)
	cp $(BUILD)/$(CELL)/report.md reports/$(CELL).md

test:           ## the tests, in TEST_WORKERS processes (the cores this process may use, at most 4); see tests/conftest.py
	$(PY) -m pytest -q -p no:cacheprovider -n $(TEST_WORKERS) --dist loadgroup tests

clean:
	rm -rf $(BUILD)

bench:          ## the benches' cost on the RC netlist against the CC netlist, in one run
	$(PY) -m dalnac.benchmark $(CELL) --build $(BUILD)
	cp $(BUILD)/$(CELL)/bench.md reports/$(CELL)_bench.md

shortcuts:      ## the two-tone shortcuts against the full RC netlist (typical corner; hours)
	$(PY) -m dalnac.shortcuts $(CELL) --build $(BUILD) --jobs $(or $(JOBS),5)
	cp $(BUILD)/$(CELL)/shortcuts.md reports/$(CELL)_shortcuts.md
	cp $(BUILD)/$(CELL)/shortcuts.json reports/$(CELL)_shortcuts.json

spirals:        ## every spiral (the inductor cells, the LNA's four, the kit's EM example) through every check
	$(PY) -m dalnac.inductor.report --all --build $(BUILD) $(if $(wildcard $(BUILD)/lna_schematic/schematic.json),--lna-sizing $(BUILD)/lna_schematic/schematic.json) > $(BUILD)/spirals.txt || { tail -40 $(BUILD)/spirals.txt; exit 1; }
	test -n "$(SPIRALS)"
	set -e; for n in $(SPIRALS); do printf '%s: ' $$n; grep '^Verdict' $(BUILD)/$$n/inductor.md; done

inductors: spirals  ## the same, each report copied into reports/<spiral>.md (committed)
	test -n "$(SPIRALS)"
	set -e; for n in $(SPIRALS); do cp $(BUILD)/$$n/inductor.md reports/$$n.md; done
