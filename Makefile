# feltslicer: StrongARM slicer views, sign-off and tests

SHELL := /bin/bash

.PHONY: all netlist signoff test prbs clean
all: layout

include layout/layout.mk

netlist: $(LAYOUT_SPICE)

signoff: layout
	signoff run signoff/strongarm_slicer.toml

test: layout
	tclsh tests/all.tcl

prbs:
	tclsh benches/prbs.tcl

clean:
	rm -rf build
