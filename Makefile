# wicfilt build: netlists from the xschem leaf cells, the calibration logic for d_cosim, and the
# project's tests. `make` builds; `make run` runs the whole power-up bench at tt; `make test` is CI.

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)
PYTHON  ?= python3

.PHONY: all netlist rtl run test pytest rtltest times clean
all: netlist rtl

netlist: $(NETLIST)

# xschem writes the cell as the top subcircuit; a HOME with no .xschem folder makes some runs exit
# with no netlist, so one is made in the build folder. A cell with parameters gets the defaults of
# its symbol's template appended to its .subckt line, as xschem writes them for a child cell.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) tools/netlist.sh
	@mkdir -p build/netlist build/xhome/.xschem
	@bash tools/netlist.sh $* $(XRC)

# The calibration logic, compiled for d_cosim (Icarus: simulation="ivlng" loads the .vvp).
RTL := rtl/wicfilt_cal.sv rtl/wicfilt_cal_cosim.sv
rtl: build/rtl/wicfilt_cal.vvp
build/rtl/wicfilt_cal.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# The whole power-up bench at the typical corner, with its figures.
run: all
	signoff sim signoff/wicfilt.toml run --corner tt_027C_1v80

# The project's own tests, then the sign-off run; the open items are printed last.
test: all pytest rtltest
	signoff run signoff/wicfilt.toml
	@echo "---- signoff/pending (open items) ----"
	@cat signoff/pending

# Wall time of each bench of the last sign-off run (design review R8), for docs/ci-times.md.
times:
	$(PYTHON) tools/bench_times.py build/signoff/wicfilt

pytest:
	$(PYTHON) -m pytest -q tests/py

rtltest: build/rtl/sar_search_tb.vvp
	vvp -n $< | tee build/rtl/sar_search_tb.log
	@grep -q '^[0-9]* passed, 0 failed' build/rtl/sar_search_tb.log

build/rtl/sar_search_tb.vvp: rtl/wicfilt_cal.sv tests/rtl/sar_search_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build
