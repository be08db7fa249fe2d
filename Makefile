# ============================================================================
# Makefile  simulation, tests and sign-off of the front end
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff gds extract plots-layout crossings lopath startup tank clean

# frontend bench at the typical corner
sim:
	$(SIGNOFF) sim signoff/mixer.toml frontend --corner tt --samples 0

# unit tests of the measurements, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: extract
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# drawn core and its picture; the script takes seconds, so it always runs
gds:
	$(KLAYOUT) -r layout/core.py

# extracted core with its fingers merged, the netlist that every bench simulates
extract: gds
	$(SIGNOFF) extract signoff/core.toml mfe_core
	$(PYTHON) -m mfe.fingers build/extracted/mfe_core.spice build/extracted/mfe_core_merged.spice

plots-layout: gds
	$(KLAYOUT) -r layout/plot_core.py

# each block's shortest bench once at the crossings outside the sign-off
# corners; every figure goes to build/crossings/summary.txt, failures too
CROSSINGS        := ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := switch tank divider pulse core lopath startup

crossings: extract
	@mkdir -p build/crossings; rm -f build/crossings/*.txt
	@for corner in $(CROSSINGS); do ( for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$corner-$$bench > build/crossings/$$corner-$$bench.log 2>&1 \
	    || echo "$$bench $$corner: FAILED, see build/crossings/$$corner-$$bench.log" >> build/crossings/$$corner.txt; \
	  head -1 build/crossings/$$corner-$$bench.log >> build/crossings/$$corner.txt; \
	done ) & done; wait
	@cat $(CROSSINGS:%=build/crossings/%.txt) | tee build/crossings/summary.txt

lopath startup tank:
	$(SIGNOFF) sim signoff/mixer.toml $@ --corner tt --samples 0

clean:
	rm -rf build
