# ============================================================================
# Makefile   build, test and sign-off of the preamplifier
# ============================================================================

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

DESIGN  = preamp
NETLIST = cells/$(DESIGN).spice
GDS     = build/gds/$(DESIGN).gds
SOURCES = $(NETLIST) magic/cells.tcl $(wildcard sylph/*.py)

.PHONY: all netlist layout test signoff clean

all: netlist layout

# ----------------------------------------------------------------------------
# Netlist and layout
# ----------------------------------------------------------------------------

netlist: build/netlist/$(DESIGN).devices

build/netlist/$(DESIGN).devices: $(NETLIST) sylph/netlist.py
	@mkdir -p $(@D)
	$(PYTHON) -m sylph.netlist $(NETLIST) $(DESIGN) > $@.tmp
	mv $@.tmp $@

layout: $(GDS)

$(GDS): $(SOURCES)
	$(PYTHON) -m sylph.layout --netlist $(NETLIST) --cell $(DESIGN) --out $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: all
	signoff run signoff/$(DESIGN).toml

clean:
	rm -rf build
