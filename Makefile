# MACSEL

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps gmid test sim layout extracted core-plot check plots clean

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

gmid: deps
	$(PYTHON) scripts/gmid.py

test: deps
	$(PYTHON) -m pytest -q tests

layout: deps
	$(PYTHON) layout/core.py --out build/gds/core.gds

extracted: layout
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/merge_core.py

core-plot: layout
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements-plots.txt
	$(PYTHON) scripts/core_plot.py

sim: deps
	signoff sim signoff/macsel.toml function --corner tt

check: test extracted
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

plots: deps
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements-plots.txt
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
