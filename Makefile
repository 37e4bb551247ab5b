# libwptdrive
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/libwptdrive.toml

.PHONY: all power test logic check steady clean layout layout-png misuse rextract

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

check: test layout
	$(SIGNOFF) run signoff/pa_array.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# mode-change benches at typical, outside CI, for the datasheet
misuse:
	$(SIGNOFF) sim benches/outside.toml misuse_reset misuse_restart startup --corner tt

clean:
	rm -rf build

# drawn array into build/layout (Magic, from the kit's device generators)
MAGIC ?= magic
# LVS reads pa_cell without its estimated wire loads, which the drawn wiring replaces
layout:
	mkdir -p build/lvs
	sed '/^\* begin estimated wire loads/,/^\* end estimated wire loads/d' circuits/pa_cell.spice > build/lvs/pa_cell.spice
	$(MAGIC) -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole layout/pa_array.tcl

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/pa_array.gds doc/pa_array.png 900 1108

# resistance extraction of the drawn array into build/rext, outside CI; Magic's log goes to
# build/rext/magic.log, as reading the cells flat repeats a harmless boundary warning hundreds of times
rextract: layout
	mkdir -p build/rext
	rm -f build/rext/pa_array.res.ext
	$(MAGIC) -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole layout/rextract.tcl > build/rext/magic.log 2>&1
	$(PYTHON) layout/rextract.py build/rext
