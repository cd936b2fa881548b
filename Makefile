SHELL := /bin/bash
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

.PHONY: all chain check test signoff table review clean

# RECEIVER AT TYPICAL
all: chain

chain: $(VENV)/ready
	signoff sim signoff/rxfe.toml chain --corner tt

# TESTS AND SIGN-OFF
check: test signoff

test: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# TRIM TABLE FROM THE LNA BENCH AT TYPICAL
# The bench's own rows may be missed here; make_table.py fails if the run left no log.
table: $(VENV)/ready
	-signoff sim signoff/rxfe.toml lna --corner tt
	python3 trim/make_table.py build/signoff/rxfe.sim.lna/spec/lna/tt/run.log > trim/table.csv

# ONE-OFF RECORDS
# M1's and the cascode's saturation margins at code 15, and Re(Zin) with M2 active and with its gate grounded.
review: $(VENV)/ready
	-signoff sim signoff/rxfe.toml lna_feedback --corner ss_hot,ss_cold,tt --schematic

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build spec $(VENV)
