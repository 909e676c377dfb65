export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(shell awk '$$1 == "cell" {print $$2}' lib/rdp/cells.tcl)
PAIRS := $(filter rdp_npn_pair_%,$(CELLS))
RINGS := $(filter rdp_guard_ring_%,$(CELLS))
ARRAYS := $(filter rdp_unit_array_%,$(CELLS))
MIRRORS := $(shell awk '$$1 == "cell" && $$3 == "rdp::cascode_mirror" {print $$2}' lib/rdp/cells.tcl)
RESISTORS := $(shell awk '$$1 == "cell" && $$3 == "rdp::rppd_pair" {print $$2}' lib/rdp/cells.tcl)
DAC_GROUPS := $(shell sed -n 's/^cell rdp_unit_array_15x17 .*-groups {\([^}]*\)}.*/\1/p' lib/rdp/cells.tcl)
LIBRARY := $(wildcard lib/rdp/*.tcl lib/rdp/*.py)
VENV := build/venv

.PHONY: all prims structure test signoff sizing dac-mc mc400 gradient plots clean

all: prims

prims: $(foreach cell,$(CELLS),build/prims/$(cell).gds)

build/prims/%.gds: $(LIBRARY)
	@mkdir -p build/prims
	RDP_CELL=$* $(MAGIC) lib/rdp/make.tcl > build/prims/$*.log 2>&1 || { cat build/prims/$*.log; exit 1; }

structure: prims
	$(PYTHON_EXE) tools/structure.py $(foreach cell,$(PAIRS),build/prims/$(cell).gds)
	$(PYTHON_EXE) tools/structure.py --ring-only $(foreach cell,$(RINGS),build/prims/$(cell).gds)
	$(PYTHON_EXE) tools/structure.py $(foreach cell,$(ARRAYS),build/prims/$(cell).gds)
	$(PYTHON_EXE) tools/structure.py --mirror $(foreach cell,$(MIRRORS),build/prims/$(cell).gds)
	$(PYTHON_EXE) tools/structure.py $(foreach cell,$(RESISTORS),build/prims/$(cell).gds)

$(VENV)/bin/pytest:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest pytest-xdist

# Each file's tests stay on one worker, since they share its module fixtures
# and the sizing script's run folder.
test: prims $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider -n 2 --dist loadfile tests

signoff: prims
	signoff run signoff/prims.toml

sizing:
	tclsh tools/size_dac.tcl --measured build/signoff/prims/spec/values.csv

build/sizing/predicted.txt: tools/size_dac.tcl
	@mkdir -p build/sizing
	tclsh tools/size_dac.tcl > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

# the 40 samples of the last sign-off run of the DAC against the sizing record
dac-mc: build/sizing/predicted.txt
	$(PYTHON_EXE) tools/dac_mc.py build/signoff/dac/spec/static --predicted $<

mc400: build/sizing/predicted.txt
	signoff sim signoff/dac.toml static --corner tt --schematic --samples 400
	$(PYTHON_EXE) tools/dac_mc.py build/signoff/dac.sim.static/spec/static --predicted $< --against build/signoff/dac/spec/static

clean:
	rm -rf build

gradient: build/prims/rdp_unit_array_15x17.gds
	@mkdir -p build/study
	RDP_CALL="rdp::unit_array rdp_unit_array_15x17_rows -rows 15 -columns 17 -placement rows -groups {$(DAC_GROUPS)}" RDP_OUT=build/study RDP_CELL=none $(MAGIC) lib/rdp/make.tcl > build/study/rdp_unit_array_15x17_rows.log 2>&1 || { cat build/study/rdp_unit_array_15x17_rows.log; exit 1; }
	$(PYTHON_EXE) tools/gradient.py build/study/rdp_unit_array_15x17_rows.gds --order build/study/rdp_unit_array_15x17_rows.order
	$(PYTHON_EXE) tools/gradient.py build/prims/rdp_unit_array_15x17.gds --order build/prims/rdp_unit_array_15x17.order

plots:
	python3 tools/plots.py
