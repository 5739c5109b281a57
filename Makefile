# ============================================================================
# Makefile   build, test and sign-off of the preamplifier
# ============================================================================

# The first build makes .venv and installs the package into it. PDK_ROOT
# defaults to /opt/pdk; give another with make PDK_ROOT=/path/to/pdks.
SYSTEM_PYTHON ?= python3
VENV    = .venv/.installed
PYTHON ?= .venv/bin/python
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib
# Magic and pip need a HOME; an unset or empty one gets a folder in the build
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

DESIGN  = preamp
DESIGN_FILE = designs/preamp_3p4.toml
SIZING  = build/$(DESIGN)/sizing.json
SCHEMATIC = xschem/$(DESIGN).sch
NETLIST = build/netlist/$(DESIGN).spice
GDS     = build/gds/$(DESIGN).gds
JOBS    ?= 2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
TOOLS   = ngspice xschem magic

.PHONY: all preflight venv size schematic netlist layout check-op tables plots lookup-proof test test-lookup test-size \
        layout-check floorplan-picture signoff characterise crossings jitter-ensemble first-cut design-cases clean

all: size schematic netlist layout

# ----------------------------------------------------------------------------
# Kit, tools and the Python environment, before anything is written
# ----------------------------------------------------------------------------

preflight:
	@$(SYSTEM_PYTHON) -m sylph.preflight --tools "$(TOOLS)"

venv: $(VENV)

# The stamp has no prerequisite, so that a copy of the tree does not reinstall;
# remove .venv after a change of pyproject.toml
$(VENV): | preflight
	$(SYSTEM_PYTHON) -m venv .venv
	.venv/bin/python -m pip install -q --upgrade pip
	.venv/bin/python -m pip install -q -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Sizing, schematic, netlist and layout, each from the step before
# ----------------------------------------------------------------------------

size: $(SIZING)

$(SIZING): $(DESIGN_FILE) signoff/preamp.limits.toml $(wildcard sylph/*.py) $(wildcard tests/cases/gmid/*.csv.gz) \
           | preflight $(VENV)
	$(PYTHON) -m sylph.size $(DESIGN_FILE) --out $@

schematic: $(SCHEMATIC)

# The schematic is committed; it is rewritten only when its text changes
$(SCHEMATIC): $(SIZING) sylph/schematic.py sylph/circuit.py
	$(PYTHON) -m sylph.schematic --sizing $(SIZING) --out $@
	touch $@

# xschem in batch, with a HOME of its own, wrapping the cell as a subcircuit
netlist: $(NETLIST) build/netlist/$(DESIGN).devices

$(NETLIST): $(SCHEMATIC)
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" \
	    -o $(CURDIR)/$(@D) $(SCHEMATIC) </dev/null || \
	    { echo "netlist: xschem failed on $(SCHEMATIC) with the rcfile $(XSCHEMRC)" >&2; exit 1; }
	@if grep -nE 'IS MISSING|\bnet[0-9]+\b' $@; then echo "netlist: $@ holds an unconnected pin or an unnamed net" >&2; exit 1; fi
	@grep -q '^\.subckt $(DESIGN) IN OUT FB G0 G1 G2 VDD VSS$$' $@ || \
	    { echo "netlist: $@ lacks the subcircuit line of $(DESIGN) with its pins in order" >&2; exit 1; }

build/netlist/$(DESIGN).devices: $(NETLIST) sylph/netlist.py
	$(PYTHON) -m sylph.netlist $(NETLIST) $(DESIGN) > $@.tmp
	mv $@.tmp $@

layout: $(GDS)

$(GDS): $(SIZING) magic/cells.tcl $(wildcard sylph/*.py) $(wildcard sylph/layout/*.py)
	$(PYTHON) -m sylph.layout --sizing $(SIZING) --cell $(DESIGN) --out $@

# Dummies, interleaved feedback units and the guard ring, read from the GDS
layout-check: $(GDS)
	$(PYTHON) -m sylph.layout_check --gds $(GDS) --cell $(DESIGN)

# Floorplan picture for doc/layout.rst (committed, generated)
floorplan-picture: $(GDS)
	$(PYTHON) -m sylph.layout.picture --gds $(GDS) --out doc/layout_floorplan.png

# Sizing predictions against ngspice on the built netlist at every point of the
# sizing; a comparison listed in signoff/pending with its error does not fail
check-op: $(SIZING) $(NETLIST)
	$(PYTHON) -m sylph.check_op --sizing $(SIZING) --netlist $(NETLIST) --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

# Regenerates the cache in tests/cases/gmid; commit the result
tables: | preflight $(VENV)
	$(PYTHON) -m sylph.tables --jobs $(JOBS)

plots: | preflight $(VENV)
	$(PYTHON) -m sylph.plots --out build/plots

lookup-proof: | preflight $(VENV)
	$(PYTHON) -m sylph.proof --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# Sign-off needs its command on PATH as well
test signoff characterise crossings: TOOLS += signoff

test: all
	$(PYTHON) -m pytest -q tests
	cat build/tables/proof.txt
	cat build/noise/static.txt
	$(MAKE) layout-check
	$(MAKE) check-op
	$(MAKE) signoff

test-lookup: | preflight $(VENV)
	$(PYTHON) -m pytest -q tests/test_lookup.py

test-size: | preflight $(VENV)
	$(PYTHON) -m pytest -q tests/test_size.py

signoff: all
	signoff run signoff/$(DESIGN).toml

# Every gain code and C_det at tt on the extracted layout, outside CI
characterise: all
	$(PYTHON) -m sylph.characterise --cores $(JOBS)

# Every bench and the margins of M0 and M1 on the extracted layout at the
# crossings, outside CI; the sign-off extraction writes the netlist it reads
crossings: all
	signoff run signoff/$(DESIGN).toml --only drc,lvs,pex
	$(PYTHON) -m sylph.crossings --jobs $(JOBS)

# Transient-noise ensemble against the .noise jitter (schematic), outside CI
jitter-ensemble: all
	$(PYTHON) -m sylph.jitter_ensemble --jobs $(JOBS)

# Design-time figures of the hand-sized first cut (schematic, tt), not run by signoff
first-cut: | preflight
	@mkdir -p build/first_cut
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/first_cut/
	cd build/first_cut && ngspice -b ../../benches/design/first_cut.sp > first_cut.log 2>&1
	grep -E '^[a-z_0-9]+ +=' build/first_cut/first_cut.log

# Code-000 hit and 40 fC swing of the first cut (schematic), not run by
# signoff. Each corner is NAME:MOS:RES:CAP:TEMP.
DESIGN_CORNERS = tt:tt:typ:typ:27 ss_hot_rhigh:ss:wcs:wcs:85 ff_cold_rhigh:ff:wcs:bcs:-40

design-cases: | preflight
	@mkdir -p build/design
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/design/
	sed -e 's/^\.subckt preamp \(.*\)$$/.subckt preamp \1 G3/' \
	    -e 's/^XM5\( *\)X\( *\)PB /XM5\1X\2VDD/' \
	    -e 's/^\.ends/XSRST IN G3 FB VSS sg13_lv_nmos w={wrst} l=0.13u ng=1\n.ends/' \
	    benches/design/first_cut.spice > build/design/preamp_code000.spice
	grep -q '^XM5 *X *VDD' build/design/preamp_code000.spice
	grep -q '^XSRST IN G3 FB' build/design/preamp_code000.spice
	set -e; for corner in $(DESIGN_CORNERS); do \
	    set -- $$(echo $$corner | tr : ' '); \
	    printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerRES.lib res_%s\n.lib cornerCAP.lib cap_%s\n.temp %s\n' \
	        $$2 $$3 $$4 $$5 > build/design/corner.inc; \
	    (cd build/design && ngspice -b ../../benches/design/swing.sp > swing_$$1.log 2>&1); \
	    echo "swing $$1:"; grep -E '^(g25|linearity|g40|amp_40fc)' build/design/swing_$$1.log; \
	done
	printf '.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n' > build/design/corner.inc
	cd build/design && ngspice -b ../../benches/design/code000.sp > code000.log 2>&1
	grep -E '^(wrst|ron|gm0_ms|hit_mv)' build/design/code000.log

clean:
	rm -rf build
