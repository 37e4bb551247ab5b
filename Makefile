# libwptdrive
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/libwptdrive.toml

.PHONY: all power test logic flow check steady clean layout extract layout-png misuse rextract datasheet-runs datasheet-model datasheet-plots

# full-code power at typical, extracted array
all: power

# benches that simulate the drawn array need its extraction
EXTRACTED = build/extracted/pa_array.spice
$(EXTRACTED): circuits/pa_cell.spice circuits/pa_array.spice layout/pa_array.tcl layout/extract.tcl wptdrive/fingers.py
	$(MAKE) extract

power: $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) power --corner tt

test:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) benches/logic.py

# pa_ctrl through OpenROAD-flow-scripts ($FLOW_HOME) into build/flow
flow:
	$(PYTHON) benches/flow.py

# regenerate the steady-start block of the bench harness
steady: $(EXTRACTED)
	$(PYTHON) scripts/steady_start.py

check: test extract
	$(SIGNOFF) run signoff/pa_array.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# mode-change benches at typical, outside CI, for the datasheet
misuse: $(EXTRACTED)
	$(SIGNOFF) sim benches/outside.toml misuse_reset misuse_restart startup --corner tt

# power sweeps for the datasheet on the extracted array, outside CI, into doc/datasheet_runs.csv,
# and their plots; the plots are drawn even when a run failed, and the target then fails
datasheet-runs: extract
	$(PYTHON) scripts/datasheet_runs.py --run; status=$$?; $(PYTHON) scripts/datasheet_plots.py && exit $$status

# the model's curves at tt, ss and ff for the datasheet, into doc/datasheet_model.csv
datasheet-model: extract
	$(PYTHON) scripts/datasheet_model.py

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build

# drawn array into build/layout (Magic, from the kit's device generators)
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# LVS reads pa_array and pa_cell without their estimated wire loads, which the drawn wiring replaces.
# Magic exits 0 when the script stops on an error, so the target fails on a missing GDS instead.
layout:
	mkdir -p build/lvs
	for cell in pa_array pa_cell; do \
	  sed '/^\* begin estimated wire loads/,/^\* end estimated wire loads/d' circuits/$$cell.spice > build/lvs/$$cell.spice; \
	done
	rm -f build/layout/pa_array.gds
	$(MAGIC) -rcfile $(MAGICRC) -dnull -noconsole layout/pa_array.tcl < /dev/null
	test -f build/layout/pa_array.gds

# extraction that the benches simulate, parallel fingers merged; cell x0's net swa becomes x0.swa
extract: layout
	rm -rf build/extracted
	$(MAGIC) -rcfile $(MAGICRC) -dnull -noconsole layout/extract.tcl > build/extract.log
	$(PYTHON) -m wptdrive.fingers build/extracted/pa_array_magic.spice build/extracted/pa_array.spice

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/pa_array.gds doc/pa_array.png 900 1108

# resistance extraction of the drawn array into build/rext, outside CI; Magic's log goes to
# build/rext/magic.log, as reading the cells flat repeats a harmless boundary warning hundreds of times
rextract: layout
	mkdir -p build/rext
	rm -f build/rext/pa_array.res.ext
	$(MAGIC) -rcfile $(MAGICRC) -dnull -noconsole layout/rextract.tcl > build/rext/magic.log 2>&1
	$(PYTHON) layout/rextract.py build/rext
