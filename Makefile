# ============================================================================
# Makefile  simulation, tests and sign-off of the front end
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff gds extract plots-layout lopath startup tank clean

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

lopath startup tank:
	$(SIGNOFF) sim signoff/mixer.toml $@ --corner tt --samples 0

clean:
	rm -rf build
