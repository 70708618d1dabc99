# Kadlim: simulate at typical, test and sign off

SHELL := /bin/bash
PYTHON ?= python3
BENCHES := limit ac noise offset cmfb ocl rssi startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff layout $(addprefix sim-,$(BENCHES))

sim: $(addprefix sim-,$(BENCHES))

$(addprefix sim-,$(BENCHES)): sim-%:
	signoff sim signoff/kadlim.toml $* --corner tt --samples 0

test: pytest signoff

# the drawn stage, rebuilt from scratch so no stale cell is read back
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/kadlim_stage.tcl > magic.log 2>&1 < /dev/null
	test -s build/layout/kadlim_stage.gds

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only PASS, or OPEN with every failure pending, gets through
signoff: layout
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
