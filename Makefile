# ============================================================================
# Makefile  simulation, tests and sign-off of the front end
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff lopath startup tank clean

# frontend bench at the typical corner
sim:
	$(SIGNOFF) sim signoff/mixer.toml frontend --corner tt --samples 0

# unit tests of the measurements, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

lopath startup tank:
	$(SIGNOFF) sim signoff/mixer.toml $@ --corner tt --samples 0

clean:
	rm -rf build
