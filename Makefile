CONFIG := signoff/noomix.toml

.PHONY: all setup sim test check signoff pending crossings p1db ratings s11-sweep monitor-window bias-loops bias-table coupling plot-data plots datasheet-data datasheet clean
all: rtl layout model

-include mk/logic.mk
-include mk/layout.mk
-include mk/model.mk
-include mk/flow.mk
-include mk/noise.mk

# python packages the measurements and tests import
setup:
	@python3 -c 'import numpy, pytest, klayout.db' 2>/dev/null || python3 -m pip install --quiet numpy pytest klayout

sim: setup rtl layout model
	signoff sim $(CONFIG) conversion --corner tt

test: setup
	python3 -m pytest -q tests

signoff: rtl layout model
	signoff run $(CONFIG)

check: setup rtl layout model test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# outside ci: crossings of the ranges, and the input compression point at tt and ss_cold
CROSSINGS := ss_cold,ff_hot_low,ss_passives_bcs,ff_passives_wcs
crossings: setup rtl layout
	signoff sim sweeps/noomix.toml conversion s11 detector startup tail_monitor power_order --corner $(CROSSINGS) --samples 0 --out build/crossings

p1db: setup rtl layout
	signoff sim sweeps/noomix.toml compression_sweep --corner tt,ss_cold --out build/p1db

# outside ci: breakdown at the rated rf and lo levels, 3.6 v and both temperature ends (RATINGS_FLAGS=--schematic
# runs the core from its schematic). Each breakdown command runs two ngspice itself, so one command at a time.
RATINGS_FLAGS ?=
ratings: setup rtl layout
	signoff sim sweeps/noomix.toml ratings -j 1 $(RATINGS_FLAGS) --out build/ratings

# outside ci: s11 from 5.6 to 6.0 ghz at the four locked corners
s11-sweep: setup rtl layout
	signoff sim sweeps/noomix.toml s11_sweep --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/s11-sweep

# outside ci: the tail monitor reading at 27 c over the process and resistor corners, and its mismatch spread
monitor-window: setup rtl layout
	signoff sim sweeps/noomix.toml tail_monitor --corner tt,ss_cold,ff_cold,ss_passives_bcs,ff_passives_wcs --at temp=27 --samples 0 --out build/monitor-window/corners
	signoff sim sweeps/noomix.toml tail_monitor --corner tt --out build/monitor-window/samples

# outside ci: loop gain and phase margin of the bias loops, block bench at tt models
bias-loops: setup
	python3 benches/blocks/bias_loops.py

# outside ci: operating point of the bias and its sinks at the four corners, written into doc/bias.rst
bias-table: setup rtl
	signoff sim sweeps/noomix.toml bias_op --corner tt,ss_hot,ss_cold,ff_cold --schematic -j 2 --out build/bias-table
	python3 -m noomix.bias_table write build/bias-table doc/bias.rst 'make bias-table'

# datasheet plots: plot-data turns the run folders into doc/data/*.csv, plots draws doc/*.png from them
CONVERSION_RUN ?= build/signoff/noomix
CONVERSION_COMMAND ?= make check
plot-data: setup
	python3 doc/plots.py data --conversion $(CONVERSION_RUN) --conversion-command '$(CONVERSION_COMMAND)'

# the datasheet's tables: min and max over the ci run and the crossings run, typical from the ci run, the core's
# rows, the ratings, and summaries of the p1db and s11 sweep data
CROSSINGS_RUN ?= build/crossings
CORE_RUN ?= build/signoff/mixer_core
RATINGS_RUN ?= build/ratings
datasheet-data: setup
	python3 doc/plots.py table --run 'CI run' $(CONVERSION_RUN) '$(CONVERSION_COMMAND)' \
	  --run crossings $(CROSSINGS_RUN) 'make crossings' --core $(CORE_RUN) --core-command '$(CONVERSION_COMMAND)' \
	  --ratings $(RATINGS_RUN)

# every table and plot of the datasheet, from the ci run, make crossings, make p1db, make s11-sweep and make ratings
datasheet: plot-data datasheet-data plots

# matplotlib only draws the plots, so ci does without it
plots: setup
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 doc/plots.py

# outside ci: capacitance of every rf, lo and if net of the core, from its c extraction as the macro uses it
coupling: setup layout
	signoff extract $(CONFIG) mixer_core
	python3 -m noomix.coupling build/extracted/mixer_core.spice

pending:
	@cat signoff/pending

clean:
	rm -rf build
