PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := --corner typical --samples 0 -j 8

.PHONY: sim check test signoff ksweep crossings

sim:
	signoff sim signoff/pigvolt.toml trim $(TYPICAL)
	signoff sim signoff/pigvolt.toml idd $(TYPICAL)
	signoff sim signoff/pigvolt.toml startup $(TYPICAL)

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

ksweep:
	signoff sim signoff/pigvolt.toml trim $(TYPICAL)
	$(PYTHON) -m pigvolt.ksweep build/signoff/pigvolt.sim.trim build/ksweep

crossings:
	signoff run crossings/crossings.toml -j 2; status=$$?; \
	$(PYTHON) crossings/table.py build/signoff/crossings doc/crossings_results.rst || exit 1; \
	exit $$status
