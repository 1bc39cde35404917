# ============================================================================
# Makefile    builds and signs off the SASHA front end
# ============================================================================

PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  := $(shell sh sasha/bin/klayout_python)
ifeq ($(PYTHON_EXE),)
$(error no Python with the klayout module, see the message above)
endif
BUILD       := build/lna
WIRING      := build/wiring
WIRING_JOBS ?= 2
SIZES       := design/lna/sizes.tcl
SPEC        := spec/lna.spec

export PDK_ROOT PYTHON_EXE
export OMP_NUM_THREADS := 1

.PHONY: all views schematic netlist layout extract guard_ring wide_space signoff wiring test clean

# ----------------------------------------------------------------------------
# Everything
# ----------------------------------------------------------------------------

all: views signoff

views: netlist layout extract guard_ring wide_space

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

# SASHA writes the five design files from the spec, and they are committed.
# This target writes them again into the build folder, and signoff's
# rebuilt check compares the two.
schematic: $(BUILD)/schematic.stamp

$(BUILD)/schematic.stamp: $(SPEC) $(wildcard sasha/*.tcl) models/spiral.tcl models/inductors.lib
	mkdir -p $(BUILD)/design
	tclsh sasha/bin/sasha size $(SPEC) --out $(BUILD)/design --build $(BUILD)/sasha
	touch $@

netlist: $(BUILD)/lna.spice

$(BUILD)/lna.spice: design/lna/lna.sch design/lna/lna.sym
	mkdir -p $(BUILD)
	sh sasha/bin/netlist_schematic design/lna/lna.sch $@

# ----------------------------------------------------------------------------
# Layout and extraction
# ----------------------------------------------------------------------------

layout: $(BUILD)/lna.gds

$(BUILD)/lna.gds: $(SIZES) layout/build.sh layout/lna.tcl layout/pcell.py layout/extents.py
	sh layout/build.sh

extract: $(BUILD)/lna_extracted.spice

$(BUILD)/lna_extracted.spice: $(BUILD)/lna.gds layout/extract.sh \
                              layout/extract.tcl layout/extract_netlist.tcl models/spiral.tcl
	sh layout/extract.sh

guard_ring: $(BUILD)/lna.gds
	$(PYTHON_EXE) rules/guard_ring.py $(BUILD)/lna.gds --top lna

# The kit's deck misses two wide lines too close together, so the space
# rules beside wide lines of Metal1 to Metal5 run again here.
wide_space: $(BUILD)/lna.gds
	$(PYTHON_EXE) rules/wide_space.py $(BUILD)/lna.gds --top lna

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: views schematic
	signoff run signoff/lna.toml

# signoff refuses an inductor in an extracted netlist, so this check adds the
# estimated inductance of the long wires to a copy and holds the sp rows.
wiring: views schematic
	$(PYTHON_EXE) layout/wires.py $(BUILD)/lna.gds --top lna --out $(WIRING)/wires.txt
	tclsh layout/wired_netlist.tcl $(BUILD)/lna_extracted.spice $(WIRING)/wires.txt $(WIRING)/lna_wired.spice
	tclsh benches/wiring.tcl signoff/lna.toml $(BUILD)/lna_extracted.spice $(WIRING)/lna_wired.spice \
	      $(WIRING) $(WIRING_JOBS)

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
