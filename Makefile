export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(shell awk '$$1 == "cell" {print $$2}' lib/rdp/cells.tcl)
PAIRS := $(filter rdp_npn_pair_%,$(CELLS))
RINGS := $(filter rdp_guard_ring_%,$(CELLS))
ARRAYS := $(filter rdp_unit_array_%,$(CELLS))
LIBRARY := $(wildcard lib/rdp/*.tcl lib/rdp/*.py)
VENV := build/venv

.PHONY: all prims structure test signoff sizing clean

all: prims

prims: $(foreach cell,$(CELLS),build/prims/$(cell).gds)

build/prims/%.gds: $(LIBRARY)
	@mkdir -p build/prims
	RDP_CELL=$* $(MAGIC) lib/rdp/make.tcl > build/prims/$*.log 2>&1 || { cat build/prims/$*.log; exit 1; }

structure: prims
	$(PYTHON_EXE) tools/structure.py $(foreach cell,$(PAIRS),build/prims/$(cell).gds)
	$(PYTHON_EXE) tools/structure.py --ring-only $(foreach cell,$(RINGS),build/prims/$(cell).gds)
	$(PYTHON_EXE) tools/structure.py $(foreach cell,$(ARRAYS),build/prims/$(cell).gds)

$(VENV)/bin/pytest:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest

test: prims $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

signoff: prims
	signoff run signoff/prims.toml

sizing:
	tclsh tools/size_dac.tcl --measured build/signoff/prims/spec/values.csv

clean:
	rm -rf build
