VENV = .venv
VENV_TOOL = $(VENV)/bin/shoalfit
SHOALFIT ?= $(VENV_TOOL)
PYTHON = $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the rules that run the tool wait for the virtual environment only when the tool is taken from it
TOOL = $(if $(filter $(abspath $(VENV_TOOL)),$(abspath $(SHOALFIT))),$(VENV_TOOL))

SIZING = sizing/comparator.toml
TEMPLATE = cells/comparator.spice.in
LAYOUT_SCRIPT = layout/comparator.tcl
LAYOUT_SOURCES = $(sort $(LAYOUT_SCRIPT) $(wildcard layout/*.tcl))

NETLIST = build/netlist/comparator.spice
SIZES = build/sizing/comparator.tcl
GDS = build/gds/comparator.gds
LEF = build/lef/comparator.lef
GUARD_RING_REPORT = build/guard_ring/comparator.lyrdb
EXTRACTED = build/extracted/comparator.spice
STAGE = stages/stage_1p5b_2msps.toml

RENDERER = $(wildcard src/shoalfit/*.py)

.PHONY: all venv netlist layout extract guard-ring study size signoff test golden clean

all: netlist layout

venv: $(VENV_TOOL)

# Remove the tool when the install fails, so that the next make tries again.
$(VENV_TOOL):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -e ".[test]" || { rm -f $@; exit 1; }

netlist: $(NETLIST) $(SIZES)

layout: $(GDS) $(LEF)

$(NETLIST) $(SIZES) &: $(SIZING) $(TEMPLATE) $(RENDERER) | $(TOOL)
	$(SHOALFIT) render $(SIZING) --template $(TEMPLATE) --netlist $(NETLIST) --tcl $(SIZES)

# Remove the old views first, so a Magic run that stops early cannot leave a stale GDS or LEF behind.
$(GDS) $(LEF) &: $(LAYOUT_SOURCES) $(SIZES)
	rm -f $(GDS) $(LEF)
	mkdir -p build/gds build/lef build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $(LAYOUT_SCRIPT) </dev/null
	@for view in $(GDS) $(LEF); do \
	  if [ ! -s $$view ] || [ ! $$view -nt $(LAYOUT_SCRIPT) ]; then \
	    echo "make: Magic did not write $$view" >&2; rm -f $(GDS) $(LEF); exit 1; \
	  fi; \
	done

extract: $(EXTRACTED)

# the tests that read the extracted layout take signoff's own extraction
$(EXTRACTED): $(GDS) $(NETLIST)
	rm -f $@
	signoff extract signoff/comparator.toml

guard-ring: $(GDS) | $(TOOL)
	$(SHOALFIT) guard-ring $(GDS) --report $(GUARD_RING_REPORT)

study: $(NETLIST) | $(TOOL)
	$(SHOALFIT) study aperture $(STAGE) --netlist $(NETLIST) --pending signoff/pending

size: | $(TOOL)
	$(SHOALFIT) size $(STAGE)

# The fault builds run make in a copy of the project, with the tool taken from PATH.
signoff: venv all
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/comparator.toml

# one pytest worker for each core, each ngspice run on one thread in its own folder
test: venv all extract
	$(PYTHON) -m pytest -q -rx -n $(shell nproc) --dist loadfile tests

golden: | $(TOOL)
	$(SHOALFIT) render tests/cases/first_cut.toml --template tests/cases/first_cut.spice.in \
	  --netlist tests/cases/first_cut.spice --tcl build/golden/first_cut.tcl

clean:
	rm -rf build
