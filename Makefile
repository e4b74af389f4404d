CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
RUN ?= build/signoff/pilwatt

.PHONY: demo check test signoff pending gmid loop-benches replica supply-bench crossings layout rules layout-plot gain-mismatch-slow startup-mismatch trim-bench trim-mismatch datasheet-plots model model-linearity model-spectrum fine-bench linearity-fine

# main job: the power bench at the typical corner
demo:
	signoff sim signoff/pilwatt.toml power --corner tt

# the model first, then tests of the project's own code, the drawn core and its own rule
# checks, then every sign-off configuration, then the open items
check: model
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

gmid:
	$(PYTHON) tools/gmid.py

loop-benches:
	$(PYTHON) tools/loop_benches.py

trim-bench:
	$(PYTHON) tools/trim_sweep_bench.py

fine-bench:
	$(PYTHON) tools/transfer_fine_bench.py

# replica squarers from the core squarer's units
replica:
	$(PYTHON) tools/replica_netlist.py

# bench copy of the top level with a supply pin for every block
supply-bench:
	$(PYTHON) tools/supply_split.py

# runs at the crossings of the corner ranges, recorded under doc/crossings
crossings: layout
	$(PYTHON) tools/crossings.py -j 8

# gain with 30 mismatch samples at slow, about 30 CPU minutes, recorded with its commit
gain-mismatch-slow: layout
	$(PYTHON) tools/record_run.py doc/gain_mismatch_slow.md "Gain under mismatch at slow" -- \
		signoff sim signoff/pilwatt.toml transfer --corner slow --samples 30 -j 3 --out build/gain-mismatch-slow

# start-up with 30 mismatch samples at tt and slow, about 20 CPU minutes, recorded with its commit
startup-mismatch: layout
	$(PYTHON) tools/record_run.py doc/startup_mismatch.md "Start-up under mismatch" -- \
		signoff sim tools/startup_mismatch.toml startup --corner tt,slow --samples 30 -j 4 --out build/startup-mismatch

# the code sweep with 10 mismatch samples at tt, about 15 CPU minutes, recorded with its commit
trim-mismatch: layout
	$(PYTHON) tools/record_run.py doc/trim_mismatch.md "Trim sweep under mismatch" -- \
		signoff sim signoff/pilwatt.toml trim_sweep --corner tt --samples 10 -j 3 --out build/trim-mismatch

# transfer on a 41 x 41 grid at fast, extracted core, recorded with its commit
linearity-fine: layout
	$(PYTHON) tools/record_run.py doc/linearity_fine.md "Linearity on a fine grid" -- \
		signoff sim tools/linearity_fine.toml transfer_fine --corner fast --samples 0 -j 1 --out build/linearity-fine

# Verilog-A model of the channel, compiled by OpenVAF
model: build/model/pilwatt.osdi

build/model/pilwatt.osdi: model/pilwatt.va
	mkdir -p build/model
	openvaf model/pilwatt.va -o $@

# model linearity on a 41 x 41 grid at tt, slow and fast, parameters from block simulations at each
model-linearity: layout model
	$(PYTHON) tools/record_run.py doc/model_linearity.md "Model linearity on a fine grid" -- \
		signoff sim tools/model_records.toml model_linearity --corner tt,slow,fast -j 3 --out build/model-linearity

# model output spectrum over 10 ms of the power case at tt, slow and fast
model-spectrum: layout model
	$(PYTHON) tools/record_run.py doc/model_spectrum.md "Model output spectrum of the power case" -- \
		signoff sim tools/model_records.toml model_spectrum --corner tt,slow,fast -j 3 --out build/model-spectrum

# multiplier core GDS and its device library, from layout/mult_core.py
layout:
	$(PYTHON) layout/mult_core.py

# LU.b and wide-metal spacing measured on the core by the project's own script
rules: layout
	$(PYTHON) layout/rules.py build/gds/mult_core.gds

layout-plot: layout
	$(PYTHON) layout/plot.py

# datasheet plots in doc/plots from the build output of one sign-off run, RUN=folder for another
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --run $(RUN)
