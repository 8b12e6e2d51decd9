# MACSEL

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps gmid test sim layout extracted core-plot check plots records psrr-record profile-record spread-record plot-deps clean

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

# records on the model, kept out of CI; failed runs are recorded too
RECORDS := records/macsel_records.toml
PSRR_RECORD := signoff sim -j 2 $(RECORDS) psrr_record --corner tt,ss_hot --at vdd=1.8,3.3
PROFILE_RECORD := signoff sim -j 2 $(RECORDS) profile_record --corner tt --at vdd=1.8,3.3
RECORD_PAGE := $(PYTHON) scripts/records.py --command "$(PSRR_RECORD)" --command "$(PROFILE_RECORD)"

plot-deps: deps
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements-plots.txt

psrr-record: plot-deps extracted
	$(PSRR_RECORD); status=$$?; $(RECORD_PAGE) || exit 1; exit $$status

profile-record: plot-deps extracted
	$(PROFILE_RECORD); status=$$?; $(RECORD_PAGE) || exit 1; exit $$status

records: plot-deps extracted
	$(PSRR_RECORD); psrr=$$?; $(PROFILE_RECORD); profile=$$?; \
	$(RECORD_PAGE) || exit 1; test $$psrr -eq 0 && test $$profile -eq 0

# monitor spread by device group, kept out of CI; the page is written from whatever ran
SPREAD_JOBS ?= 2
SPREAD_RECORD := signoff sim -j $(SPREAD_JOBS) $(RECORDS) monitor_spread --corner tt --samples 64 --at vdd=1.8,3.3

spread-record: deps extracted
	$(SPREAD_RECORD); status=$$?; $(PYTHON) scripts/spread.py || exit 1; exit $$status

clean:
	rm -rf build
