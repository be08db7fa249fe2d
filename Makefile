# ============================================================================
# Makefile  simulation, tests and sign-off of the front end
# ============================================================================
PYTHON  ?= python3
# one thread for NumPy, as for every ngspice run
export OMP_NUM_THREADS      = 1
export OPENBLAS_NUM_THREADS = 1
SIGNOFF ?= signoff
# Python with the klayout module, for the layout scripts
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: help sim test unit signoff gds extract plots plots-layout crossings band lopath startup tank clean

# one line for each target, from the ## text after its name
help: ## this list
	@awk -F ':[^#]*## ' '/^[a-z][a-z0-9_ -]*:.*## / { count = split($$1, names, " "); \
	  for (i = 1; i <= count; i++) printf "  %-14s %s\n", names[i], $$2 }' $(MAKEFILE_LIST)

# frontend bench at the typical corner
sim: ## frontend testbench at tt, with its figures
	$(SIGNOFF) sim signoff/mixer.toml frontend --corner tt --samples 0

# unit tests of the measurements, then every sign-off configuration
test: unit signoff ## unit tests, then every sign-off configuration

unit: ## unit tests in tests/
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: extract ## signoff run on every configuration in signoff/
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# drawn core and its picture; the script takes seconds, so it always runs
gds: ## layout of the core, build/gds/mfe_core.gds
	$(PYTHON_EXE) layout/core.py

# extracted core with its fingers merged, the netlist that every bench simulates
extract: gds ## layout check and extraction of the core, fingers merged
	$(SIGNOFF) extract signoff/core.toml mfe_core
	$(PYTHON) -m mfe.fingers build/extracted/mfe_core.spice build/extracted/mfe_core_merged.spice

plots-layout: gds ## picture of the core layout in doc/plots
	$(PYTHON_EXE) layout/plot_core.py

# datasheet plots from the last full sign-off run; needs matplotlib
plots: plots-layout ## datasheet plots from build/signoff/mixer and build/band, and the layout
	$(PYTHON) -m mfe.plots build/signoff/mixer/spec doc/plots build/band/summary.txt

# each block's shortest bench once at the crossings outside the sign-off
# corners; every figure goes to build/crossings/summary.txt, failures too
CROSSINGS        := ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := switch tank divider pulse core lopath startup stability bias_startup

crossings: extract ## shortest testbench of each block at the corner crossings
	@mkdir -p build/crossings; rm -f build/crossings/*.txt
	@for corner in $(CROSSINGS); do ( for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$corner-$$bench > build/crossings/$$corner-$$bench.log 2>&1 \
	    || echo "$$bench $$corner: FAILED, see build/crossings/$$corner-$$bench.log" >> build/crossings/$$corner.txt; \
	  head -1 build/crossings/$$corner-$$bench.log >> build/crossings/$$corner.txt; \
	done ) & done; wait
	@cat $(CROSSINGS:%=build/crossings/%.txt) | tee build/crossings/summary.txt

# model over the RF band at the four corners, failures kept in the table
BAND_CORNERS := tt ss_hot ss_cold ff_cold

band: extract ## model loss, S11 and noise figure from 2.5 to 4.5 GHz RF
	@mkdir -p build/band; rm -f build/band/summary.txt
	@for corner in $(BAND_CORNERS); do \
	  $(SIGNOFF) sim sweeps/band.toml band --corner $$corner --samples 0 \
	    --out build/band/$$corner > build/band/$$corner.log 2>&1 & done; wait
	@for corner in $(BAND_CORNERS); do echo "# $$corner"; \
	  cat build/band/$$corner/spec/band/$$corner/band.txt \
	    || echo "$$corner: no band record, see build/band/$$corner.log"; \
	done | tee build/band/summary.txt

lopath startup tank: ## that testbench alone at tt
	$(SIGNOFF) sim signoff/mixer.toml $@ --corner tt --samples 0

clean: ## remove build/
	rm -rf build
