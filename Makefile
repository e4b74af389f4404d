CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: demo check test signoff pending gmid loop-benches replica crossings

# main job: the power bench at the typical corner
demo:
	signoff sim signoff/pilwatt.toml power --corner tt

# tests of the project's own code, then every sign-off configuration, then the open items
check:
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

gmid:
	$(PYTHON) tools/gmid.py

loop-benches:
	$(PYTHON) tools/loop_benches.py

# replica squarers from the core squarer's units
replica:
	$(PYTHON) tools/replica_netlist.py

# runs at the crossings of the corner ranges, recorded under doc/crossings
crossings:
	$(PYTHON) tools/crossings.py
