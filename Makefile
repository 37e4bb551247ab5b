# libwptdrive
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/libwptdrive.toml

.PHONY: all power test logic check steady clean

# full-code power at typical, schematic
all: power

power:
	$(SIGNOFF) sim $(CONFIG) power --corner tt

test:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) benches/logic.py

# regenerate the steady-start block of the bench harness
steady:
	$(PYTHON) scripts/steady_start.py

check: test
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
