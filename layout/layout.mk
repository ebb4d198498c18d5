# Layout of the StrongARM slicer, included by the top Makefile and run from the
# repository root. SIZES and LAYOUT_DIR can be set to build another set of sizes
# into a scratch folder, for example
#   make -f layout/layout.mk SIZES=build/scratch/sizes.txt LAYOUT_DIR=build/scratch layout

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
SIZES ?= design/strongarm_slicer/sizes.txt
LAYOUT_DIR ?= build

LAYOUT_MAG := $(LAYOUT_DIR)/mag/strongarm_slicer.mag
LAYOUT_GDS := $(LAYOUT_DIR)/gds/strongarm_slicer.gds
LAYOUT_SPICE := $(LAYOUT_DIR)/cells/strongarm_slicer.spice
LAYOUT_SOURCES := layout/strongarm_slicer.tcl layout/build_strongarm_slicer.tcl lib/feltslicer/sizes.tcl
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_MAG) $(LAYOUT_GDS) $(LAYOUT_SPICE)

$(LAYOUT_MAG) $(LAYOUT_GDS) &: $(SIZES) $(LAYOUT_SOURCES)
	SLICER_SIZES=$(abspath $(SIZES)) SLICER_LAYOUT_DIR=$(abspath $(LAYOUT_DIR)) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/build_strongarm_slicer.tcl) </dev/null

$(LAYOUT_SPICE): $(SIZES) lib/feltslicer/netlist.tcl lib/feltslicer/sizes.tcl
	bin/feltslicer netlist --sizes $(SIZES) --out $@
