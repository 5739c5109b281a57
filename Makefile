# ============================================================================
# Makefile   build, test and sign-off of the preamplifier
# ============================================================================

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

DESIGN  = preamp
NETLIST = cells/$(DESIGN).spice
GDS     = build/gds/$(DESIGN).gds
SOURCES = $(NETLIST) magic/cells.tcl $(wildcard sylph/*.py)

.PHONY: all netlist layout test signoff first-cut clean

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

# Design-time figures of the first cut (schematic, tt), not run by signoff
first-cut:
	@mkdir -p build/first_cut
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/first_cut/
	cd build/first_cut && ngspice -b ../../benches/design/first_cut.sp > first_cut.log 2>&1
	grep -E '^[a-z_0-9]+ +=' build/first_cut/first_cut.log

clean:
	rm -rf build
