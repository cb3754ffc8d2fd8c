PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all receiver test signoff clean
all:

include $(wildcard mk/*.mk)

receiver: all
	$(SIGNOFF) sim signoff/abbwake.toml receiver --corner tt --out build/receiver

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/abbwake.toml -j $(JOBS)

clean:
	rm -rf build
