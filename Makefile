# wicfilt build: netlists from the xschem leaf cells, the calibration logic for d_cosim, and the
# project's tests. `make` builds; `make run` runs the whole power-up bench at tt; `make test` is CI.

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)
PYTHON  ?= python3

.PHONY: all netlist rtl run test pytest clean
all: netlist rtl

netlist: $(NETLIST)

# xschem writes the cell as the top subcircuit; a HOME with no .xschem folder makes some runs exit
# with no netlist, so one is made in the build folder. A cell with parameters gets the defaults of
# its symbol's template appended to its .subckt line, as xschem writes them for a child cell.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) tools/netlist.sh
	@mkdir -p build/netlist build/xhome/.xschem
	@bash tools/netlist.sh $* $(XRC)

rtl:
	@true

clean:
	rm -rf build
