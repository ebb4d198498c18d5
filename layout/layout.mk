# Layout of the StrongARM slicer, included by the top Makefile and run from the
# repository root. The sizes come from feltslicer size; SIZES and LAYOUT_DIR can
# be set to build another set of sizes into a scratch folder, for example
#   make -f layout/layout.mk SIZES=build/scratch/sizes.txt LAYOUT_DIR=build/scratch layout
# LAYOUT_FORM=core draws and writes the core and output stage alone, with the
# pair's gates on INP and INN, as the wiring fit extracts them.

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
SIZES_BUILT := build/sizes/strongarm_slicer.txt
SIZES ?= $(SIZES_BUILT)
LAYOUT_DIR ?= build
LAYOUT_FORM ?= block
SIZE_SOURCES := design/strongarm_slicer/design.txt data/strongarm_slicer/characterise.csv \
    data/strongarm_slicer/wiring.csv signoff/strongarm_slicer.limits.toml $(wildcard lib/feltslicer/*.tcl)

LAYOUT_MAG := $(LAYOUT_DIR)/mag/strongarm_slicer.mag
LAYOUT_GDS := $(LAYOUT_DIR)/gds/strongarm_slicer.gds
LAYOUT_SPICE := $(LAYOUT_DIR)/cells/strongarm_slicer.spice
LAYOUT_SOURCES := layout/strongarm_slicer.tcl layout/front_end.tcl layout/build_strongarm_slicer.tcl \
    lib/feltslicer/sizes.tcl
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout sizes
layout: $(LAYOUT_MAG) $(LAYOUT_GDS) $(LAYOUT_SPICE)

# step 3 from the committed tables, no simulation
$(SIZES_BUILT): $(SIZE_SOURCES)
	bin/feltslicer size --out $@

# the committed copy, which signoff holds equal to the built one
sizes: $(SIZES_BUILT)
	cp $(SIZES_BUILT) design/strongarm_slicer/sizes.txt

$(LAYOUT_MAG) $(LAYOUT_GDS) &: $(SIZES) $(LAYOUT_SOURCES)
	SLICER_SIZES=$(abspath $(SIZES)) SLICER_LAYOUT_DIR=$(abspath $(LAYOUT_DIR)) SLICER_FORM=$(LAYOUT_FORM) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/build_strongarm_slicer.tcl) </dev/null

ifeq ($(LAYOUT_FORM),core)
$(LAYOUT_SPICE): $(SIZES) layout/core_netlist.tcl lib/feltslicer/netlist.tcl lib/feltslicer/sizes.tcl
	tclsh layout/core_netlist.tcl $(SIZES) $@
else
$(LAYOUT_SPICE): $(SIZES) lib/feltslicer/netlist.tcl lib/feltslicer/sizes.tcl
	bin/feltslicer netlist --sizes $(SIZES) --out $@
endif
