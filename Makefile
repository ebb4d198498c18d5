# feltslicer: StrongARM slicer views, sign-off and tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all setup netlist signoff test prbs clean
all: layout

include layout/layout.mk

setup:
	tools/setup

netlist: $(LAYOUT_SPICE)

signoff: setup
	$(MAKE) layout
	signoff run signoff/strongarm_slicer.toml

# The extracted block is made once here, because the test files run side by
# side and several of them read it
test: setup
	$(MAKE) layout
	signoff extract signoff/strongarm_slicer.toml
	tclsh tests/all.tcl

prbs:
	tclsh benches/prbs.tcl

clean:
	rm -rf build
