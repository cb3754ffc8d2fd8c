PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all setup receiver test signoff clean rf-step op-table seeds step-check crossings wake-40
all:

include $(wildcard mk/*.mk)

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# the nominal receiver alone, no mismatch sample
receiver: setup all
	$(SIGNOFF) sim signoff/abbwake.toml receiver --corner tt --samples 0 --out build/receiver

test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/abbwake.toml signoff/afe.toml signoff/crossings.toml; do \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

# each block's shortest benches at the crossings of supply, temperature and passives
crossings: all
	$(SIGNOFF) run signoff/crossings.toml -j $(JOBS) --out build/crossings

clean:
	rm -rf build

# integration step of the carrier in the receiver deck, recorded in the design notes
rf-step: all
	$(SIGNOFF) sim signoff/abbwake.toml rf_step --corner tt --out build/rf_step

# the receiver's edges at the chosen integration step and at half of it, at tt
step-check: all
	$(SIGNOFF) sim signoff/abbwake.toml receiver receiver_half_step --corner tt --samples 0 -j 2 --out build/step_check
	$(PYTHON) benches/edges.py build/step_check/spec/receiver/tt/edges.txt build/step_check/spec/receiver_half_step/tt/edges.txt

# a wake on the 40-bit signature at tt, nominal, recorded in the design notes
wake-40: all
	$(SIGNOFF) sim signoff/abbwake.toml receiver40 --corner tt --samples 0 --out build/wake_40

# ten mismatch draws of the receiver at tt other than the sign-off's, recorded in the design notes
seeds: all
	$(SIGNOFF) sim signoff/abbwake.toml receiver --corner tt --samples 10 --seed 1001 -j $(JOBS) --out build/seeds

# operating points at the cold, slow, low-supply corner
op-table:
	$(SIGNOFF) sim signoff/abbwake.toml op_table --corner ss_cold --out build/op_table
