SHOALFIT ?= shoalfit
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON = $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

SIZING = sizing/comparator.toml
TEMPLATE = cells/comparator.spice.in
LAYOUT_SCRIPT = layout/comparator.tcl
LAYOUT_SOURCES = $(sort $(LAYOUT_SCRIPT) $(wildcard layout/*.tcl))

NETLIST = build/netlist/comparator.spice
SIZES = build/sizing/comparator.tcl
GDS = build/gds/comparator.gds
LEF = build/lef/comparator.lef
GUARD_RING_REPORT = build/guard_ring/comparator.lyrdb
STAGE = stages/stage_1p5b_2msps.toml

RENDERER = $(wildcard src/shoalfit/*.py)

.PHONY: all netlist layout guard-ring study signoff test golden clean

all: netlist layout

netlist: $(NETLIST) $(SIZES)

layout: $(GDS) $(LEF)

$(NETLIST) $(SIZES) &: $(SIZING) $(TEMPLATE) $(RENDERER)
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

guard-ring: $(GDS)
	$(SHOALFIT) guard-ring $(GDS) --report $(GUARD_RING_REPORT)

study: $(NETLIST)
	$(SHOALFIT) study aperture $(STAGE) --netlist $(NETLIST) --pending signoff/pending

signoff: all
	signoff run signoff/comparator.toml

test: all
	$(PYTHON) -m pytest -q tests

golden:
	$(SHOALFIT) render tests/cases/first_cut.toml --template tests/cases/first_cut.spice.in \
	  --netlist tests/cases/first_cut.spice --tcl build/golden/first_cut.tcl

clean:
	rm -rf build
