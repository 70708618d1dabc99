# Kadlim: simulate at typical, test and sign off

SHELL := /bin/bash
PYTHON ?= python3
BENCHES := limit ac noise offset cmfb ocl rssi startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff deps $(addprefix sim-,$(BENCHES))

sim: $(addprefix sim-,$(BENCHES))

# PYTHON PACKAGES
# installed on first use, so a fresh machine runs the two commands of the README
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

$(addprefix sim-,$(BENCHES)): sim-%: deps
	signoff sim signoff/kadlim.toml $* --corner tt --samples 0

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only PASS, or OPEN with every failure pending, gets through
signoff: deps
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
