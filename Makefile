# MACSEL

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps gmid test sim check plots clean

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

gmid: deps
	$(PYTHON) scripts/gmid.py

test: deps
	$(PYTHON) -m pytest -q tests

sim: deps
	signoff sim signoff/macsel.toml function --corner tt

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

plots: deps
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements-plots.txt
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
