# libwptdrive
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/libwptdrive.toml

.PHONY: all power test logic check steady clean layout layout-png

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

# drawn array into build/layout (Magic, from the kit's device generators)
MAGIC ?= magic
layout:
	$(MAGIC) -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole layout/pa_array.tcl

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/pa_array.gds doc/pa_array.png 900 1108
