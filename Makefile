PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all setup receiver test signoff clean rf-step op-table
all:

include $(wildcard mk/*.mk)

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

receiver: setup all
	$(SIGNOFF) sim signoff/abbwake.toml receiver --corner tt --out build/receiver

test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/abbwake.toml -j $(JOBS)

clean:
	rm -rf build

# integration step of the carrier, recorded in the design notes
rf-step:
	$(SIGNOFF) sim signoff/abbwake.toml rf_step --corner tt --out build/rf_step

# operating points at the cold, slow, low-supply corner
op-table:
	$(SIGNOFF) sim signoff/abbwake.toml op_table --corner ss_cold --out build/op_table
